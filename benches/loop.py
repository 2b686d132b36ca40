#!/usr/bin/env python3
"""`loop` bench: the Varsyn loop at one corner, the MASH acting in it (two-run form).

Run by signoff at each corner (signoff/varsyn.toml, bench `loop`).

Why two runs. The whole IP on transistors holds 827 PSP MOS and 132 VBIC npn13G2; in ngspice one
Newton load of it takes about 14 ms, and an oscillator period needs 50 time steps at about three
loads each (tt, measured in this bench's first version: 63 ms per time point over the first 16 ns;
see "Design failures"). 1.5 us at 3.5 GHz is 262,000 points, about three hours a corner. The
specification ("The check") sets the form that serves where a corner would take over 30 minutes:

  A. settling run: the PFD, the offset-current pump, the filter, the bias and the REF and DIV
     level shifters on transistors, with a behavioural oscillator and divider fitted to their
     benches at this corner, and the MASH (RTL in d_cosim) acting; 1.5 us from preset codes and
     voltages with about 1 ns of phase error; the specification's lock criterion over its last
     64 reference periods.
  B. transistor run: the whole IP on transistors, with the MASH, started in lock (preset band,
     control voltage and reference phase), for ten reference cycles after the enable: every
     divider count equals the modulus the MASH asked for, and every pump correction has the
     right sign (the filter's charge moves the way that shrinks the phase error). The IP's power
     at the channel comes from this run.

`locked` is 1 when A meets the criterion and B shows the right counts and signs. Each figure's
name says its run (settle_*, tr_*).

Presets (band, control voltage; the model is not built yet) come from the oscillator bench's own
deck at this corner, run here: the band whose window holds the channel nearest its middle, and
the control voltage for the channel from five points of that band, which also fit run A's
oscillator (its frequency against control voltage, piecewise linear).

The pump code is the nominal one (code 6, 80 uA); t_off = (Ioff/Icp) T_ref = T_ref/5 by the
pump's cell ratio (blocks/cp.sp).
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
import mash  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

ROOT = spice.ROOT
F_REF = 125e6
T_REF = 1.0 / F_REF
N_INT = 27
FRAC = 1015808                    # 31/32 of 2^20: channel 27 + 31/32
F_OUT = (N_INT + (FRAC + 0.5) / 2.0**20) * F_REF   # 3.49609 GHz (the dither adds half an LSB)
CODE = 6                          # pump code: Icp = 50 + 5 * code uA = 80 uA nominal
T_OFF = T_REF / 5.0               # Ioff/Icp = 3/15 by the pump's cell count
PHASE_ERR = 1.0e-9                # initial phase error beyond t_off (run A)
T_STOP_A = float(os.environ.get("VARSYN_LOOP_TSTOP", "1.5e-6"))
B_CYCLES = int(os.environ.get("VARSYN_LOOP_BCYCLES", "10"))
B_PHASE_ERR = 0.25e-9             # run B starts in lock, a quarter ns off, to see the correction
T_EN_B = 40e-9                    # run B: supplies ramp in 1 ns; bias (30 ns), ring and divider settle; enable
STEPS_PER_PERIOD = 50
LOGIC_ALLOC_MW = 3.0              # "Varsyn architecture", power budget: logic 3 mW
FIT_V = (1.0, 1.325, 1.65, 1.975, 2.3)
DIV_WIDTH = 7                     # run A's divider: DIV high 7 oscillator periods (top/divider.sp: 6..9)
DIV_DELAY = 100e-12               # run A's divider: oscillator edge to DIV at its model's output
C1_F, C2_F, C3_F = 80e-12, 0.80e-12, 0.44e-12   # the filter's totals at its nodes (blocks/lf.sp)


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def load_dat(path):
    """`wrdata` with wr_singlescale and wr_vecnames: a header line, then time and the vectors."""
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    return a[:, 0], a[:, 1:]


def vcd_rising(path):
    """Rising edges (s) of the one event node in a VCD that ngspice's eprvcd wrote."""
    scale = 1e-12
    times, t_now, last = [], 0.0, None
    for line in open(path):
        line = line.strip()
        if line.startswith("$timescale"):
            unit = "".join(line.split()[1:-1])          # "1 fs" or "1fs"
            num = "".join(ch for ch in unit if ch.isdigit()) or "1"
            pre = unit.lstrip("0123456789")
            scale = int(num) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                                "fs": 1e-15}.get(pre, 1e-12)
        elif line.startswith("#"):
            t_now = float(line[1:]) * scale
        elif line[:1] in "01xz" and len(line) > 1 and not line.startswith("$"):
            v = line[0]
            if v == "1" and last == "0":
                times.append(t_now)
            last = v
    if not times:
        raise spice.SimError("no oscillator edge in %s" % path)
    return np.array(times)


