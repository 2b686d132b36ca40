#!/usr/bin/env python3
"""`loop` bench: the Varsyn loop at one corner, the MASH acting in it (two-run form), and the
model's agreement with the transistors on a frequency step.

Run by signoff at each corner (signoff/varsyn.toml, bench `loop`). One process, in order:

  0. the model stage (benches/model.py, model_stage): the ring, the pump and the filter measured
     at this corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the model's files fitted in
     this bench's folder. Its tuning table gives the band for the channel (the one whose control
     window holds it nearest its middle), the control voltages and the local slope.
  A. settling run: the PFD, the offset-current pump, the filter, the bias and the REF and DIV
     level shifters on transistors; the oscillator is its phase, an analog state (only its
     deviation from the channel is integrated), and the divider is its own phase, f(VCTRL)/N
     integrated by XSPICE's d_osc, so no event runs at the oscillator's rate; the modulus is
     latched from P/E at each DIV edge (benches/behavioural/div_phase.v) and the MASH
     (rtl/mash111.sv in d_cosim, clocked by DIVL) sets it each cycle, digital end to end since
     both are bench models; the divider's counts are read from the
     oscillator's phase at the DIV edges. 1.5 us from VCTRL preset F_STEP above the channel and
     about 1 ns of phase error; judged by the specification's lock criterion
     (benches/lib/lockcheck.py) over its last 64 reference periods.
  M. the model (model/sim.py, run_step) on the same step from run A's state, and the comparison
     (benches/lib/stepcmp.py), `step_err_pct`: the mean control voltage over each reference
     period, counted from the first reference edge that the PFD compares, in run A and in the
     model, as the largest difference over the run in % of the step (the preset less run A's
     settled mean).
  B. transistor run: the whole IP on transistors with the MASH, in three or four ngspice runs:
     a start-up from rest (supplies ramp in 1 ns, the enable low, the MASH held at N_int as
     static levels), on trap at 25 steps an oscillator period, until the bias's core has
     settled and the ring and the divider run (T_STARTUP); a measuring run from its last state
     (every node held for the operating point, then released, the ring's first stage held apart
     so that it starts at once; 50 steps an oscillator period), with the pump and its bias line
     held at the pump's own operating point (pump_op: they settle in about 80 ns of a start-up)
     and the filter at the channel's control voltage, that measures the ring's frequency in the
     IP and the divider's phase;
     where that frequency is off the channel by more than F_TOL_B, a second measuring run from
     the first's last state, the control voltage moved by the table's slope, whose secant
     gives the IP's own; and the ten reference cycles from a row of the last measuring run,
     with the filter set to the control voltage for the channel (each later run too starts the
     pump and its bias line at their operating point at its filter voltage), the enable at
     T_EN_B and the
     reference placed so that the first compared DIV edge lags by t_off + B_PHASE_ERR (the
     measuring run's row is chosen for the divider's phase). Checked: the ring within 0.3 % of
     the channel at the enable, every phase error within t_off +- 3 oscillator periods, every
     divider count equal to the modulus the MASH asked for, every pump correction of the right
     sign against the pump's balance that the model stage measured (the filter's charge moves
     the way that shrinks the phase error), and the pump's gain (charge against lag, the
     filter's capacitances from the model stage's AC probe) within 15 % of the Icp that the
     model stage measured in the loop's conditions. The IP's power at the channel comes from
     this run.
  R. the model (model/sim.py, run_replay) on run B's reference cycles from run B's state, with
     its own ring and divider and run B's MASH sequence: the largest difference of the
     per-period phase error (replay_err_ps, replay_err_periods).

`locked` is 1 when A meets the criterion and B passes its checks. Each figure's name says its
run (settle_*: A, tr_*: B, replay_*: R). The pump code is the band's in the logic's reset
table; t_off = (Ioff/Icp) T_ref = T_ref/5 by the pump's cell ratio (blocks/cp.sp).
"""
import concurrent.futures as cf
import os
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, HERE)
import lockcheck  # noqa: E402
import logic_power  # noqa: E402
import mash  # noqa: E402
import spice  # noqa: E402
import stepcmp  # noqa: E402
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import model as modelbench  # noqa: E402  (benches/model.py: measure, fit)
import sim as modelsim  # noqa: E402  (model/sim.py: the Icarus model's runs)

ROOT = spice.ROOT
F_REF = 125e6
T_REF = 1.0 / F_REF
N_INT = 27
FRAC = 1015808                    # 31/32 of 2^20: channel 27 + 31/32
F_OUT = (N_INT + (FRAC + 0.5) / 2.0**20) * F_REF   # 3.49609 GHz (the dither adds half an LSB)
CODE = 6                          # pump code; main() sets the band's code from the logic's
                                  # reset table (rtl/cp_table_reset.svh)
CP_TABLE = os.path.join(ROOT, "rtl", "cp_table_reset.svh")
T_OFF = T_REF / 5.0               # Ioff/Icp = 3/15 by the pump's cell count
PHASE_ERR = 1.0e-9                # initial phase error beyond t_off (run A)
T_STOP_A = float(os.environ.get("VARSYN_LOOP_TSTOP", "1.5e-6"))
B_CYCLES = int(os.environ.get("VARSYN_LOOP_BCYCLES", "10"))
B_PHASE_ERR = 0.25e-9             # run B starts in lock, a quarter ns off, to see the correction
T_STARTUP = 40e-9                 # run B's start-up: supplies ramp in 1 ns; at 40 ns the bias's
                                  # core is within 2 mV of its 100 ns state and the ring's HBTs
                                  # within 0.2 K of their temperature (tt; the output buffer's
                                  # within 1.1 K). The pump's bias line is not (its gate line
                                  # charges from 20 uA and overshoots: ib_cp 0.798 V at 40 ns,
                                  # 0.917 at 50, 0.822 at 100, its dummy node 0.26 V below out at
                                  # 100 ns): each restart takes the pump's nodes from the pump's
                                  # own operating point (pump_op) instead
STARTUP_TMAX = 100e-12            # run B's start-up: Gear's largest step (at 500 ps an output
                                  # buffer HBT's temperature limiter got NaN at 9 ns, tt)
KICK_V = 0.3                      # run B: the ring's first stage held 0.3 V apart for the first
                                  # measuring run's operating point, so that it starts at once
T_M1 = 10.5e-9                    # run B's first measuring run, from the start-up's state, enable
                                  # low: the ring's frequency in the IP and a whole divider period
                                  # (7.7 ns) after T_M1_SETTLE
T_M1_SETTLE = 2e-9                # the ring grows from its held first stage within 1 ns (tt)
T_MEAS = 9e-9                     # run B's second measuring run, from the first's state at the
                                  # corrected control voltage: the ring's frequency and a whole
                                  # divider period after T_MEAS_SETTLE (after a step of the control
                                  # voltage the ring's frequency has a tail of several ns: a 3.5 ns
                                  # run put the enable 0.37 % off, tt)
T_MEAS_SETTLE = 1e-9              # the ring's tuning settles within about 1 ns of a restart
T_EN_B = 3e-9                     # the transistor run: the enable; the ring's frequency at the enable
                                  # is its mean from T_MEAS_SETTLE to here
# the first compared DIV edge, less REF's delay to the PFD: the PFD leaves reset on the first REF
# falling edge after the enable (ref_source puts one half a period before the first compared REF
# edge)
T_FIRST_DIV = T_EN_B + T_REF / 2 + 0.4e-9 + T_OFF + B_PHASE_ERR
F_TOL_B = 0.002                   # run B: a second measuring run when the first is further off
FILTER_NODES = ("x1.vctrl", "x1.cpout", "x1.xlf.c1t", "x1.xlf.xc1.1", "x1.xlf.xc2.1", "x1.xlf.xc3.1")
STEPS_PER_PERIOD = 50             # run B: time steps an oscillator period (35 ran the ring 0.13 % slow)
JOBS = max(1, int(os.environ.get("VARSYN_JOBS", "2")))   # ngspice runs at once
V_WIN = (1.0, 2.3)                # the ring's control window ("Blocks and ports")
F_STEP = 0.005                    # run A's frequency step: the preset VCTRL puts the ring 0.5 %
                                  # above the channel (17 MHz at 3.5 GHz)
DIV_WIDTH = 7                     # run A's divider: DIV high 7 oscillator periods (top/divider.sp: 6..9)
TMAX_A = 0.25e-9                  # run A's largest time step: its points crowd the edges, so
                                  # 0.5 ns takes only 3.6 % fewer, and at ss it moved the lock
                                  # criterion's control-voltage figure ("Design failures", "The
                                  # loop bench's cost"); at 1 ns REF's crossings, read between
                                  # points, moved by 70 ps (tt)
