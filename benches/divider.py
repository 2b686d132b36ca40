"""Divider bench (DR5, DR7, DR8): the whole chain, top/divider.sp, on transistors.

The ring's clock comes from a differential pulse source through 50 Ohm with 30 ps edges, common
mode vdd - 1.0 V and 0.3 V single-ended swing (the least the ring promises), loaded with an estimate
of obuf's input. ib_div comes from ptat. divl clocks a bench-only sequencer (benches/divider/seq.sv
in d_cosim, Icarus) through an adc_bridge; its outputs drive P and E through kit sg13g2_buf_1 cells
at vddl, as the MASH would (the same delays as benches/lib/mash.py: P/E settle about 0.3 ns after
the DIVL rising edge that clocks them, the contract of top/divider.sp). divl also clocks div2,
whose reset the bench holds low for the first cycles.

Start: the supplies ramp from 0 in 2 ns and the transient starts from that rest state (uic), with
the clock held off until ptat has settled (T_CLK). A DC operating point of ptat with the chain does
not converge at ss and cold_low (Newton steps drive an npn's self-heating node to NaN), and initial
conditions from ptat's own operating point with the supplies up put 1 V across unbiased emitter
junctions at t = 0 (NaN again); a rest start has neither.

Runs (two ngspice at once, then the third):
  seq_a   5.5 GHz: 11 x6, 15 <-> 16 x10, 32 x5 (E steps 00 -> 01 -> 11)
  seq_b   5.5 GHz: 31 x2, 31 <-> 32 x9 (E steps 01 <-> 11 every cycle)
The first SKIP cycles after the clock starts are not counted (they take the tables' first entries),
so each transition (15->16, 16->15, 31->32, 32->31, 11->11, 32->32) is checked at least 4 times.
  ret44   4.4 GHz: 11 steady: cell 1's modulus-return slack (DR8)
Each period between successive rising div edges is counted in input periods and compared with the
modulus that P and E command for that cycle, read from the buffered P/E lines at the cycle's first
div edge. div2: q must stay 0 while rstb is low and toggle on each rising divl edge after.
Prints count_errors, cycles_checked, return_slack_ps, div_width_periods, power_mw, div2_errors.
"""
import concurrent.futures as cf
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import spice  # noqa: E402

F_MAX = 5.5e9      # the ring's absolute maximum (top band, VCTRL at the rail, ff); vco figure pending
F_RET = 4.4e9      # DR8: modulus return of cell 1 at 4.4 GHz
T_RAMP = 2e-9      # supply ramp
T_CLK = 24e-9      # clock starts: ptat's current within about 3 % of its final value at ss (ptat
                   # alone from a 2 ns ramp: ib_div 8 % low at 20 ns, 1 % at 30 ns; faster elsewhere)
SKIP = 2           # div edges left to the start before counting
SEQ = os.path.join(spice.ROOT, "benches", "divider", "seq.sv")
COSIM_DELAY = 175e-12   # as benches/lib/mash.py: the MASH's output flops into a kit buffer
DAC_EDGE = 60e-12
R_SOURCE = 200.0

CASES = {
    "seq_a": (F_MAX, [11] * 6 + [15, 16] * 4 + [15, 16] + [32] * 5),
    "seq_b": (F_MAX, [31] * 2 + [31, 32] * 4 + [31]),
    "ret44": (F_RET, [11] * 6),
}
PINS = ["p0", "p1", "p2", "p3", "p4", "e0", "e1"]


def modulus(p, e):
    n = 3 + e[0] + e[1]
    return 2 ** n + sum(p[i] << i for i in range(n))


def build_seq(folder, table):
    vvp = os.path.abspath(os.path.join(folder, "seq.vvp"))
    cmd = ["iverilog", "-g2012", "-s", "seq", "-o", vvp, "-Pseq.LEN=%d" % len(table)]
    cmd += ["-Pseq.M%d=%d" % (i, m) for i, m in enumerate(table)] + [SEQ]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise spice.SimError("iverilog failed:\n%s%s" % (r.stdout, r.stderr))
    return vvp


