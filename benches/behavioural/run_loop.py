#!/usr/bin/env python3
"""Behavioural loop: Varsyn's plan-of-record loop closed on behavioural blocks, with the real MASH.

Bench-only (XSPICE, B-sources and ideal R and C are allowed here and only here); it checks the
loop's plan and the MASH's co-simulation glue before any transistor block exists.

  REF 125 MHz (50 ohm, 50 ps edges) -> PFD (XSPICE tri-state: two flip-flops, 150 ps reset delay)
  -> pump (B-source: Icp (UP - DN) - Icp/5, Icp = 80 uA, offset sink always on, t_off = 1.6 ns)
  -> filter R1 10k, C1 80p | C2 0.80p | R3 30k, C3 0.44p -> VCTRL
  -> VCO (XSPICE d_osc: f = 3.49 GHz (1 + 0.135/V (VCTRL - 1.65 V)))
  -> divider (div_beh.v by Verilator in d_cosim: counts the modulus that P/E program, with the
     transistor chain's timing contract of top/divider.sp: DIV widened to 7 oscillator periods,
     DIVL its complement, the MASH's modulus counted in the cycle after the DIVL edge)
  -> DIV (1.2 V here, 100 ohm, 30 ps edges) -> PFD; DIVL -> the MASH (rtl/mash111.sv by Icarus in
     d_cosim, through benches/lib/mash.py: bridges, then the kit's sg13g2_buf_1 onto p0..p4, e0, e1)

Channel 27 + 31/32 (frac word 1015808) near 3.496 GHz; VCTRL and C1 preset to the channel's
voltage, the first divider edge placed about 1 ns later than in lock; 1.5 us at the typical
corner (the kit's lv MOS models for the buffers). The lock criterion is benches/lib/lockcheck.py.

    python3 benches/behavioural/run_loop.py [--dir FOLDER] [--tstop 1.5e-6] [--plot PNG]

Prints `name = number` figures, `locked` among them; exits non-zero when a simulation fails.
"""
import argparse
import os
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, ROOT)
from benches.lib import spice, mash, lockcheck  # noqa: E402

# ---- the plan's values ("Varsyn architecture") ----
F_REF = 125e6
T_REF = 1 / F_REF
N_INT, FRAC = 27, 1015808          # 27 + 31/32
ICP = 80e-6
IOFF = ICP / 5                     # offset sink, always on
T_OFF = IOFF / ICP * T_REF         # 1.6 ns
R1, C1, C2, R3, C3 = 10e3, 80e-12, 0.80e-12, 30e3, 0.44e-12
F0, KVCO_F, V0 = 3.49e9, 0.135, 1.65   # f = F0 (1 + KVCO_F (V - V0))
VDDL = 1.2
PHASE_ERR = 1.0e-9                 # initial extra lag of the divider
DIV_DELAY = 100e-12                # behavioural divider's output delay (d_cosim)
DIV_INIT = 0                       # first DIV edge on oscillator edge N_int (P/E known by then)
DIV_LATENCY = 1                    # the MASH's modulus is counted in the cycle after its DIVL edge
MODELS = os.path.join(spice.KIT, "libs.tech", "ngspice", "models", "cornerMOSlv.lib")


def f_channel():
    """Output frequency of the channel, with the dither's half LSB."""
    return F_REF * (N_INT + (FRAC + 0.5) / 2.0 ** 20)


def set_channel(n_int, frac):
    """Another channel (a check of the glue across chain lengths): the VCO model is centred
    0.2 % below it, as 3.49 GHz is below the plan's channel."""
    global N_INT, FRAC, F0
    N_INT, FRAC = n_int, frac
    if (n_int, frac) != (27, 1015808):
        F0 = f_channel() * 0.998


def v_preset():
    return V0 + (f_channel() / F0 - 1) / KVCO_F


def build_divider(folder):
    """Verilate the behavioural divider into FOLDER/div_beh.so."""
    src = os.path.join(folder, "div_beh.v")
    shutil.copy(os.path.join(HERE, "div_beh.v"), src)
    shutil.rmtree(os.path.join(folder, "div_beh_obj_dir"), ignore_errors=True)
    r = subprocess.run(["ngspice", "vlnggen", "--", "-GINIT=%d" % DIV_INIT,
                        "-GNFIRST=%d" % N_INT, "div_beh.v"],
                       cwd=folder, capture_output=True, text=True)
    so = os.path.join(folder, "div_beh.so")
    if r.returncode != 0 or not os.path.exists(so):
        raise spice.SimError("vlnggen failed:\n%s%s" % (r.stdout[-2000:], r.stderr[-2000:]))
    return so