DIV_PATH_DELAY = 0.25e-9          # run A: d_osc's edge to DIV at the PFD (bridge, kit buffer, ls)
PUMP_KEYS = ("c1", "c2", "c3", "cp_code_meas", "cp_slope", "cp_gain_ratio", "cp_balance")
GAIN_WINDOW = (0.85, 1.15)        # run B's pump gain against the measured Icp at its code
# A period's charge is resolved to about Icp times a time step on each of the up and down pulses'
# widths, so a lag within two of run B's time steps of the balance is not judged for its sign.
SIGN_TOL = 2.0 / (STEPS_PER_PERIOD * F_OUT)
REPLAY_LEAD = 0.3e-9              # the replay starts this far before the first compared REF edge


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def load_dat(path):
    """`wrdata` with wr_singlescale and wr_vecnames: a header line, then time and the vectors."""
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    return a[:, 0], a[:, 1:]


def edges(t, v, level):
    return spice.crossings(t, v, level, rising=True)


# ---------------------------------------------------------------------------------------------
# presets, from the model's tuning table fitted in this bench run
# ---------------------------------------------------------------------------------------------
def read_vco(path):
    """The model's vco file (`band vctrl_V f_Hz` rows, every band on the same VCTRL points):
    the VCTRL points and a table [band, point] of frequencies."""
    rows = np.array([[float(x) for x in l.split()[:3]] for l in open(path)
                     if l.strip() and not l.lstrip().startswith("#")])
    vs = np.unique(rows[:, 1])
    table = np.full((32, len(vs)), np.nan)
    for b, v, f in rows:
        table[int(b), int(np.searchsorted(vs, v))] = f
    if np.isnan(table).any():
        raise spice.SimError("the model's vco file %s does not hold every band on the same "
                             "VCTRL points" % path)
    return vs, table


def presets(vs, table):
    """The band whose control window holds the channel nearest its middle, its tuning points
    (the model's fitted table, 0 V to vdd), the control voltage for the channel and for run A's
    step (F_STEP above it), and the local slope at the channel."""
    win = (vs >= V_WIN[0] - 1e-9) & (vs <= V_WIN[1] + 1e-9)
    best = None
    for band in range(table.shape[0]):
        f = table[band]
        lo, hi = f[win].min(), f[win].max()
        if lo <= F_OUT * (1 + F_STEP) and F_OUT <= hi:
            dist = abs(F_OUT - 0.5 * (lo + hi)) / (hi - lo)
            if best is None or dist < best[0]:
                best = (dist, band)
    if best is None:
        raise spice.SimError("presets: no band of the model's table holds %.4f GHz in %.1f..%.1f V "
                             "(bands reach %.3f..%.3f GHz)" % (F_OUT / 1e9, V_WIN[0], V_WIN[1],
                                                               table[:, win].min() / 1e9,
                                                               table[:, win].max() / 1e9))
    band = best[1]
    vv, ff = np.asarray(vs, float), np.asarray(table[band], float)
    v_ch = float(np.interp(F_OUT, ff, vv))
    v_a = float(np.interp(F_OUT * (1 + F_STEP), ff, vv))
    return band, vv, ff, v_ch, v_a, local_slope(vv, ff, v_ch)


# ---------------------------------------------------------------------------------------------
# common deck pieces
# ---------------------------------------------------------------------------------------------
def supplies(ramp):
    if ramp:
        return ["* supplies ramp in 1 ns from zero (the run starts with uic)",
                "Vdd vdd 0 pwl(0 0 1n {vdd})", "Vddl vddl 0 pwl(0 0 1n {vddl})",
                "Vddb vddb 0 pwl(0 0 1n {vddl})"]
    return ["Vdd vdd 0 {vdd}", "Vddl vddl 0 {vddl}", "Vddb vddb 0 {vddl}"]


def ref_source(t_ref1):
    """REF: 1.2 V, 50 ohm source, 100 ps edges, through a kit buffer; a rising edge at t_ref1,
    and the same train's earlier edges, rising and falling, as far back as 1.5 ns (REF starts
    high when the first of them falls). The PFD leaves reset on the first REF falling edge after
    its enable, so the falling edge half a period before t_ref1 is the one that lets t_ref1 be
    compared."""
    k = int(np.floor((t_ref1 - 1.5e-9) / (T_REF / 2))) if t_ref1 > 1.5e-9 else 0
    t0 = t_ref1 - k * T_REF / 2
    lo, hi = ("0", "{vddl}") if k % 2 == 0 else ("{vddl}", "0")
    return ["* REF: 50 ohm source, 100 ps edges, through a kit buffer",
            "Vref refs 0 pulse(%s %s %.6e 100p 100p %.6e %.6e)"
            % (lo, hi, t0 - 50e-12, T_REF / 2 - 100e-12, T_REF),
            "Rref refs refg 50",
            "Xrefbuf ref refg vddb 0 sg13g2_buf_2"]


def controls(c, band, en_rise, ramp):
    """Static 1.2 V controls through 1 kohm; the enable rises with a 100 ps edge at en_rise."""
    vddl = c.vddl
    # cnten low: in lock the logic holds the band counter's div2 ("Varsyn block interfaces",
    # sequence: LOCKED)
    ctl = {"on": vddl, "hold": 0.0, "cnten": 0.0}
    for i, v in enumerate(bits(band, 5)):
        ctl["b%d" % i] = v * vddl
    for i, v in enumerate(bits(CODE, 4)):
        ctl["c%d" % i] = v * vddl
    out = ["* static controls through 1 kohm (ramped with the supplies)"]
    for k, v in ctl.items():
        src = "pwl(0 0 1n %g)" % v if (ramp and v > 0) else "%g" % v
        out += ["V%s %s_s 0 %s" % (k, k, src), "R%s %s_s %s 1k" % (k, k, k)]
    if en_rise is None:
        out.append("Ven en_s 0 0")
    else:
        out.append("Ven en_s 0 pwl(0 0 %.6e 0 %.6e {vddl})" % (en_rise, en_rise + 100e-12))
    out.append("Ren en_s en 1k")
    return out


def filter_ic(prefix, v):
    """The filter's capacitors (plates and the MIM's inner node) at the preset voltage."""
    nodes = ["vctrl", "cpout"]
    lf = "%s.xlf" % prefix if prefix else "xlf"
    pre = prefix + "." if prefix else ""
    ic = ["v(%s%s)=%.5f" % (pre, n, v) for n in nodes]
    ic += ["v(%s.%s)=%.5f" % (lf, n, v) for n in ("c1t", "xc1.1", "xc2.1", "xc3.1")]
    return ".ic " + " ".join(ic)


# ---------------------------------------------------------------------------------------------
# run A: settling, the oscillator as its phase and a divider that fires on that phase
# ---------------------------------------------------------------------------------------------
def build_phase_divider(folder):
    """Verilate the divider's modulus latch (benches/behavioural/div_phase.v) into
    FOLDER/div_phase.so; the first cycle counts N_int."""
    src = os.path.join(folder, "div_phase.v")
    shutil.copy(os.path.join(HERE, "behavioural", "div_phase.v"), src)
    shutil.rmtree(os.path.join(folder, "div_phase_obj_dir"), ignore_errors=True)
    r = subprocess.run(["ngspice", "vlnggen", "--", "-GNFIRST=%d" % N_INT, "div_phase.v"],
                       cwd=folder, capture_output=True, text=True)
    so = os.path.join(folder, "div_phase.so")
    if r.returncode != 0 or not os.path.exists(so):
        raise spice.SimError("vlnggen failed:\n%s%s" % (r.stdout[-2000:], r.stderr[-2000:]))
    return so


def tuning_table(c, vv, ff):
    """The band's tuning points, extended linearly to 0 V and vdd (the ring's absolute ends are
    not reached by a loop in lock; the table only has to stay monotonic there)."""
    s_lo = (ff[1] - ff[0]) / (vv[1] - vv[0])
    s_hi = (ff[-1] - ff[-2]) / (vv[-1] - vv[-2])
    v = np.concatenate(([0.0], vv, [c.vdd]))
    f = np.concatenate(([ff[0] - s_lo * vv[0]], ff, [ff[-1] + s_hi * (c.vdd - vv[-1])]))
    return v, np.maximum(f, 0.2 * ff.min())


def bias_nodeset(src, dst):
    """The bias block's node voltages (xbias.*, ib_*) from the model stage's operating point of
    the oscillator bench's circuit at this corner, as .nodeset lines for run A (its own
    operating point fails at ff in the bias block's start-up without them)."""
    import re
    keep = [(n, v) for n, v in re.findall(r"v\(([^)]*)\)=(\S+)", open(src).read())
            if n.startswith("xbias.") or n in ("ib_vco", "ib_cp", "ib_div", "ib_buf")]
    with open(dst, "w") as f:
        for k in range(0, len(keep), 8):
            f.write(".nodeset " + " ".join("v(%s)=%s" % kv for kv in keep[k:k + 8]) + "\n")
    return dst