def deck(c, name, vvp):
    f, table = CASES[name]
    vdd, vddl = c.vdd, c.vddl
    per = 1.0 / f
    tstop = T_CLK + (sum(table) + table[-1] + 12) * per + 0.5e-9
    lines = ["* divider bench: %s at %s" % (name, c.name), c.includes(stdcells=True)]
    lines.append(".include %s" % os.path.join(spice.ROOT, "top", "divider.sp"))
    lines.append(".option method=trap")
    for n, v in (("Vdd vdd", vdd), ("Vddd vddd", vdd), ("Vddl vddl", vddl)):
        lines.append("%s 0 pwl(0 0 %g %g)" % (n, T_RAMP, v))
    lines.append("* Vddd feeds only the divider: the two CML cells, the converters and the DIV shifter")
    # bias from ptat; its other outputs into kit resistors near their receivers' pin voltage
    lines.append("Xptat vdd ib_vco ib_cp ib_div ib_buf vdd 0 ptat")
    for n in ("ib_vco", "ib_cp", "ib_buf"):
        lines.append("XR%s %s 0 0 rppd w=1u l=38u" % (n, n))
    # the ring's clock: differential, 50 Ohm, 30 ps edges, vdd-1.0 V common mode, 0.3 V swing;
    # held at ckp low, ckn high until T_CLK
    pw = per / 2 - 30e-12
    hi, lo, cm = vdd - 0.85, vdd - 1.15, vdd - 1.0
    lines.append("Vcm ccm 0 pwl(0 0 %g %g)" % (T_RAMP, cm))
    lines.append("Vcp cps ccm pulse(%g %g %g 30p 30p %g %g)" % (lo - cm, hi - cm, T_CLK, pw, per))
    lines.append("Vcn cns ccm pulse(%g %g %g 30p 30p %g %g)" % (hi - cm, lo - cm, T_CLK, pw, per))
    lines.append("Rcp cps ckp 50")
    lines.append("Rcn cns ckn 50")
    lines.append("Cobp ckp 0 15f")
    lines.append("Cobn ckn 0 15f")
    lines.append("* 15 fF each side: estimate of obuf's input pair and its wire")
    lines.append("Xdut ckp ckn p0 p1 p2 p3 p4 e0 e1 ib_div div divl vddd vddl 0 divider")
    lines.append("Cpfd div 0 10f")
    lines.append("* 10 fF: estimate of pfd.div's input and wire (pfd not yet in this bench)")
    # div2 with its reset from a kit buffer: low until the 4th div cycle after the clock starts
    t_rst = T_CLK + (SKIP + 2) * table[0] * per
    lines.append("Vrst rsts 0 pwl(0 0 %g 0 %g %g)" % (t_rst, t_rst + 60e-12, vddl))
    lines.append("Rrst rsts rstg %g" % R_SOURCE)
    lines.append("Xbrst rstb rstg vddl 0 sg13g2_buf_1")
    lines.append("Xd2 divl rstb d2q vddl 0 div2")
    lines.append("Cd2q d2q 0 3f")
    lines.append("* 3 fF: the band counter's input, estimate")
    lines.append("Cmck divl 0 4f")
    lines.append("* 4 fF: the MASH's clock input and wire, estimate (as benches/lib/mash.py)")
    # sequencer: d_cosim on rising divl
    lines.append("Aseq_adc [divl] [sclk] seq_adc")
    lines.append(".model seq_adc adc_bridge in_low=%g in_high=%g rise_delay=1p fall_delay=1p"
                 % (vddl / 2, vddl / 2))
    dig = ["s_%s" % p for p in PINS]
    lines.append("Aseq [sclk] [%s] seq_cosim" % " ".join(dig))
    lines.append('.model seq_cosim d_cosim simulation="ivlng" sim_args=["%s"] delay=%g'
                 % (vvp, COSIM_DELAY))
    ana = ["a_%s" % p for p in PINS]
    lines.append("Aseq_dac [%s] [%s] seq_dac" % (" ".join(dig), " ".join(ana)))
    lines.append(".model seq_dac dac_bridge out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g"
                 % (vddl, vddl / 2, DAC_EDGE, DAC_EDGE))
    for p, a in zip(PINS, ana):
        lines.append("R%s %s %s_g %g" % (p, a, p, R_SOURCE))
        lines.append("Xb%s %s %s_g vddl 0 sg13g2_buf_1" % (p, p, p))
    lines.append("* %g Ohm: the sequencer flops' source resistance into the kit buffers" % R_SOURCE)
    lines.append(".tran 2p %g 0 8p uic" % tstop)
    # 8 ps at most (23 steps a 5.5 GHz period; the sources put breakpoints at every clock edge):
    # enough to count periods and place edges within a few ps, twice as fast as 4 ps
    lines.append(".control")
    lines.append("save v(div) v(divl) v(d2q) v(rstb) %s v(ckp) v(ckn) v(xdut.mon2) v(xdut.fo1) "
                 "v(xdut.fon1) i(Vddd)" % " ".join("v(%s)" % p for p in PINS))
    lines.append("run")
    t0 = T_CLK + (SKIP + 1) * table[0] * per
    lines.append("meas tran i_vddd avg i(Vddd) from=%g to=%g" % (t0, tstop))
    lines.append("print i_vddd")
    lines.append("wrdata %s.txt v(div) v(divl) v(d2q) v(rstb) %s v(ckp) v(ckn) v(xdut.mon2) "
                 "v(xdut.fo1) v(xdut.fon1)" % (name, " ".join("v(%s)" % p for p in PINS)))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def analyse(c, name, log):
    f, table = CASES[name]
    per = 1.0 / f
    t, y = spice.load_wrdata(os.path.join(c.dir, name, name + ".txt"))
    div, divl, d2q, rstb = y[:, 0], y[:, 1], y[:, 2], y[:, 3]
    pe = y[:, 4:11]
    rise = spice.crossings(t, div, c.vdd / 2, True)
    fall = spice.crossings(t, div, c.vdd / 2, False)
    rise = rise[rise > T_CLK]
    if len(rise) < SKIP + 2:
        raise spice.SimError("%s: only %d div edges" % (name, len(rise)))
    errors, checked, seen = 0, 0, []
    prev = None
    for a, b in zip(rise[SKIP:], rise[SKIP + 1:]):
        k = np.searchsorted(t, a)
        bits = [1 if v > c.vddl / 2 else 0 for v in pe[k]]
        want = modulus(bits[:5], bits[5:])
        got = (b - a) / per
        checked += 1
        seen.append((prev, want))
        prev = want
        if abs(got - want) > 0.25:
            errors += 1
            print("# %s: cycle at %.3f ns counted %.2f, commanded %d" % (name, a * 1e9, got, want))
    widths = []
    for r in rise[SKIP:-1]:
        nxt = fall[fall > r]
        if len(nxt):
            widths.append((nxt[0] - r) / per)
    # div2: q low while rstb low; one toggle of q for each rising divl edge after the release
    d2_err = 0
    t_rel = spice.crossings(t, rstb, c.vddl / 2, True)
    lr = spice.crossings(t, divl, c.vddl / 2, True)
    lr = lr[lr > T_CLK]
    if not len(t_rel):
        raise spice.SimError("%s: rstb never released" % name)
    held = (t > T_CLK) & (t < t_rel[0])
    if np.any(d2q[held] > c.vddl / 2):
        d2_err += 1
        print("# %s: div2 q high while rstb low" % name)
    after = lr[lr > t_rel[0] + 0.2e-9]
    if len(after) < 3:
        raise spice.SimError("%s: only %d divl edges after div2's release" % (name, len(after)))
    for a, b in zip(after[:-1], after[1:]):
        qa = np.interp(a - 0.05e-9, t, d2q) > c.vddl / 2
        qb = np.interp(b - 0.05e-9, t, d2q) > c.vddl / 2
        if qa == qb:
            d2_err += 1
            print("# %s: div2 q did not toggle at %.3f ns" % (name, a * 1e9))
    fig = spice.figures(log)
    out = {"errors": errors, "checked": checked, "width": min(widths), "i_vddd": -fig["i_vddd"],
           "d2": d2_err, "d2n": len(after) - 1, "seen": seen}
    if name == "ret44":
        out["slack"] = return_slack(c, t, y, per)
    return out