def deck(folder, tstop):
    vp = v_preset()
    fch = f_channel()
    # first divider edge: oscillator rising edge number 27 - INIT, at (k - 1/2)/f, plus delay
    t_div1 = (N_INT - DIV_INIT - 0.5) / fch + DIV_DELAY
    t_ref1 = t_div1 - (T_OFF + PHASE_ERR)
    fmin = F0 * (1 + KVCO_F * (0.0 - V0))
    fmax = F0 * (1 + KVCO_F * (3.3 - V0))
    mash_lines = mash.spice_lines(folder, N_INT, FRAC, divl="divl", vddl="vddl", vss="0",
                                  vddl_value=VDDL)
    return """Varsyn behavioural loop: channel %(n)d + %(frac)d/2^20, preset VCTRL %(vp).6f V
.lib %(models)s mos_tt
.include %(stdcells)s
.param vddl=%(vddl)g
Vddl vddl 0 %(vddl)g

* ---- reference: 125 MHz, 1.2 V, 50 ohm source, 50 ps edges ----
Vref refs 0 PULSE(0 %(vddl)g %(tref1).6e 50p 50p 3.95n 8n)
Rref refs ref 50
Cref ref 0 5f

* ---- PFD: tri-state, two flip-flops reset together after a 150 ps delay ----
Apfd_in [ref div] [refd divd] pfd_adc
.model pfd_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
Apfd_one pfd_one pfd_hi
.model pfd_hi d_pullup load=1f
Apfd_up pfd_one refd null pfd_rst up null pfd_ff
Apfd_dn pfd_one divd null pfd_rst dn null pfd_ff
.model pfd_ff d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p
Apfd_and [up dn] pfd_rst pfd_and
.model pfd_and d_and rise_delay=150p fall_delay=20p
Apfd_out [up dn] [upa dna] pfd_dac
.model pfd_dac dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p

* ---- pump: Icp (UP - DN) into the filter, offset sink Icp/5 always on ----
Bcp 0 cp I = %(icp)g*(v(upa)-v(dna)) - %(ioff)g

* ---- filter (plan of record) ----
C2 cp 0 %(c2)g
R1 cp n1 %(r1)g
C1 n1 0 %(c1)g
R3 cp vctrl %(r3)g
C3 vctrl 0 %(c3)g

* ---- VCO: Kvco/f 13.5 %%/V around 3.49 GHz at 1.65 V ----
Avco vctrl vcod vco_osc
.model vco_osc d_osc cntl_array=[0 3.3] freq_array=[%(fmin).6e %(fmax).6e]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
Avco_out [vcod] [vcoa] vco_dac
.model vco_dac dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

* ---- divider: counts the modulus on P/E (Verilator in d_cosim), the chain's timing contract ----
Adiv_in [e1 e0 p4 p3 p2 p1 p0] [de1 de0 dp4 dp3 dp2 dp1 dp0] div_adc
.model div_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
Adiv [de1 de0 dp4 dp3 dp2 dp1 dp0 vcod] [divl_d div_d] div_cosim
.model div_cosim d_cosim simulation="%(divso)s" delay=%(ddel)g irreversible=2
Adiv_out [div_d divl_d] [divs divls] div_dac
.model div_dac dac_bridge out_low=0 out_high=%(vddl)g t_rise=30p t_fall=30p
Rdiv divs div 100
Cdiv div 0 3f  $ wire estimate and the PFD's input
Rdivl divls divl 100
Cdivl divl 0 6f  $ wire estimate (the MASH's clock input is in the glue)

* program pins' load: the chain's p/e inputs and wire, estimate
Cp0 p0 0 3f
Cp1 p1 0 3f
Cp2 p2 0 3f
Cp3 p3 0 3f
Cp4 p4 0 3f
Ce0 e0 0 3f
Ce1 e1 0 3f

%(mash)s
.ic v(cp)=%(vp).6f v(n1)=%(vp).6f v(vctrl)=%(vp).6f
.control
tran 10p %(tstop)g 0 50p
wrdata loop.dat v(ref) v(div) v(vcoa) v(vctrl)
.endc
.end
""" % dict(n=N_INT, frac=FRAC, vp=vp, models=MODELS, stdcells=spice.STDCELL_SPICE, vddl=VDDL,
           tref1=t_ref1 - 25e-12, icp=ICP, ioff=IOFF, c1=C1, c2=C2, c3=C3, r1=R1, r3=R3,
           fmin=fmin, fmax=fmax, divso=os.path.join(folder, "div_beh.so"), ddel=DIV_DELAY,
           mash=mash_lines, tstop=tstop)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "behavioural", "loop"))
    ap.add_argument("--tstop", type=float, default=1.5e-6)
    ap.add_argument("--plot", help="write the lock transient as a PNG here")
    ap.add_argument("--nint", type=int, default=N_INT)
    ap.add_argument("--frac", type=int, default=FRAC)
    a = ap.parse_args()
    set_channel(a.nint, a.frac)
    folder = os.path.abspath(a.dir)
    os.makedirs(folder, exist_ok=True)
    for f in ("loop.dat", "mash_modulus.log"):
        if os.path.exists(os.path.join(folder, f)):
            os.remove(os.path.join(folder, f))
    spice.write_spiceinit(folder)
    build_divider(folder)
    text, wall = spice.run(deck(folder, a.tstop), "loop", folder)

    t, y = spice.load_wrdata(os.path.join(folder, "loop.dat"))
    ref = spice.crossings(t, y[:, 0], VDDL / 2)
    div = spice.crossings(t, y[:, 1], VDDL / 2)
    vco = spice.crossings(t, y[:, 2], 0.5)
    ct, cn, cy, crun = mash.read_log(os.path.join(folder, "mash_modulus.log"))
    if len(ct) == 0 or len(div) < 10:
        raise spice.SimError("no modulator log or no divider edges in %s" % folder)
    r = lockcheck.check(ref, div, vco, t, y[:, 3], T_OFF, 1 / f_channel(), ct, cn,
                        latency=DIV_LATENCY)

    sp0 = div[0] - ref[np.argmin(np.abs(ref - div[0]))]
    w = (t >= r["window_start_s"]) & (t <= r["window_end_s"])
    print("run: behavioural loop, tt, channel %d + %d/2^20 (%.6f GHz), %g us, folder %s"
          % (N_INT, FRAC, f_channel() / 1e9, a.tstop * 1e6, folder))
    spice.emit("locked", r["locked"], "%d")
    spice.emit("spacing_ok", r["spacing_ok"], "%d")
    spice.emit("worst_spacing_err_ps", r["worst_spacing_err_s"] * 1e12, "%.1f")
    spice.emit("worst_spacing_err_periods", r["worst_spacing_err_periods"], "%.3f")
    spice.emit("count_ok", r["count_ok"], "%d")
    spice.emit("count_errors", r["count_errors"], "%d")
    spice.emit("counts_checked", r["counts_checked"], "%d")
    spice.emit("distinct_moduli", r["distinct_moduli"], "%d")
    spice.emit("vctrl_ok", r["vctrl_ok"], "%d")
    spice.emit("dvctrl_mean_mv", r["dvctrl_mean_v"] * 1e3, "%.3f")
    spice.emit("settle_ns", r["settle_s"] * 1e9, "%.1f")
    spice.emit("settle_vctrl_ns", r["settle_vctrl_s"] * 1e9, "%.1f")
    spice.emit("initial_phase_err_ns", (sp0 - T_OFF) * 1e9, "%.3f")
    spice.emit("vctrl_preset_v", v_preset(), "%.5f")
    spice.emit("vctrl_window_mean_v", float(np.mean(y[w, 3])), "%.5f")
    spice.emit("run_s", wall, "%.1f")
    spice.emit("time_points", len(t), "%d")
    if r.get("count_detail"):
        print("count mismatches (t_div, counted, asked):", r["count_detail"])
    if a.plot:
        plot(a.plot, t, y[:, 3], ref, div, ct, cn, r)
    return 0