def mash_digital(folder, c):
    """Run A's MASH: rtl/mash111.sv in d_cosim (benches/lib/mash.py builds it, with its log),
    clocked by DIVL and driving the behavioural divider's modulus latch as digital nets. Both
    ends are bench models, so no analog block lies between them: no bridge, no kit buffer and no
    threshold crossing to find on the seven P/E nets and on DIVL (each crossing cost the analog
    solver a rejected step; tt, 200 ns: 17 a reference period). The output delay is the MASH's
    flip-flops' (mash.COSIM_DELAY); P/E change about 0.2 ns after DIVL, some 20 oscillator
    periods before the divider latches them. `run` comes in as an analog net (mrun)."""
    vvp = mash.build(folder, N_INT, FRAC)
    return "\n".join([
        "* ---- MASH 1-1-1 by d_cosim (bench glue): N_int=%d frac=%d, dither on, digital outputs"
        % (N_INT, FRAC),
        "Amash_run [mrun] [mash_run] mash_adc",
        ".model mash_adc adc_bridge in_low=%g in_high=%g rise_delay=1p fall_delay=1p"
        % (c.vddl / 2, c.vddl / 2),
        "Amash_tie mash_rstn mash_hi", ".model mash_hi d_pullup load=1f",
        "Amash [divld mash_rstn mash_run] [dp0 dp1 dp2 dp3 dp4 de0 de1] mash_cosim",
        '.model mash_cosim d_cosim simulation="ivlng" sim_args=["%s"] delay=%g'
        % (spice.deck_path(vvp), mash.COSIM_DELAY),
        "* ---- end of MASH ----"]) + "\n"


def static_blocks():
    """Run A's transistor blocks (level shifters, bias, PFD, pump, filter) connected as in
    top/varsyn.sp, with the bias outputs of the behavioural blocks into diode loads like their
    receivers'."""
    return [
        "* ---- transistor blocks, connected as in top/varsyn.sp ----",
        "xls_ref  ref  ref_h  ref_hb  vddl vdd 0 ls",
        "xls_on   on   on_h   on_hb   vddl vdd 0 ls",
        "xls_en   en   en_h   en_hb   vddl vdd 0 ls",
        "xls_hold hold hold_h hold_hb vddl vdd 0 ls",
        "xls_c0   c0   ch0    ch0b    vddl vdd 0 ls",
        "xls_c1   c1   ch1    ch1b    vddl vdd 0 ls",
        "xls_c2   c2   ch2    ch2b    vddl vdd 0 ls",
        "xls_c3   c3   ch3    ch3b    vddl vdd 0 ls",
        "xbias on_h ib_vco ib_cp ib_div ib_buf vdd 0 ptat",
        "xpfd ref_h div en_h up upb dn dnb vdd 0 pfd",
        "xcp  up upb dn dnb en_h cpout ch0 ch1 ch2 ch3 ib_cp vdd 0 cp",
        "xlf  cpout vctrl hold_h hold_hb vdd 0 lf",
        "* the bias outputs of the behavioural blocks into diode loads like their receivers'",
        "XQV ib_vco ib_vco qve 0 npn13G2 Nx=2", "XRV qve 0 0 rppd w=1u l=7.5u",
        "XQD ib_div ib_div qde 0 npn13G2 Nx=2", "XRD qde 0 0 rppd w=1u l=7.5u",
        "XQB ib_buf ib_buf qbe 0 npn13G2 Nx=1", "XRB qbe 0 0 rppd w=1u l=15.2u",
    ]