def edges(t, v, level):
    return spice.crossings(t, v, level, rising=True)


# ---------------------------------------------------------------------------------------------
# presets
# ---------------------------------------------------------------------------------------------
def presets(c):
    """Band, control voltage and the band's tuning points at this corner (oscillator bench deck)."""
    folder = os.path.join(c.dir, "presets")
    ns, hold = vco.first_op(c, os.path.join(folder, "op"))

    def measure(points, tag):
        sims = []
        for band, v in points:
            tp = vco.period_ns(band, c.name, min(v, vco.VWIN[1])) * 1e-9
            step = 0.9 * tp / vco.STEPS_PER_PERIOD
            tstart = max(vco.SETTLE_NS * 1e-9, vco.SETTLE_PERIODS * tp)
            sims.append((band, v, step, tstart + (vco.COUNTED + 2.5) * tp / 0.85, tstart))
        sub = os.path.join(folder, tag)
        spice.run(vco.deck(c, sims, tag, ns, ic=hold), tag, sub)
        out = []
        for i in range(len(sims)):
            f, _, _ = vco.measure(os.path.join(sub, "%s_%d.txt" % (tag, i)), c.vdd)
            if f is None:
                raise spice.SimError("presets: band %d at %.3f V does not oscillate" % points[i])
            out.append(f)
        return out

    est = [1e9 / vco.period_ns(b, c.name, 1.65) for b in range(32)]
    cand = sorted(range(32), key=lambda b: abs(est[b] - F_OUT))[:3]
    f = measure([(b, v) for b in cand for v in FIT_V], "bands")
    best = None
    for k, b in enumerate(cand):
        fb = f[len(FIT_V) * k:len(FIT_V) * (k + 1)]
        lo, hi = min(fb), max(fb)
        if lo <= F_OUT <= hi:
            dist = abs(F_OUT - fb[len(FIT_V) // 2]) / (hi - lo)
            if best is None or dist < best[0]:
                best = (dist, b, fb)
    if best is None:
        raise spice.SimError("presets: no candidate band %s holds %.4f GHz (%s)"
                             % (cand, F_OUT / 1e9, ", ".join("%.3f" % (x / 1e9) for x in f)))
    _, band, fb = best
    v0 = float(np.interp(F_OUT, fb, FIT_V)) if fb[-1] > fb[0] else \
        float(np.interp(F_OUT, fb[::-1], FIT_V[::-1]))
    f_v0 = measure([(band, v0)], "refine")[0]
    pts = sorted(list(zip(FIT_V, fb)) + [(v0, f_v0)])
    vv = np.array([p[0] for p in pts])
    ff = np.array([p[1] for p in pts])
    v1 = float(np.interp(F_OUT, ff, vv))
    slope = float(np.polyfit(vv, ff, 1)[0])
    return band, v1, vv, ff, slope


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
    """REF: 1.2 V, 50 ohm source, 100 ps edges, through a kit buffer; first rising edge t_ref1
    (earlier edges of the same train are kept when they fall after 1 ns)."""
    t0 = t_ref1 - np.floor((t_ref1 - 1.5e-9) / T_REF) * T_REF
    return ["* REF: 50 ohm source, 100 ps edges, through a kit buffer",
            "Vref refs 0 pulse(0 {vddl} %.6e 100p 100p %.6e %.6e)"
            % (t0 - 50e-12, T_REF / 2 - 100e-12, T_REF),
            "Rref refs refg 50",
            "Xrefbuf ref refg vddb 0 sg13g2_buf_2"]


def controls(c, band, en_rise, ramp):
    """Static 1.2 V controls through 1 kohm; the enable rises with a 100 ps edge at en_rise."""
    vddl = c.vddl
    ctl = {"on": vddl, "hold": 0.0}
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
    nodes = ["vctrl", "cpout"] if prefix == "x1" else ["vctrl", "cpout"]
    lf = "%s.xlf" % prefix if prefix else "xlf"
    pre = prefix + "." if prefix else ""
    ic = ["v(%s%s)=%.5f" % (pre, n, v) for n in nodes]
    ic += ["v(%s.%s)=%.5f" % (lf, n, v) for n in ("c1t", "xc1.1", "xc2.1", "xc3.1")]
    return ".ic " + " ".join(ic)


# ---------------------------------------------------------------------------------------------
# run A: settling, behavioural oscillator and divider
# ---------------------------------------------------------------------------------------------
def build_divider_model(folder):
    """Verilate the behavioural divider (benches/behavioural/div_beh.v) into FOLDER/div_beh.so."""
    src = os.path.join(folder, "div_beh.v")
    shutil.copy(os.path.join(HERE, "behavioural", "div_beh.v"), src)
    r = subprocess.run(["ngspice", "vlnggen", "--", "-GINIT=0", "-GNFIRST=%d" % N_INT,
                        "-GWIDTH=%d" % DIV_WIDTH, "div_beh.v"],
                       cwd=folder, capture_output=True, text=True)
    so = os.path.join(folder, "div_beh.so")
    if r.returncode != 0 or not os.path.exists(so):
        raise spice.SimError("vlnggen failed:\n%s%s" % (r.stdout[-2000:], r.stderr[-2000:]))
    return so


def deck_a(c, band, vctrl0, vv, ff, t_ref1, divso, mash_lines):
    ctl = np.concatenate(([0.0], vv, [c.vdd]))
    s_lo = (ff[1] - ff[0]) / (vv[1] - vv[0])
    s_hi = (ff[-1] - ff[-2]) / (vv[-1] - vv[-2])
    fr = np.concatenate(([ff[0] - s_lo * vv[0]], ff, [ff[-1] + s_hi * (c.vdd - vv[-1])]))
    fr = np.maximum(fr, 0.2 * ff.min())
    lines = ["* Varsyn loop, run A (settling) at %s: transistor PFD, pump, filter, bias, level "
             "shifters; behavioural oscillator and divider" % c.name,
             c.includes(stdcells=True)]
    lines += supplies(False) + ref_source(t_ref1) + controls(c, band, 0.5e-9, False)
    lines += [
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
        "* ---- behavioural oscillator: this corner's tuning points of band %d ----" % band,
        "Avco vctrl vcod vco_osc",
        ".model vco_osc d_osc cntl_array=[%s] freq_array=[%s]"
        % (" ".join("%.5f" % x for x in ctl), " ".join("%.6e" % x for x in fr)),
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p",
        "* ---- behavioural divider: the chain's count and DIV width (top/divider.sp) ----",
        "Adiv_in [e1 e0 p4 p3 p2 p1 p0] [de1 de0 dp4 dp3 dp2 dp1 dp0] div_adc",
        ".model div_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p",
        "Adiv [de1 de0 dp4 dp3 dp2 dp1 dp0 vcod] [divl_d div_d] div_cosim",
        '.model div_cosim d_cosim simulation="%s" delay=%g irreversible=2' % (divso, DIV_DELAY),
        "Adiv_out [div_d divl_d] [divs divls] div_dac",
        ".model div_dac dac_bridge out_low=0 out_high={vddl} t_rise=30p t_fall=30p",
        "* into the IP's paths through kit cells: DIV to the PFD by the level shifter, as in the chain",
        "Rdivs divs divsg 200", "Xdivbuf divlo divsg vddb 0 sg13g2_buf_1",
        "xls_div divlo div divb vddl vdd 0 ls",
        "Rdivl divls divlg 200", "Xdivlbuf divl divlg vddb 0 sg13g2_buf_1",
        "* program pins' load: the chain's p/e inputs and wire, estimate",
        "Cp0 p0 0 3f", "Cp1 p1 0 3f", "Cp2 p2 0 3f", "Cp3 p3 0 3f", "Cp4 p4 0 3f",
        "Ce0 e0 0 3f", "Ce1 e1 0 3f",
        mash_lines,
        filter_ic("", vctrl0),
        "* XSPICE's A devices here are digital and bridges: keep the analog truncation tolerance",
        ".option method=trap reltol=1e-3 xtrtol=7",
        ".control",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        "save v(ref_h) v(div) v(vctrl) v(xlf.c1t)",
        "tran 50p %.6e 0 100p" % T_STOP_A,
        "wrdata loop_a.dat v(ref_h) v(div) v(vctrl) v(xlf.c1t)",
        "eprvcd vcod > osc.vcd",
        "let npoints = length(time)", "print npoints",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_a(c, band, vctrl0, vv, ff):
    folder = os.path.join(c.dir, "settle")
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    divso = build_divider_model(folder)
    ml = mash.spice_lines(folder, N_INT, FRAC, divl="divl", vddl="vddb", vss="0",
                          vddl_value=c.vddl)
    # the model's first DIV edge: oscillator rising edge N_int (init phase 0) plus its delay; the
    # level shifter's delay is measured from the run and doesn't move the loop
    t_div1 = (N_INT - 0.5) / np.interp(vctrl0, vv, ff) + DIV_DELAY
    t_ref1 = t_div1 + T_REF - (T_OFF + PHASE_ERR)      # the second DIV edge is the first compared
    log, wall = spice.run(deck_a(c, band, vctrl0, vv, ff, t_ref1, divso, ml), "settle", folder)
    t, y = load_dat(os.path.join(folder, "loop_a.dat"))
    ref = edges(t, y[:, 0], c.vdd / 2)
    div = edges(t, y[:, 1], c.vdd / 2)
    osc = vcd_rising(os.path.join(folder, "osc.vcd"))
    ct, cn, _, _ = mash.read_log(os.path.join(folder, "mash_modulus.log"))
    r = lockcheck.check(ref, div, osc, t, y[:, 2], T_OFF, None, ct, cn)
    idx = np.argmin(np.abs(ref - div[1])) if len(div) > 1 else 0
    r["initial_phase_err_s"] = (div[1] - ref[idx] - T_OFF) if len(div) > 1 else float("nan")
    r["wall_s"] = wall
    r["npoints"] = spice.figures(log).get("npoints", float("nan"))
    np.savez_compressed(os.path.join(folder, "settle_summary.npz"), ref=ref, div=div,
                        t=t[::4], vctrl=y[::4, 2], ct=ct, cn=cn, t_off=T_OFF,
                        w0=r["window_start_s"], w1=r["window_end_s"])
    return r


# ---------------------------------------------------------------------------------------------
# run B: the whole IP on transistors, started in lock
# ---------------------------------------------------------------------------------------------
def deck_b(c, band, vctrl0, t_ref1, t_stop, mash_lines, en_rise):
    tstep = 1.0 / F_OUT / STEPS_PER_PERIOD
    lines = ["* Varsyn loop, run B (transistors) at %s: channel %d + %d/2^20, band %d, code %d"
             % (c.name, N_INT, FRAC, band, CODE),
             c.includes(stdcells=True),
             ".include %s" % os.path.join(ROOT, "top", "divider.sp"),
             ".include %s" % os.path.join(ROOT, "top", "varsyn.sp")]
    lines += supplies(True) + ref_source(t_ref1) + controls(c, band, en_rise, True)
    lines += ["* the IP",
              "X1 ref on en hold b0 b1 b2 b3 b4 c0 c1 c2 c3 p0 p1 p2 p3 p4 e0 e1 divl div2 clkout"
              " vdd vddl 0 varsyn",
              "Cclk clkout 0 100f  $ the clock's load (specification of obuf)",
              "Cdiv2 div2 0 5f  $ band counter's input, wire estimate",
              mash_lines,
              "* preset control voltage on the filter's capacitors; the ring's kick",
              filter_ic("x1", vctrl0),
              ".ic v(x1.xvco.c1p)=0.3 v(x1.xvco.c1n)=0",
              ".option method=trap reltol=1e-3",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "save v(x1.ref_h) v(x1.div) v(x1.ckp) v(x1.ckn) v(x1.vctrl) v(x1.xlf.c1t)"
              " i(vdd) i(vddl) v(x1.cpout)",
              "tran %.4e %.6e 0 %.4e uic" % (tstep, t_stop, tstep),
              "wrdata loop_b.dat v(x1.ref_h) v(x1.div) v(x1.ckp) v(x1.ckn) v(x1.vctrl)"
              " v(x1.xlf.c1t) i(vdd) i(vddl) v(x1.cpout)",
              "let npoints = length(time)", "print npoints",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_b(c, band, vctrl0):
    # alignment: the enable stays low; find the divider's edges after T_EN_B
    adir = os.path.join(c.dir, "align")
    os.makedirs(adir, exist_ok=True)
    spice.write_spiceinit(adir)
    ml = mash.spice_lines(adir, N_INT, FRAC, divl="divl", vddl="vddb", vss="0",
                          vddl_value=c.vddl)
    t_al = T_EN_B + 2.1 * T_REF
    _, wall_al = spice.run(deck_b(c, band, vctrl0, 4e-9, t_al, ml, None), "align", adir)
    t, y = load_dat(os.path.join(adir, "loop_b.dat"))
    # power-up pulls C1 a little (the pass gates' junctions while vdd ramps): preset it so that
    # C1 holds the preset at the enable
    dv_c1 = float(np.interp(T_EN_B, t, y[:, 5])) - vctrl0
    div = edges(t, y[:, 1], c.vdd / 2)
    # the PFD leaves reset on the first REF falling edge after the enable (blocks/pfd.sp), so the
    # first compared REF rising edge must come at least half a period after the enable
    div = div[div > T_EN_B + T_REF / 2 + 0.3e-9 + T_OFF + B_PHASE_ERR]
    if not len(div):
        raise spice.SimError("run B alignment: no divider edge after the enable (ring or "
                             "divider not running by %.1f ns)" % (t_al * 1e9))
    t_ref1 = div[0] - (T_OFF + B_PHASE_ERR)

    folder = os.path.join(c.dir, "transistors")
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    ml = mash.spice_lines(folder, N_INT, FRAC, divl="divl", vddl="vddb", vss="0",
                          vddl_value=c.vddl)
    t_stop = t_ref1 + (B_CYCLES + 0.6) * T_REF
    log, wall = spice.run(deck_b(c, band, vctrl0 - dv_c1, t_ref1, t_stop, ml, T_EN_B),
                          "transistors", folder)
    t, y = load_dat(os.path.join(folder, "loop_b.dat"))
    ref = edges(t, y[:, 0], c.vdd / 2)
    ref = ref[ref >= t_ref1 - 0.2e-9]
    div = edges(t, y[:, 1], c.vdd / 2)
    div = div[div > T_EN_B]
    osc = edges(t, y[:, 2] - y[:, 3], 0.0)
    ct, cn, _, _ = mash.read_log(os.path.join(folder, "mash_modulus.log"))
    out = {"wall_s": wall + wall_al, "npoints": spice.figures(log).get("npoints", float("nan")),
           "dv_c1": dv_c1, "c1_at_en": float(np.interp(T_EN_B, t, y[:, 5]))}

    # counts: oscillator edges between divider edges against the MASH's log (latency 1: the
    # modulus clocked at the DIVL edge after DIV edge k is counted from DIV edge k+1)
    t_osc = float(np.median(np.diff(osc[osc > T_EN_B])))
    errors, checked, detail = 0, 0, []
    for k in range(len(div) - 1):
        if div[k] < t_ref1 - 0.5 * T_REF:
            continue
        a, b = div[k] - 0.5 * t_osc, div[k + 1] - 0.5 * t_osc
        got = int(np.sum((osc > a) & (osc <= b)))
        prev = ct[ct < div[k] - 0.2e-9]
        want = int(cn[len(prev) - 1]) if len(prev) else -1
        checked += 1
        if got != want:
            errors += 1
            detail.append((div[k], got, want))
    # corrections: each compared pair's phase error against the charge the pump put into the
    # filter in that reference period. The charge is read off the filter's three capacitors
    # (the plan's totals at each node), sampled just before consecutive REF edges, when the
    # period's pulses are over; the offset sink's constant drain is part of it, so lag beyond
    # t_off must give positive charge and less lag negative. Errors under 10 ps (under 1 fC) are
    # not judged.
    q = C1_F * y[:, 5] + C2_F * y[:, 8] + C3_F * y[:, 4]
    signs_ok, signs, corr = 0, 0, []
    for tr in ref[:-1]:
        j = np.argmin(np.abs(div - tr))
        if abs(div[j] - tr) > T_REF / 2:
            continue
        err = div[j] - tr - T_OFF
        dq = np.interp(tr + T_REF - 0.3e-9, t, q) - np.interp(tr - 0.3e-9, t, q)
        corr.append((tr, err, dq))
        if abs(err) < 10e-12:
            continue
        signs += 1
        signs_ok += int(np.sign(dq) == np.sign(err))
    # power over the last whole reference periods of the run
    p0, p1 = ref[-1] - 4 * T_REF, ref[-1]
    w = (t >= p0) & (t <= p1)
    p = -(np.trapezoid(y[w, 6], t[w]) * c.vdd + np.trapezoid(y[w, 7], t[w]) * c.vddl) / (p1 - p0)
    out.update(count_errors=errors, counts_checked=checked, count_detail=detail[:5],
               signs_ok=signs_ok, signs=signs, power_w=p, t_osc=t_osc, corrections=corr,
               moduli=sorted(set(cn[(ct > T_EN_B)].tolist())),
               f_osc=1.0 / t_osc)
    np.savez_compressed(os.path.join(folder, "transistor_summary.npz"), ref=ref, div=div,
                        t=t[::10], vctrl=y[::10, 4], vc1=y[::10, 5], ct=ct, cn=cn)
    return out


def main():
    c = spice.Corner()
    t_start = time.time()
    band, vctrl0, vv, ff, slope = presets(c)
    print("# presets at %s: band %d, vctrl %.4f V for %.5f GHz; band's Kvco/f %.2f %%/V "
          "(tuning points %s)" % (c.name, band, vctrl0, F_OUT / 1e9, 100 * slope / F_OUT,
                                   ", ".join("%.3f V %.4f GHz" % (a, b / 1e9)
                                             for a, b in zip(vv, ff))))
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        fa = ex.submit(run_a, c, band, vctrl0, vv, ff)
        fb = ex.submit(run_b, c, band, vctrl0)
        a = fa.result()
        b = fb.result()

    # ---- run A: the specification's criterion ----
    print("# run A (settling; transistor PFD, pump, filter, bias, level shifters; behavioural "
          "oscillator and divider fitted at %s): %.1f us" % (c.name, T_STOP_A * 1e6))
    for k in ("spacing_ok", "count_ok", "vctrl_ok", "locked"):
        spice.emit("settle_" + k, a[k], "%d")
    spice.emit("settle_worst_spacing_err_periods", a["worst_spacing_err_periods"], "%.3f")
    spice.emit("settle_count_errors", a["count_errors"], "%d")
    spice.emit("settle_counts_checked", a["counts_checked"], "%d")
    spice.emit("settle_distinct_moduli", a.get("distinct_moduli", 0), "%d")
    spice.emit("settle_dvctrl_mean_mv", 1e3 * a["dvctrl_mean_v"], "%.3f")
    spice.emit("settle_initial_phase_err_ns", 1e9 * a["initial_phase_err_s"], "%.3f")
    spice.emit("settle_ns", 1e9 * a["settle_s"], "%.1f")
    if a.get("settle_vctrl_s") is not None:
        spice.emit("settle_vctrl_ns", 1e9 * a["settle_vctrl_s"], "%.1f")
    spice.emit("settle_ms_per_point", 1e3 * a["wall_s"] / a["npoints"], "%.3f")
    spice.emit("settle_run_minutes", a["wall_s"] / 60.0, "%.2f")
    if a.get("count_detail"):
        print("# run A count mismatches (t_div ns, counted, asked): %s" % ", ".join(
            "(%.2f, %d, %d)" % (x * 1e9, g, w) for x, g, w in a["count_detail"]))

    # ---- run B: transistors, started in lock ----
    print("# run B (whole IP on transistors, started in lock %.2f ns off, %d reference cycles); "
          "moduli commanded: %s" % (B_PHASE_ERR * 1e9, B_CYCLES,
                                    " ".join(str(m) for m in b["moduli"])))
    spice.emit("tr_count_errors", b["count_errors"], "%d")
    spice.emit("tr_counts_checked", b["counts_checked"], "%d")
    spice.emit("tr_distinct_moduli", len(b["moduli"]), "%d")
    print("# run B corrections (REF edge ns, phase error ps, filter charge fC): %s" % ", ".join(
        "(%.1f, %+.0f, %+.1f)" % (x * 1e9, e * 1e12, q * 1e15) for x, e, q in b["corrections"]))
    spice.emit("tr_corrections_right", b["signs_ok"], "%d")
    spice.emit("tr_corrections_checked", b["signs"], "%d")
    spice.emit("tr_f_osc_ghz", b["f_osc"] / 1e9, "%.5f")
    print("# run B: C1 preset %.4f V for %.4f V at the enable (power-up pull %.1f mV); "
          "C1 at the enable %.4f V" % (vctrl0 - b["dv_c1"], vctrl0, 1e3 * b["dv_c1"], b["c1_at_en"]))
    spice.emit("tr_ms_per_point", 1e3 * b["wall_s"] / b["npoints"], "%.3f")
    spice.emit("tr_run_minutes", b["wall_s"] / 60.0, "%.2f")
    if b["count_detail"]:
        print("# run B count mismatches (t_div ns, counted, asked): %s" % ", ".join(
            "(%.2f, %d, %d)" % (x * 1e9, g, w) for x, g, w in b["count_detail"]))
    tr_ok = int(b["count_errors"] == 0 and b["counts_checked"] >= B_CYCLES - 1
                and len(b["moduli"]) >= 2 and b["signs"] >= B_CYCLES - 1
                and b["signs_ok"] == b["signs"])
    spice.emit("tr_ok", tr_ok, "%d")
    spice.emit("power_analog_mw", 1e3 * b["power_w"], "%.3f")
    spice.emit("power_logic_alloc_mw", LOGIC_ALLOC_MW, "%.1f")
    spice.emit("power_mw", 1e3 * b["power_w"] + LOGIC_ALLOC_MW, "%.3f")
    spice.emit("locked", int(a["locked"] and tr_ok), "%d")


if __name__ == "__main__":
    try:
        main()
        spice.cost()
    except spice.SimError as e:
        print(e, file=sys.stderr)
        sys.exit(1)