def plot(path, t, vctrl, ref, div, ct, cn, r):
    """The lock transient: control voltage, spacing error and the commanded modulus."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    idx = np.clip(np.searchsorted(ref, div), 1, len(ref) - 1)
    near = np.where(np.abs(div - ref[idx - 1]) <= np.abs(div - ref[idx]), idx - 1, idx)
    err = (div - ref[near] - T_OFF) * f_channel()
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    ax[0].plot(t * 1e6, vctrl * 1e3, lw=0.5)
    ax[0].axhline(v_preset() * 1e3, color="k", ls=":", lw=0.8)
    ax[0].set_ylabel("VCTRL (mV)")
    ax[1].plot(div * 1e6, err, ".", ms=2)
    for lim in (-3, 3):
        ax[1].axhline(lim, color="r", lw=0.8)
    ax[1].set_ylabel("spacing - t_off\n(osc. periods)")
    ax[2].step(ct * 1e6, cn, where="post", lw=0.6)
    ax[2].set_ylabel("modulus")
    ax[2].set_xlabel("time (us)")
    for x in ax:
        x.axvspan(r["window_start_s"] * 1e6, r["window_end_s"] * 1e6, color="0.9", zorder=0)
    ax[0].set_title("Behavioural loop, tt, %d + %d/2^20 (behavioural blocks, MASH RTL): "
                    "locked = %d" % (N_INT, FRAC, r["locked"]), fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=100)


if __name__ == "__main__":
    sys.exit(main())