def deck_a(c, band, vctrl0, vv, ff, t_ref1, divso, mash_lines, nodeset=None):
    v, f = tuning_table(c, vv, ff)
    fosc = "pwl(v(vctrl),%s)" % ",".join("%.5f,%.7e" % (a, b) for a, b in zip(v, f))
    nsum = "+".join("%d*v(nb%d)" % (1 << i, i) for i in range(6))
    lines = ["* Varsyn loop, run A (settling) at %s: transistor PFD, pump, filter, bias, level "
             "shifters; the oscillator and the divider as their phases" % c.name,
             c.includes(stdcells=True)]
    lines += supplies(False) + ref_source(t_ref1) + controls(c, band, 0.5e-9, False)
    lines += static_blocks() + [
        "* ---- behavioural oscillator: its phase, phi = F_ch time + v(th) cycles, where",
        "* d v(th)/dt = f(VCTRL) - F_ch (1 pA a hertz into 1 pF); f from this corner's tuning points",
        "* of band %d. Only the deviation is integrated, so the solver's relative tolerance acts on"
        % band,
        "* a few cycles and not on thousands. Nothing reads it in the loop: the bench reads the",
        "* divider's counts from it ----",
        "Bosc 0 th I=1e-12*(%s-%.10e)" % (fosc, F_OUT),
        "Cth th 0 1p",
        "Rth th 0 1e12  $ a DC path only (1 s)",
        "* ---- behavioural divider: its phase, f(VCTRL)/N integrated by d_osc (control in units of",
        "* 10 MHz), gives DIV an edge each divider cycle, placed by the phase and not by a time step;",
        "* N is latched from P/E at each rising edge (benches/behavioural/div_phase.v) ----",
        "Bdctl dctl 0 V=min(100,max(1,%s/(1e7*max(8,%s))))" % (fosc, nsum),
        "Adosc dctl divd div_osc",
        ".model div_osc d_osc cntl_array=[1 100] freq_array=[1e7 1e9] duty_cycle=%.4f"
        % (DIV_WIDTH / float(N_INT)),
        "+ init_phase=0 rise_delay=1p fall_delay=1p",
        "Adiv [de1 de0 dp4 dp3 dp2 dp1 dp0 divd] [dn5 dn4 dn3 dn2 dn1 dn0] div_cosim",
        '.model div_cosim d_cosim simulation="%s" delay=1p irreversible=2' % spice.deck_path(divso),
        "An [dn0 dn1 dn2 dn3 dn4 dn5] [nb0 nb1 nb2 nb3 nb4 nb5] n_dac",
        ".model n_dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p",
        "Adivl divd divld div_inv",
        ".model div_inv d_inverter rise_delay=1p fall_delay=1p",
        "Adiv_out [divd] [divs] div_dac",
        ".model div_dac dac_bridge out_low=0 out_high={vddl} t_rise=30p t_fall=30p",
        "* into the IP's path through kit cells: the level shifter, then the divider's output stage",
        "Rdivs divs divsg 200", "Xdivbuf divlo divsg vddb 0 sg13g2_buf_1",
        "xls_div divlo divh divb vddl vdd 0 ls"] + modelbench.measure.div_stage("divh", "div") + [
        mash_lines,
        filter_ic("", vctrl0) + " v(th)=0",
        ".include %s" % nodeset if nodeset else "* (no operating point guide for the bias)",
        "* XSPICE's A devices here are digital and bridges: keep the analog truncation tolerance",
        "* (xtrtol). chgtol 0.1 pC: the default 10 fC let the logic's femtofarad nodes hold the step",
        "* near 40 ps between edges (tt, 60 ns: 1048 points against 561; C1 within 0.1 mV, DIV",
        "* edges within 40 ps, against the modulator's +-2 periods). Gear: no oscillator is among",
        "* these transistors, and trap with 250 ps steps let the level shifters' stiff outputs ring",
        "* until Newton failed (tt, at 335 ns)",
        ".option method=gear maxord=2 reltol=1e-3 xtrtol=7 chgtol=1e-13",
        ".control",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        "save v(ref_h) v(div) v(vctrl) v(xlf.c1t) v(th) v(cpout) v(en_h)",
        "tran 50p %.6e 0 %.4e" % (T_STOP_A, TMAX_A),
        "wrdata loop_a.dat v(ref_h) v(div) v(vctrl) v(xlf.c1t) v(th) v(cpout) v(en_h)",
        "let npoints = length(time)", "print npoints",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def osc_edges(t, th, t0, t1):
    """The oscillator's rising edges read from its phase: where phi = F_ch t + theta passes a
    whole cycle (phi is monotonic; linear between time points)."""
    phi = F_OUT * t + th
    k = np.arange(np.ceil(np.interp(t0, t, phi)), np.floor(np.interp(t1, t, phi)) + 1)
    return np.interp(k, phi, t)


def run_a(c, band, vctrl0, vv, ff, guide=None):
    folder = os.path.join(c.dir, "settle")
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    divso = build_phase_divider(folder)
    ml = mash_digital(folder, c)
    # the first DIV edge: phase N_int at the preset frequency (the level shifter's delay is
    # measured from the run and doesn't move the loop); the second DIV edge is the first compared
    f0 = float(np.interp(vctrl0, vv, ff))
    t_div1 = (N_INT - DIV_WIDTH) / f0 + DIV_PATH_DELAY
    t_ref1 = t_div1 + T_REF - (T_OFF + PHASE_ERR)
    # the MASH held (modulus N_int) until the DIVL edge after the first compared DIV edge, so
    # that its first step comes at the same divider cycle as the model's (run_step starts the
    # MASH at its first DIV edge): a sequence one cycle apart alone moves the per-period means
    # by 10 to 18 mV
    t_run = t_div1 + (DIV_WIDTH + 0.5 * (N_INT - DIV_WIDTH)) / f0
    ml += "Vmrun mrun 0 pwl(0 0 %.6e 0 %.6e %g)\n" % (t_run, t_run + 100e-12, c.vddl)
    ns = bias_nodeset(guide, os.path.join(folder, "bias_nodeset.inc")) if guide else None
    log, wall = spice.run(deck_a(c, band, vctrl0, vv, ff, t_ref1, divso, ml, ns), "settle",
                          folder)
    t, y = load_dat(os.path.join(folder, "loop_a.dat"))
    ref = edges(t, y[:, 0], c.vdd / 2)
    div = edges(t, y[:, 1], c.vdd / 2)
    osc = osc_edges(t, y[:, 4], t[0], t[-1])
    ct, cn, _, _ = mash.read_log(os.path.join(folder, "mash_modulus.log"))
    r = lockcheck.check(ref, div, osc, t, y[:, 2], T_OFF, None, ct, cn)
    idx = np.argmin(np.abs(ref - div[1])) if len(div) > 1 else 0
    r["initial_phase_err_s"] = (div[1] - ref[idx] - T_OFF) if len(div) > 1 else float("nan")
    r["first_ref_s"] = float(ref[idx]) if len(div) > 1 else float("nan")
    r["t_en_s"] = float(edges(t, y[:, 6], c.vdd / 2)[0])      # the enable at the PFD
    r["wall_s"] = wall
    r["npoints"] = spice.figures(log).get("npoints", float("nan"))
    r["t"], r["vctrl"], r["ref"], r["div"] = t, y[:, 2], ref, div
    np.savez_compressed(os.path.join(folder, "settle_summary.npz"), ref=ref, div=div,
                        t=t[::4], vctrl=y[::4, 2], ct=ct, cn=cn, t_off=T_OFF,
                        w0=r["window_start_s"], w1=r["window_end_s"])
    return r


# ---------------------------------------------------------------------------------------------
# run B: the whole IP on transistors, started in lock
# ---------------------------------------------------------------------------------------------
def ip_lines(c, band, mash_lines, run_net):
    """The IP with its loads and the MASH (its `run` from RUN_NET)."""
    return ["* the IP",
            "X1 ref on en hold cnten vddl b0 b1 b2 b3 b4 c0 c1 c2 c3 p0 p1 p2 p3 p4 e0 e1 divl div2"
            " clkout vdd vddl 0 varsyn",
            "Cclk clkout 0 100f  $ the clock's load (specification of obuf)",
            "Cdiv2 div2 0 5f  $ band counter's input, wire estimate",
            mash_lines]


def snapshot_ic(names, row, skip=()):
    """`.ic` lines holding every node of a saved row (internal device nodes and branch currents
    are left to the operating point)."""
    vals = [(n, v) for n, v in zip(names, row)
            if "#" not in n and not n.startswith("i(") and n != "time" and n not in skip]
    out = []
    for k in range(0, len(vals), 8):
        out.append(".ic " + " ".join("v(%s)=%.9g" % nv for nv in vals[k:k + 8]))
    return out


def load_all(path):
    names = open(path).readline().split()
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    return names, a


def held_word(n):
    """The MASH's output word {E, P} for modulus n while its run input is low (rtl/mash111.sv:
    run low selects N_int combinationally), as levels in the order of mash.PINS."""
    if n >= 32:
        e, p = 3, n - 32
    elif n >= 16:
        e, p = 1, n - 16
    else:
        e, p = 0, n - 8
    return [(p >> k) & 1 for k in range(5)] + [e & 1, (e >> 1) & 1]


def held_mash_lines(c):
    """The MASH held at N_INT for the start-up: its word is static while run is low, so it is
    driven here as the held levels (ramped with the logic supply) through the flip-flops' source
    resistance and the same kit buffers, on the nets that the measuring runs' MASH uses. The
    d_cosim and its bridges are left out of this run: with DIVL's first edges inside the
    start-up (the divider runs once the ring has started) the event scheduler forced a step of
    1e-23 s there, on Gear and trap alike ("Design failures", "The loop bench")."""
    lines = ["* ---- the MASH held at N_int (run low): its static word through its source "
             "resistance and buffers ----",
             "Cmash_ck divl 0 4f  $ wire estimate and the MASH's clock input"]
    for pin, bit in zip(mash.PINS, held_word(N_INT)):
        lines += ["Vmash_%s mash_%s_a 0 %s" % (pin, pin, "pwl(0 0 1n {vddl})" if bit else "0"),
                  "Rmash_%s mash_%s_a mash_%s_g %g  $ source resistance of the flip-flop output"
                  % (pin, pin, pin, mash.R_SOURCE),
                  "Xmash_%s %s mash_%s_g vddb 0 sg13g2_buf_1" % (pin, pin, pin)]
    lines.append("* ---- end of the held MASH ----")
    return "\n".join(lines) + "\n"


def startup_deck(c, band, vctrl0, mash_lines, t_stop, t_save, fine=False):
    """Start-up: supplies ramp in 1 ns from rest, the bias starts (the enable low, the MASH held
    at N_int, `mash_lines` from held_mash_lines). On trap at 25 steps an oscillator period
    (fine), or Gear in steps up to STARTUP_TMAX, which stops with the retimed divider chain: only
    the bias has to reach its settled state, which the measuring run then takes over."""
    tmax = 1.0 / F_OUT / 25 if fine else STARTUP_TMAX
    lines = ["* Varsyn run B start-up at %s: band %d, control voltage %.4f V" % (c.name, band, vctrl0),
             c.includes(stdcells=True),
             ".include %s" % os.path.join(ROOT, "top", "divider.sp"),
             ".include %s" % os.path.join(ROOT, "top", "varsyn.sp")]
    lines += supplies(True) + controls(c, band, None, True)
    lines += ["* REF held low through its buffer: the PFD is held in reset, and no edge here is",
              "* worth a time step",
              "Vref refs 0 0", "Rref refs refg 50", "Xrefbuf ref refg vddb 0 sg13g2_buf_2"]
    lines += ip_lines(c, band, mash_lines, "mrun")
    lines += [filter_ic("x1", vctrl0),
              ".option method=%s reltol=1e-3 xtrtol=7" % ("trap" if fine else "gear maxord=2"),
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "tran %.4e %.6e %.6e %.4e uic" % (tmax, t_stop, t_save, tmax),
              "wrdata startup.dat all",
              "let npoints = length(time)", "print npoints",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_op(c, band, vctrl0, guide=None, tag="pump_op"):
    """The pump's operating point with the enable low: run A's transistor blocks (bias, pump,
    filter, PFD and level shifters; the bias's other outputs into diode loads like their
    receivers') at DC, the filter held at VCTRL0, REF and DIV held low through their kit buffers.
    Returns the pump's node voltages (cp's nodes and its bias line ib_cp) by their names in the
    IP. In the IP the pump's bias line settles in about 80 ns of a start-up (its gate line charges
    from 20 uA and overshoots), the bias's core in about 30: run B's first measuring run starts
    the pump from here and the rest of the IP from a shorter start-up. Each later run of run B
    starts the pump from here too, at its own filter voltage: the pump's dummy follows out through
    its amplifier slowly (tt: 75 mV above out 9 ns after the filter was moved down by 0.13 V), and
    a dummy away from out puts charge into the filter at the enable."""
    folder = os.path.join(c.dir, tag)
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    lines = ["* Varsyn run B: the pump's operating point at %s, enable low, code %d"
             % (c.name, CODE), c.includes(stdcells=True)]
    lines += supplies(False) + controls(c, band, None, False)
    lines += ["* REF and DIV held low through their kit buffers: the PFD is held in reset",
              "Vref refs 0 0", "Rref refs refg 50", "Xrefbuf ref refg vddb 0 sg13g2_buf_2",
              "Vdivs divs 0 0", "Rdivs divs divsg 200", "Xdivbuf divlo divsg vddb 0 sg13g2_buf_1",
              "xls_div divlo div divb vddl vdd 0 ls"]
    lines += static_blocks()
    ns = bias_nodeset(guide, os.path.join(folder, "bias_nodeset.inc")) if guide else None
    lines += [filter_ic("", vctrl0),
              ".include %s" % ns if ns else "* (no operating point guide for the bias)",
              ".option method=gear maxord=2 reltol=1e-3",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "save all", "tran 1e-12 2e-12", "wrdata pump_op.dat all", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "pump_op", folder)
    names, a = load_all(os.path.join(folder, "pump_op.dat"))
    os.remove(os.path.join(folder, "pump_op.dat"))
    return {"x1." + n: float(v) for n, v in zip(names, a[0])
            if (n.startswith("xcp.") or n == "ib_cp") and "#" not in n}


def restart_ic(c, band, names, row, v, guide, tag, skip=()):
    """`.ic` lines for a run of run B from a saved row: every circuit node at the row's value,
    but the filter at V (filter_ic) and the pump with its bias line at their operating point
    with the filter at V (pump_op), and the nodes in SKIP left out."""
    pump = [n for n in names if (n.startswith("x1.xcp.") or n == "x1.ib_cp") and "#" not in n]
    pop = pump_op(c, band, v, guide, tag)
    missing = [n for n in pump if n not in pop]
    if missing or not pump:
        raise spice.SimError("run B: the pump's operating point lacks %s" % (missing[:5] or "cp"))
    ic = snapshot_ic(names, row, skip=tuple(skip) + FILTER_NODES + tuple(pump))
    ic.append("* the pump and its bias line at their operating point with the filter at %.4f V"
              % v)
    ic += snapshot_ic(pump, [pop[n] for n in pump])
    ic.append(filter_ic("x1", v))
    return ic


def settled_deck(c, band, ic_lines, mash_lines, t_stop, ref1, en_rise, save, tag):
    """A run from a saved state: every node held at the state for the operating point, then
    released at t = 0; 50 time steps an oscillator period."""
    tstep = 1.0 / F_OUT / STEPS_PER_PERIOD
    lines = ["* Varsyn run B (%s) at %s: channel %d + %d/2^20, band %d, code %d"
             % (tag, c.name, N_INT, FRAC, band, CODE),
             c.includes(stdcells=True),
             ".include %s" % os.path.join(ROOT, "top", "divider.sp"),
             ".include %s" % os.path.join(ROOT, "top", "varsyn.sp")]
    lines += supplies(False) + ref_source(ref1) + controls(c, band, en_rise, False)
    lines += ip_lines(c, band, mash_lines, "mrun")
    if en_rise is None:
        lines.append("Vmrun mrun 0 0  $ the MASH held: modulus N_int")
    else:
        lines.append("Vmrun mrun 0 pwl(0 0 %.6e 0 %.6e {vddl})  $ the MASH acts from the enable"
                     % (en_rise, en_rise + 100e-12))
    lines += ic_lines
    lines += [".option method=trap reltol=1e-3 xtrtol=7",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    # a short list is written in its order; a long one (every node) as `all`, read by name
    vecs = save.split() if isinstance(save, str) else list(save)
    for k in range(0, len(vecs), 40):
        lines.append("save " + " ".join(vecs[k:k + 40]))
    lines += ["tran %.4e %.6e 0 %.4e" % (tstep, t_stop, tstep),
              "wrdata %s.dat %s" % (tag, save if isinstance(save, str) else "all"),
              "let npoints = length(time)", "print npoints",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cp_code(band):
    """The band's pump code in the logic's reset table ("4'dN,  // band B" lines)."""
    import re
    for line in open(CP_TABLE):
        m = re.match(r"\s*4'd(\d+),?\s*//\s*band (\d+):", line)
        if m and int(m.group(2)) == band:
            return int(m.group(1))
    raise spice.SimError("no pump code for band %d in %s" % (band, CP_TABLE))


def local_slope(vv, ff, v0, dv=0.05):
    """df/dVCTRL of the band's tuning points at v0 (centred, +-dv on the piecewise-linear table)."""
    return float((np.interp(v0 + dv, vv, ff) - np.interp(v0 - dv, vv, ff)) / (2 * dv))


def cycles_at(osc, t, f):
    """The ring's phase in cycles at time t, counted on its edges (index of the edge), extended
    at f beyond the first and the last edge."""
    if t <= osc[0]:
        return (t - osc[0]) * f
    if t >= osc[-1]:
        return len(osc) - 1 + (t - osc[-1]) * f
    return float(np.interp(t, osc, np.arange(len(osc))))


def ring_phase(t, ckp, ckn):
    """The ring's rising zero crossings (ckp - ckn)."""
    return edges(t, ckp - ckn, 0.0)


def measuring_run(c, band, ic, save, tag, t_stop, settle):
    """A run of the IP, the enable low and the MASH held at N_int, from the state that `ic`
    gives (.ic, and .nodeset lines): the ring's mean frequency and VCTRL after `settle`, its
    edges and the DIV edges; `save` lists the saved vectors."""
    folder = os.path.join(c.dir, tag)
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    ml = mash.spice_lines(folder, N_INT, FRAC, divl="divl", vddl="vddb", vss="0",
                          vddl_value=c.vddl, run="mrun")
    log, wall = spice.run(settled_deck(c, band, ic, ml, t_stop, 4e-9, None, save, tag), tag,
                          folder)
    names, a = load_all(os.path.join(folder, tag + ".dat"))
    os.remove(os.path.join(folder, tag + ".dat"))
    col = {n: k for k, n in enumerate(names)}
    t = a[:, 0]
    osc = ring_phase(t, a[:, col["x1.ckp"]], a[:, col["x1.ckn"]])
    div = edges(t, a[:, col["x1.div"]], c.vdd / 2)
    om = osc[osc > settle]
    if len(om) < 6:
        raise spice.SimError("run B %s: %d ring edges after %.1f ns: the ring is not running"
                             % (tag, len(om), settle * 1e9))
    return dict(names=names, a=a, t=t, osc=osc, div=div[div > 0.3e-9], wall=wall,
                f=(len(om) - 1) / (om[-1] - om[0]), settle=settle,
                v=float(np.mean(a[t > settle, col["x1.vctrl"]])),
                points=spice.figures(log).get("npoints", float("nan")))


def since_div(m, x):
    """The ring's cycles at time x since the last DIV edge of measuring run m (a DIV edge's
    cycle is the ring's phase at that edge, so the divider's own delay is part of it). Before
    the first DIV edge seen, the count runs from one N_int before it: what matters is the time
    to the next edge."""
    osc, f = m["osc"], m["f"]
    cdiv = np.array([cycles_at(osc, d, f) for d in m["div"]])
    cx = cycles_at(osc, x, f)
    if not len(cdiv):
        raise spice.SimError("run B: no DIV edge in the measuring run: the divider is not running")
    before = cdiv[cdiv <= cx]
    return float(cx - before[-1]) if len(before) else float(cx - cdiv[0] + N_INT)


def pump_reading(files, code):
    """What run B's charge reading takes from the model stage of this run: the filter's
    capacitance at each node and the pump's gain and balance as the loop uses them, for CODE."""
    params = modelsim.read_params(files["params"])
    missing = [k for k in PUMP_KEYS if k not in params]
    if missing:
        raise spice.SimError("run B: the model stage's params file %s lacks %s"
                             % (files["params"], ", ".join(missing)))
    dc = {}
    for line in open(files["cp"]):
        fields = line.split()
        if len(fields) == 4 and not line.lstrip().startswith("#"):
            dc[int(fields[0])] = 0.5 * (float(fields[1]) + float(fields[2]))
    if code not in dc:
        raise spice.SimError("run B: the cp file %s has no row for code %d" % (files["cp"], code))
    return dict(c=(params["c1"], params["c2"], params["c3"]), code=code,
                icp=params["cp_gain_ratio"] * dc[code], balance=params["cp_balance"],
                slope_meas=params["cp_slope"], code_meas=int(params["cp_code_meas"]))


def first_measure(c, band, vctrl0, out, guide=None):
    """Run B's pre-roll: the pump's operating point (pump_op), and the start-up from rest
    (supplies ramp in 1 ns, the enable low, the MASH held), integrated on trap at 25 steps an
    oscillator period for T_STARTUP (the bias's core settles, the ring starts in it and the
    divider runs). Then the first measuring run from the start-up's last state (every node held
    for the operating point, then released), the pump and its bias line from their operating
    point, the filter at VCTRL0, the ring's first stage held KICK_V apart so that it starts at
    once, 50 steps an oscillator period."""
    sdir = os.path.join(c.dir, "startup")
    os.makedirs(sdir, exist_ok=True)
    spice.write_spiceinit(sdir)
    ml = held_mash_lines(c)
    # On trap at 25 steps an oscillator period: with the retimed divider chain, Gear in steps up
    # to STARTUP_TMAX stops with "timestep too small" (tt, also with the MASH held as static
    # levels; "Design failures", "Run B's start-up with the retimed divider chain")
    log, wall = spice.run(startup_deck(c, band, vctrl0, ml, T_STARTUP, T_STARTUP - 30e-12,
                                       fine=True), "startup", sdir)
    out["wall_s"] += wall
    out["startup_wall_s"] = wall
    names, a = load_all(os.path.join(sdir, "startup.dat"))
    os.remove(os.path.join(sdir, "startup.dat"))
    col = {n: k for k, n in enumerate(names)}
    cm = 0.5 * (a[-1, col["x1.xvco.c1p"]] + a[-1, col["x1.xvco.c1n"]])
    # the pump and its bias line from the pump's operating point, the filter at VCTRL0, the rest
    # from the start-up's last state
    ic = restart_ic(c, band, names[1:], a[-1, 1:], vctrl0, guide, "pump_op",
                    skip=("x1.xvco.c1p", "x1.xvco.c1n"))
    ic.append(".ic v(x1.xvco.c1p)=%.5f v(x1.xvco.c1n)=%.5f  $ the ring's first stage held "
              "apart: its kick" % (cm + KICK_V / 2, cm - KICK_V / 2))
    # the measuring runs save the circuit's nodes by name (`all` adds some 5,000 inner nodes)
    out["nodes"] = ["v(%s)" % n for n in names[1:] if "#" not in n and not n.startswith("i(")]
    return measuring_run(c, band, ic, out["nodes"], "measure", T_M1, T_M1_SETTLE)


def run_b(c, band, vctrl0, slope, pump, guide=None):
    """A start-up and a measuring run from its state (the ring's frequency in the IP and the
    divider's phase, the enable low); a second one from the first's state with the control
    voltage moved by the table's slope when the first is off the channel by more than F_TOL_B;
    then the ten reference cycles from the row of the last measuring run whose divider phase
    puts the first compared edge where it is wanted, with the control voltage that puts the
    ring at the channel."""
    out = {"wall_s": 0.0, "npoints": 0.0}
    # ---- 1. the first measuring run: the ring's frequency in the IP ----
    m1 = first_measure(c, band, vctrl0, out, guide)
    out["wall_s"] += m1["wall"]
    out["f_measure"], out["vctrl_measure"] = m1["f"], m1["v"]
    # the bias lines at the first measuring run's first and last time points: a bias still
    # settling would move them
    out["bias_m1"] = [(n, m1["a"][0, m1["names"].index(n)], m1["a"][-1, m1["names"].index(n)])
                      for n in ("x1.ib_vco", "x1.ib_cp", "x1.ib_div", "x1.ib_buf")]
    v_b = m1["v"] + (F_OUT - m1["f"]) / slope
    m = m1
    if abs(m1["f"] / F_OUT - 1) > F_TOL_B:
        # ---- 2. a second measuring run at the corrected voltage, from the first's last state:
        # the IP's own slope between the two (the table's is the oscillator bench circuit's),
        # then the secant's voltage ----
        ic = restart_ic(c, band, m1["names"][1:], m1["a"][-1, 1:], v_b, guide, "pump_op2")
        m2 = measuring_run(c, band, ic, out["nodes"], "measure2", T_MEAS, T_MEAS_SETTLE)
        out["wall_s"] += m2["wall"]
        s_ip = (m2["f"] - m1["f"]) / (m2["v"] - m1["v"])
        out["slope_ip"] = s_ip
        if 0.25 * slope < s_ip < 4 * slope:
            v_b = m2["v"] + (F_OUT - m2["f"]) / s_ip
        else:
            v_b = m2["v"] + (F_OUT - m2["f"]) / slope
        out["f_measure2"], out["vctrl_measure2"] = m2["f"], m2["v"]
        m = m2
    # REF's delay from its source to the PFD (kit buffer and level shifter), read in the
    # measuring run (REF's source rises at 4 ns there): the lag of t_off + B_PHASE_ERR is set
    # at the PFD's inputs, where the phase errors are read
    rh = edges(m["t"], m["a"][:, m["names"].index("x1.ref_h")], c.vdd / 2)
    rh = rh[rh > 4e-9]
    if not len(rh):
        raise spice.SimError("run B: no REF edge at the PFD in the measuring run")
    d_ref = float(rh[0] - 4e-9)
    out["ref_delay_s"] = d_ref
    first_div = T_FIRST_DIV + d_ref
    # the row to go on from: the ring's phase since the last DIV edge such that the first
    # compared DIV edge of the transistor run comes just after first_div, the ring then at
    # the channel
    want = (N_INT - (first_div + 0.1e-9) * F_OUT) % N_INT
    rows = np.where(m["t"] >= m["settle"])[0]
    since = np.array([since_div(m, x) for x in m["t"][rows]])
    j = int(np.argmin(np.abs((since - want + N_INT / 2) % N_INT - N_INT / 2)))
    phase0 = float(since[j])
    names, row = m["names"], m["a"][rows[j]]
    out["measure_row_s"] = float(m["t"][rows[j]])
    out["vctrl_b"] = v_b
    ic2 = restart_ic(c, band, names[1:], row[1:], v_b, guide, "pump_op3")
    k = 1
    while (k * N_INT - phase0) / F_OUT < first_div:
        k += 1
    t_div = (k * N_INT - phase0) / F_OUT
    t_ref1 = t_div - (T_OFF + B_PHASE_ERR) - d_ref
    t_stop = t_ref1 + (B_CYCLES + 0.6) * T_REF
    out["t_div_predicted"] = t_div

    # ---- 3. the transistor run: ten reference cycles, the enable at T_EN_B ----
    folder = os.path.join(c.dir, "transistors")
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    ml = mash.spice_lines(folder, N_INT, FRAC, divl="divl", vddl="vddb", vss="0",
                          vddl_value=c.vddl, run="mrun")
    save = ("v(x1.ref_h) v(x1.div) v(x1.ckp) v(x1.ckn) v(x1.vctrl) v(x1.xlf.c1t) i(vdd) i(vddl)"
            " v(x1.cpout)")
    log, wall = spice.run(settled_deck(c, band, ic2, ml, t_stop, t_ref1, T_EN_B, save,
                                       "loop_b"), "transistors", folder)
    out["wall_s"] += wall
    out["run_wall_s"] = wall
    out["npoints"] = spice.figures(log).get("npoints", float("nan"))
    t, y = load_dat(os.path.join(folder, "loop_b.dat"))
    ref = edges(t, y[:, 0], c.vdd / 2)
    ref = ref[ref >= t_ref1 - 0.2e-9]
    div = edges(t, y[:, 1], c.vdd / 2)
    osc = edges(t, y[:, 2] - y[:, 3], 0.0)
    ct, cn, _, _ = mash.read_log(os.path.join(folder, "mash_modulus.log"))
    # the ring at the enable: its mean frequency from the settled start to the enable
    oe = osc[(osc > T_MEAS_SETTLE) & (osc < T_EN_B)]
    out["f_at_enable"] = (len(oe) - 1) / (oe[-1] - oe[0]) if len(oe) > 2 else float("nan")
    out["c1_at_en"] = float(np.interp(T_EN_B, t, y[:, 5]))

    # counts: oscillator edges between divider edges against the MASH's log (latency 1: the
    # modulus clocked at the DIVL edge after DIV edge k is counted from DIV edge k+1)
    t_osc = float(np.median(np.diff(osc[osc > T_EN_B])))
    errors, checked, detail = 0, 0, []
    for k in range(len(div) - 1):
        if div[k] < t_ref1 - 0.5 * T_REF:
            continue
        a_, b_ = div[k] - 0.5 * t_osc, div[k + 1] - 0.5 * t_osc
        got = int(np.sum((osc > a_) & (osc <= b_)))
        prev = ct[ct < div[k] - 0.2e-9]
        want = int(cn[len(prev) - 1]) if len(prev) else -1
        checked += 1
        if got != want:
            errors += 1
            detail.append((div[k], got, want))
    pc = pump_corrections(t, y, ref, div, pump)
    errs = pc["errs"]
    out.update(pc)

    # power over the last whole reference periods of the run
    p0, p1 = ref[-1] - 4 * T_REF, ref[-1]
    w = (t >= p0) & (t <= p1)
    p = -(np.trapezoid(y[w, 6], t[w]) * c.vdd + np.trapezoid(y[w, 7], t[w]) * c.vddl) / (p1 - p0)
    out.update(div=div, ref=ref, t=t, y=y, ct=ct, cn=cn)
    out.update(count_errors=errors, counts_checked=checked, count_detail=detail[:5],
               power_w=p, t_osc=t_osc, f_osc=1.0 / t_osc,
               moduli=sorted(set(cn[(ct > T_EN_B)].tolist())),
               phase_err_min_periods=min(errs) * F_OUT if errs else float("nan"),
               phase_err_max_periods=max(errs) * F_OUT if errs else float("nan"),
               compared=len(errs))
    np.savez_compressed(os.path.join(folder, "transistor_summary.npz"), ref=ref, div=div,
                        t=t[::10], vctrl=y[::10, 4], vc1=y[::10, 5], ct=ct, cn=cn)
    return out


def pump_corrections(t, y, ref, div, pump):
    """Run B's phase error of every compared pair, the filter's charge over its reference
    period, the pump's gain fitted to them and the signs judged against the pump's balance."""
    # phase error of every compared pair and the charge that the pump put into the filter over
    # that reference period, read off the filter's three nodes with this corner's capacitances
    # just before consecutive REF edges, when the period's pulses are over. The offset sink's
    # drain is part of it, so a lag past the pump's balance must give positive charge.
    c1, c2, c3 = pump["c"]
    q = c1 * y[:, 5] + c2 * y[:, 8] + c3 * y[:, 4]
    corr, errs, dqs = [], [], []
    for tr in ref[:-1]:
        j = np.argmin(np.abs(div - tr))
        if abs(div[j] - tr) > T_REF / 2:
            continue
        err = div[j] - tr - T_OFF
        dq = np.interp(tr + T_REF - 0.3e-9, t, q) - np.interp(tr - 0.3e-9, t, q)
        corr.append((tr, err, dq))
        errs.append(err)
        dqs.append(dq)
    gain, q0 = np.polyfit(errs, dqs, 1) if len(errs) > 2 else (float("nan"), float("nan"))
    signs_ok, signs = 0, 0
    for err, dq in zip(errs, dqs):
        lag = err + T_OFF - pump["balance"]
        if abs(lag) >= SIGN_TOL:
            signs += 1
            signs_ok += int(np.sign(dq) == np.sign(lag))
    return dict(pump_gain_a=gain, balance_fit_s=T_OFF - q0 / gain if gain > 0 else float("nan"),
                signs_ok=signs_ok, signs=signs, corrections=corr, errs=errs)


def model_replay(c, files, band, b):
    """Run B's reference cycles in the model (model/sim.py, run_replay) from run B's state just
    before the first compared REF edge, with the model's own ring and divider, and each compared
    DIV edge of the model against the transistors' (s, model less transistors)."""
    t, y, ref, div = b["t"], b["y"], b["ref"], b["div"]
    t0 = ref[0] - REPLAY_LEAD
    ahead = div[div > t0]
    moduli = []
    for edge in ahead:
        clocked = b["ct"][b["ct"] < edge - 0.2e-9]
        if not len(clocked):
            raise spice.SimError("run B: no modulus clocked before the DIV edge at %.3f ns"
                                 % (edge * 1e9))
        moduli.append(int(b["cn"][len(clocked) - 1]))
    state = dict(v_c1=np.interp(t0, t, y[:, 5]), v_in=np.interp(t0, t, y[:, 8]),
                 v_ctrl=np.interp(t0, t, y[:, 4]), t_ref0=ref[0] - t0, t_div1=ahead[0] - t0,
                 t_stop=ref[-1] - t0 + 0.5 * T_REF)
    r = modelsim.run_replay(os.path.join(c.dir, "model_replay"), files["params"], files["vco"],
                            files["cp"], band, CODE, state, moduli)
    model_div = r["div_edges"] + t0
    pairs = []
    for tr, err, _ in b["corrections"]:
        k = np.argmin(np.abs(model_div - tr))
        if abs(model_div[k] - tr) > T_REF / 2:
            raise spice.SimError("the replay has no DIV edge near the REF edge at %.3f ns"
                                 % (tr * 1e9))
        pairs.append((tr, err, model_div[k] - tr - T_OFF))
    return dict(pairs=pairs, diffs=np.array([m - e for _, e, m in pairs]), t0=t0, state=state,
                moduli=moduli)


def model_step(c, files, band, v_a, a):
    """The model (model/sim.py, run_step) on run A's step, from run A's state: the preset on C1,
    C2 and C3, the first compared DIV edge as far past t_off as in run A, and as long a time
    from the enable to the first REF edge and from there to the end."""
    t_ref0 = a["first_ref_s"] - (a["t_en_s"])
    t_stop = T_STOP_A - a["first_ref_s"] + t_ref0
    return modelsim.run_step(os.path.join(c.dir, "model_step"), files["params"], files["vco"],
                             files["cp"], band, CODE, v_a, N_INT, FRAC,
                             a["initial_phase_err_s"], t_stop, t_ref0_s=t_ref0)


def main():
    c = spice.Corner()
    # ---- the model: the blocks measured at this corner, the model fitted (benches/model.py) ----
    ms = modelbench.model_stage(c, folder=os.path.join(c.dir, "model"), coldstart=False,
                                workers=JOBS)
    band, vv, ff, v_ch, v_a, slope = presets(*read_vco(ms["vco"]))
    global CODE
    CODE = cp_code(band)      # the code the logic loads for this band (its reset table)
    pump = pump_reading(ms, CODE)
    print("# model stage at %s (schematic measurements, fitted table): band %d, VCTRL %.4f V for "
          "%.5f GHz, %.4f V for run A's step (+%.1f %%); Kvco/f %.2f %%/V there; ring fit check "
          "%.3f %%; pump code %d from the logic's reset table"
          % (c.name, band, v_ch, F_OUT / 1e9, v_a, 100 * F_STEP, 100 * slope / F_OUT,
             ms["figures"].get("ring_fit_err_pct", float("nan")), CODE))
    # runs A and B at once where two cores are given (VARSYN_JOBS), one after the other on one
    with cf.ThreadPoolExecutor(max_workers=max(1, min(2, JOBS))) as ex:
        # the model stage's guided operating point of the oscillator bench's circuit, where it
        # made one (model/measure.py), guides run A's bias
        guide = os.path.join(c.dir, "model", "ring", "first_op", "nodeset.inc")
        guide = guide if os.path.exists(guide) else None
        fa = ex.submit(run_a, c, band, v_a, vv, ff, guide)
        fb = ex.submit(run_b, c, band, v_ch, slope, pump, guide)
        a = fa.result()
        m = model_step(c, ms, band, v_a, a)
        b = fb.result()
    replay = model_replay(c, ms, band, b)

    # ---- run A: the specification's criterion ----
    print("# run A (settling, %.1f us from VCTRL %.4f V, %.1f %% above the channel): transistor "
          "PFD, pump, filter, bias, level shifters; the oscillator and the divider as phases, "
          "on the model's table of band %d at %s" % (T_STOP_A * 1e6, v_a, 100 * F_STEP, band,
                                                    c.name))
    for k in ("spacing_ok", "count_ok", "vctrl_ok", "locked"):
        spice.emit("settle_" + k, a[k], "%d")
    spice.emit("settle_worst_spacing_err_periods", a["worst_spacing_err_periods"], "%.3f")
    spice.emit("settle_count_errors", a["count_errors"], "%d")
    spice.emit("settle_counts_checked", a["counts_checked"], "%d")
    spice.emit("settle_distinct_moduli", a.get("distinct_moduli", 0), "%d")
    spice.emit("settle_dvctrl_mean_mv", 1e3 * a["dvctrl_mean_v"], "%.3f")
    spice.emit("settle_initial_phase_err_ns", 1e9 * a["initial_phase_err_s"], "%.3f")
    spice.emit("settle_ns", 1e9 * a["settle_s"], "%.1f")
    print("# settle_ns: run A, first reference edge from which every DIV edge stays within t_off "
          "+- 3 oscillator periods")
    if a.get("settle_vctrl_s") is not None:
        spice.emit("settle_vctrl_ns", 1e9 * a["settle_vctrl_s"], "%.1f")
    spice.emit("settle_points", a["npoints"], "%d")
    spice.emit("settle_ms_per_point", 1e3 * a["wall_s"] / a["npoints"], "%.3f")
    spice.emit("settle_run_minutes", a["wall_s"] / 60.0, "%.2f")
    if a.get("count_detail"):
        print("# run A count mismatches (t_div ns, counted, asked): %s" % ", ".join(
            "(%.2f, %d, %d)" % (x * 1e9, g, w) for x, g, w in a["count_detail"]))

    # ---- the model against run A on the same step ----
    tr = dict(t=a["t"], vctrl=a["vctrl"], ref=a["ref"][a["ref"] >= a["first_ref_s"] - 1e-12])
    mo = dict(t=m["t"], vctrl=m["vctrl"], ref=m["ref_edges"])
    cmpr = stepcmp.compare(tr, mo, v_a)
    print("# step_err_pct: %s" % stepcmp.__doc__.split("\n\n")[1].replace("\n", " ").strip())
    print("# step: %.2f mV over %d reference periods; the largest difference %.2f mV in period %d"
          % (1e3 * cmpr["step_v"], cmpr["periods"], 1e3 * cmpr["diffs_v"][cmpr["worst_period"]],
             cmpr["worst_period"]))
    spice.emit("step_err_pct", cmpr["err_pct"], "%.2f")
    np.savez_compressed(os.path.join(c.dir, "step_compare.npz"), **{
        k: cmpr[k] for k in ("diffs_v", "means_tr", "means_model")})

    # ---- run B: transistors, started in lock ----
    print("# run B (whole IP on transistors): start-up %.0f ns from rest (trap, %.1f ps steps, "
          "%.2f minutes), a measuring run of %.1f ns from its state (the pump and its bias line "
          "from the pump's operating point), %s, then %d reference cycles "
          "from the last measuring state, the enable at %.1f ns, started %.2f ns off; moduli "
          "commanded: %s"
          % (T_STARTUP * 1e9, 1e12 / F_OUT / 25, b["startup_wall_s"] / 60, T_M1 * 1e9,
             ("a second of %.1f ns at the corrected control voltage" % (T_MEAS * 1e9))
             if "f_measure2" in b else "no second", B_CYCLES, T_EN_B * 1e9, B_PHASE_ERR * 1e9,
             " ".join(str(x) for x in b["moduli"])))
    print("# run B: bias lines at the first measuring run's start and end (V): %s" % ", ".join(
        "%s %.4f %.4f" % (n[3:], v0, v1) for n, v0, v1 in b["bias_m1"]))
    f_model = float(np.interp(b["vctrl_measure"], vv, ff))
    print("# run B: the ring in the IP at VCTRL %.4f V, band %d: %.5f GHz; the model's table "
          "(oscillator bench circuit) %.5f GHz there: the IP %+.2f %%" % (
              b["vctrl_measure"], band, b["f_measure"] / 1e9, f_model / 1e9,
              100 * (b["f_measure"] / f_model - 1)))
    if "f_measure2" in b:
        print("# run B: a second measuring run at VCTRL %.4f V: %.5f GHz; the IP's slope %.3f "
              "GHz/V against the table's %.3f" % (b["vctrl_measure2"], b["f_measure2"] / 1e9,
                                                 b["slope_ip"] / 1e9, slope / 1e9))
    d1 = b["div"][b["div"] > b["t_div_predicted"] - 0.5 * T_REF]
    print("# run B: the first compared DIV edge at %.3f ns, %.3f ns predicted from the measuring "
          "run's divider phase; REF's delay from its source to the PFD %.3f ns (measuring run)"
          % (1e9 * d1[0] if len(d1) else float("nan"), 1e9 * b["t_div_predicted"],
             1e9 * b["ref_delay_s"]))
    spice.emit("tr_vctrl_preset_v", b["vctrl_b"], "%.4f")
    spice.emit("tr_f_enable_ghz", b["f_at_enable"] / 1e9, "%.5f")
    f_err = 100 * (b["f_at_enable"] / F_OUT - 1)
    spice.emit("tr_f_enable_err_pct", f_err, "%.3f")
    spice.emit("tr_phase_err_min_periods", b["phase_err_min_periods"], "%.3f")
    spice.emit("tr_phase_err_max_periods", b["phase_err_max_periods"], "%.3f")
    spice.emit("tr_compared", b["compared"], "%d")
    spice.emit("tr_count_errors", b["count_errors"], "%d")
    spice.emit("tr_counts_checked", b["counts_checked"], "%d")
    spice.emit("tr_distinct_moduli", len(b["moduli"]), "%d")
    print("# run B corrections (REF edge ns, phase error ps, filter charge fC): %s" % ", ".join(
        "(%.1f, %+.0f, %+.1f)" % (x * 1e9, e * 1e12, q * 1e15) for x, e, q in b["corrections"]))
    icp = pump["icp"]
    spice.emit("tr_pump_icp_ua", 1e6 * icp, "%.2f")
    spice.emit("tr_pump_gain_ua", 1e6 * b["pump_gain_a"], "%.2f")
    spice.emit("tr_pump_gain_ratio", b["pump_gain_a"] / icp, "%.3f")
    spice.emit("tr_balance_ps", 1e12 * pump["balance"], "%.1f")
    spice.emit("tr_balance_fit_ps", 1e12 * b["balance_fit_s"], "%.1f")
    spice.emit("tr_sign_tol_ps", 1e12 * SIGN_TOL, "%.1f")
    print("# run B's pump: the slope of each period's filter charge (C1 %.2f pF, C2 %.4f pF, C3 "
          "%.4f pF from the model stage's AC probe) against its phase error, over the pump's "
          "Icp in the loop at code %d (%.2f uA: the model stage's slope %.2f uA at code %d, "
          "scaled by the cp file's DC currents); signs against the model stage's balance, a lag "
          "of %.1f ps; gain window %.2f..%.2f"
          % (pump["c"][0] * 1e12, pump["c"][1] * 1e12, pump["c"][2] * 1e12, CODE, icp * 1e6,
             pump["slope_meas"] * 1e6, pump["code_meas"], pump["balance"] * 1e12,
             GAIN_WINDOW[0], GAIN_WINDOW[1]))
    spice.emit("tr_corrections_right", b["signs_ok"], "%d")
    spice.emit("tr_corrections_checked", b["signs"], "%d")
    spice.emit("tr_f_osc_ghz", b["f_osc"] / 1e9, "%.5f")
    spice.emit("tr_points", b["npoints"], "%d")
    spice.emit("tr_ms_per_point", 1e3 * b["run_wall_s"] / b["npoints"], "%.3f")
    spice.emit("tr_run_minutes", b["wall_s"] / 60.0, "%.2f")
    if b["count_detail"]:
        print("# run B count mismatches (t_div ns, counted, asked): %s" % ", ".join(
            "(%.2f, %d, %d)" % (x * 1e9, g, w) for x, g, w in b["count_detail"]))
    phase_ok = (b["compared"] >= B_CYCLES and abs(b["phase_err_min_periods"]) <= 3
                and abs(b["phase_err_max_periods"]) <= 3)
    tr_ok = int(b["count_errors"] == 0 and b["counts_checked"] >= B_CYCLES - 1
                and len(b["moduli"]) >= 2
                and GAIN_WINDOW[0] <= b["pump_gain_a"] / icp <= GAIN_WINDOW[1]
                and b["signs"] >= B_CYCLES - 2 and b["signs_ok"] == b["signs"] and phase_ok
                and abs(f_err) <= 0.3)
    spice.emit("tr_ok", tr_ok, "%d")

    # ---- the model on run B's cycles ----
    worst = int(np.argmax(np.abs(replay["diffs"])))
    print("# replay: the model (its fitted ring and divider, band %d, code %d) from run B's state "
          "%.2f ns before the first compared REF edge (C1 %.4f V, pump node %.4f V, VCTRL %.4f V), "
          "the MASH's moduli as run B had them (%s); per-period phase error, transistors and "
          "model (ps): %s" % (
              band, CODE, REPLAY_LEAD * 1e9, replay["state"]["v_c1"], replay["state"]["v_in"],
              replay["state"]["v_ctrl"], " ".join(str(n) for n in replay["moduli"]),
              ", ".join("%+.0f/%+.0f" % (e * 1e12, m * 1e12) for _, e, m in replay["pairs"])))
    spice.emit("replay_err_ps", 1e12 * abs(replay["diffs"][worst]), "%.1f")
    spice.emit("replay_err_periods", abs(replay["diffs"][worst]) * F_OUT, "%.3f")
    spice.emit("replay_worst_period", worst, "%d")
    print("# power_transistors_mw: run B's last four reference periods (transistors, both supplies)")
    spice.emit("power_transistors_mw", 1e3 * b["power_w"], "%.3f")
    if c.name == "tt":
        logic = logic_power.measure(os.path.join(c.dir, "logic_power"), N_INT, FRAC)
        print("# power_logic_mw: %s" % logic["source"])
        spice.emit("power_logic_mw", logic["power_mw"], "%.3f")
        spice.emit("power_mw", 1e3 * b["power_w"] + logic["power_mw"], "%.3f")
    else:
        print("# power_logic_mw and power_mw: at tt only, the power row's corner (the logic's power "
              "is reported at its typical Liberty)")
    spice.emit("locked", int(a["locked"] and tr_ok), "%d")


if __name__ == "__main__":
    try:
        main()
        spice.cost()
    except (spice.SimError, modelsim.ModelError, ValueError) as e:
        print(e, file=sys.stderr)
        sys.exit(1)