def return_slack(c, t, y, per):
    """Cell 1's modulus return (DR8): mi1 (= cell 2's mon, active low) changes after fo1 falls and
    must be settled before the rising ck edge at which cell 1's L3 closes with fo1 high. The slack
    is that edge's time less the time mi1 reaches 90% of its step, the least over all steps."""
    ck = y[:, 11] - y[:, 12]
    mi = y[:, 13]
    fo = y[:, 14] - y[:, 15]
    t_run = T_CLK + 3e-9
    ck_r = spice.crossings(t, ck, 0.0, True)
    hi, lo = np.percentile(mi[t > t_run], 99), np.percentile(mi[t > t_run], 1)
    mid = (hi + lo) / 2
    slacks = []
    for rising in (True, False):
        for tm in spice.crossings(t, mi, mid, rising):
            if tm < t_run:
                continue
            target = hi - 0.1 * (hi - lo) if rising else lo + 0.1 * (hi - lo)
            k = np.searchsorted(t, tm)
            seg = mi[k:]
            idx = np.where(seg >= target)[0] if rising else np.where(seg <= target)[0]
            if not len(idx):
                continue
            ts = t[k + idx[0]]
            # first rising ck edge after the step at which fo1 was high a quarter period before
            for e in ck_r[ck_r > tm]:
                if np.interp(e - per / 4, t, fo) > 0:
                    slacks.append(e - ts)
                    break
    if not slacks:
        raise spice.SimError("ret44: no modulus-return step found")
    return min(slacks) * 1e12


def main():
    c = spice.Corner()
    jobs = []
    for name in CASES:
        folder = os.path.join(c.dir, name)
        os.makedirs(folder, exist_ok=True)
        spice.write_spiceinit(folder)
        vvp = build_seq(folder, CASES[name][1])
        jobs.append((deck(c, name, vvp), name, folder))
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda j: spice.run(*j), jobs))
    tot_err, tot_chk, widths, p_mw, d2e, d2n = 0, 0, [], [], 0, 0
    slack = None
    trans = {}
    for (name, (log, wall)) in zip(CASES, res):
        r = analyse(c, name, log)
        print("# %s: %d cycles, %d wrong, narrowest div %.2f periods, div2 %d toggles %d wrong, %.1f s"
              % (name, r["checked"], r["errors"], r["width"], r["d2n"], r["d2"], wall))
        tot_err += r["errors"]
        tot_chk += r["checked"]
        d2e += r["d2"]
        d2n += r["d2n"]
        for k in r["seen"]:
            trans[k] = trans.get(k, 0) + 1
        if CASES[name][0] == F_MAX:
            widths.append(r["width"])
            p_mw.append(r["i_vddd"] * c.vdd * 1e3)
        if "slack" in r:
            slack = r["slack"]
    print("# transitions checked (previous -> commanded modulus: cycles): " + ", ".join(
        "%s->%d: %d" % (a, b, n) for (a, b), n in sorted(trans.items(), key=lambda kv: str(kv[0]))))
    spice.emit("count_errors", tot_err, "%d")
    spice.emit("cycles_checked", tot_chk, "%d")
    spice.emit("return_slack_ps", slack, "%.1f")
    spice.emit("div_width_periods", min(widths), "%.2f")
    spice.emit("power_mw", max(p_mw), "%.2f")
    spice.emit("div2_errors", d2e, "%d")
    spice.emit("div2_toggles_checked", d2n, "%d")


if __name__ == "__main__":
    try:
        main()
        spice.cost()
    except spice.SimError as e:
        print(str(e), file=sys.stderr)
        sys.exit(1)
