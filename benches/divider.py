"""Divider bench (DR5, DR7, DR8): the whole chain, top/divider.sp, on transistors.

The ring's clock comes from a differential pulse source through 50 Ohm with 30 ps edges, common
mode vdd - 1.0 V and 0.3 V single-ended swing (the least the ring promises), loaded with an estimate
of obuf's input. ib_div comes from ptat. divl clocks a bench-only sequencer (XSPICE: adc_bridge, a
d_dff, dac_bridge) whose outputs drive P and E through kit sg13g2_buf_1 cells at vddl, as the MASH
would: the sequencer toggles on each rising divl edge, the contract of top/divider.sp.

Runs (at most two ngspice at once):
  alt15   15, 16, 15, 16 ... at 5.5 GHz (chain length 3 <-> 4 every cycle)
  alt31   31, 32, 31, 32 ... at 5.5 GHz (chain length 4 <-> 5 every cycle)
  fix11   11 steady at 5.5 GHz
  fix32   32 steady at 5.5 GHz
  ret44   11 steady at 4.4 GHz: cell 1's modulus-return slack (DR8)
Each period between successive rising div edges is counted in input periods and compared with the
modulus that P and E command for that cycle, read from the buffered P/E lines at the cycle's first
div edge. Prints count_errors, cycles_checked, return_slack_ps, div_width_periods, power_mw.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import spice  # noqa: E402

F_MAX = 5.5e9      # the ring's absolute maximum (top band, VCTRL at the rail, ff); vco figure pending
F_RET = 4.4e9      # DR8: modulus return of cell 1 at 4.4 GHz
SKIP = 2           # div edges left to the start-up before counting

# sequences: (P bits, E bits) for state t = 0 and t = 1 of the toggle; P0 is cell 1's bit
def prog(m):
    n = 3 if m < 16 else 4 if m < 32 else 5
    r = m - 2 ** n
    p = [(r >> i) & 1 for i in range(5)]
    e = {3: (0, 0), 4: (1, 0), 5: (1, 1)}[n]
    return p, e


def modulus(p, e):
    n = 3 + e[0] + e[1]
    return 2 ** n + sum(p[i] << i for i in range(n))


CASES = {
    "alt31": (F_MAX, 31, 32, 2),
    "alt15": (F_MAX, 15, 16, 4),
    "fix11": (F_MAX, 11, 11, 2),
    "fix32": (F_MAX, 32, 32, 1),
    "ret44": (F_RET, 11, 11, 2),
}


def deck(c, name, nodeset):
    f, m0, m1, ncyc = CASES[name]
    (p0, e0), (p1, e1) = prog(m0), prog(m1)
    vdd, vddl = c.vdd, c.vddl
    per = 1.0 / f
    tstop = (SKIP + 1 + ncyc) * max(m0, m1) * per + 3e-9
    lines = ["* divider bench: %s at %s" % (name, c.name), c.includes(stdcells=True)]
    lines.append(".include %s" % os.path.join(spice.ROOT, "top", "divider.sp"))
    lines.append(".option method=trap gmin=1e-10")
    lines.append("Vdd vdd 0 %g" % vdd)
    lines.append("Vddd vddd 0 %g" % vdd)
    lines.append("* Vddd feeds only the divider: the two CML cells, the converters and the DIV shifter")
    lines.append("Vddl vddl 0 %g" % vddl)
    # ptat's own operating point (op run of this corner) as nodesets, and gmin 1e-10 (default
    # 1e-12): without both the DC point of ptat, the cells and the sequencer fails at ss
    lines.append(".nodeset " + " ".join("v(%s)=%.6g" % kv for kv in sorted(nodeset.items())))
    # bias from ptat; its other outputs into kit resistors near their receivers' pin voltage
    lines.append("Xptat vdd ib_vco ib_cp ib_div ib_buf vdd 0 ptat")
    for n in ("ib_vco", "ib_cp", "ib_buf"):
        lines.append("XR%s %s 0 0 rppd w=1u l=38u" % (n, n))
    # the ring's clock: differential, 50 Ohm, 30 ps edges, vdd-1.0 V common mode, 0.3 V swing
    pw = per / 2 - 30e-12
    hi, lo = vdd - 0.85, vdd - 1.15
    lines.append("Vcp cps 0 pulse(%g %g 0 30p 30p %g %g)" % (lo, hi, pw, per))
    lines.append("Vcn cns 0 pulse(%g %g 0 30p 30p %g %g)" % (hi, lo, pw, per))
    lines.append("Rcp cps ckp 50")
    lines.append("Rcn cns ckn 50")
    lines.append("Cobp ckp 0 15f")
    lines.append("Cobn ckn 0 15f")
    lines.append("* 15 fF each side: estimate of obuf's input pair and its wire")
    lines.append("Xdut ckp ckn p0 p1 p2 p3 p4 e0 e1 ib_div div divl vddd vddl 0 divider")
    lines.append("Cpfd div 0 10f")
    lines.append("* 10 fF: estimate of pfd.div's input and wire (pfd not yet in this bench)")
    lines.append("Xd2 divl vddl d2q vddl 0 div2")
    lines.append("Xmck mck divl vddl 0 sg13g2_buf_1")
    lines.append("* the MASH clock's first buffer (kit cell) as divl's other load")
    # sequencer: toggle on rising divl; t selects (p1, e1), !t selects (p0, e0)
    lines.append("abr [divl] [dclk] adcb")
    lines.append(".model adcb adc_bridge(in_low=%g in_high=%g rise_delay=10p fall_delay=10p)"
                 % (0.4 * vddl, 0.6 * vddl))
    # the sequencer's clock is held off until 0.5 ns: at the operating point divl swings as the
    # solver iterates, and a toggling sequencer feeding P/E back made it diverge
    lines.append("Vsen sen 0 pwl(0 0 0.5n 0 0.51n 1)")
    lines.append("aen [sen] [den] adcb")
    lines.append("aand [dclk den] dclkg andm")
    lines.append(".model andm d_and(rise_delay=10p fall_delay=10p)")
    lines.append("aff dtb dclkg null null dt dtb dffm")
    lines.append(".model dffm d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 "
                 "rise_delay=20p fall_delay=20p)")
    lines.append("adac [dt dtb] [at atb] dacb")
    lines.append(".model dacb dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=20p t_fall=20p)"
                 % (vddl, vddl / 2))
    lines.append("Rat at atr 200")
    lines.append("Ratb atb atbr 200")
    lines.append("* 200 Ohm source resistance of the sequencer's outputs into the kit buffers")
    bits = [("p%d" % i, p0[i], p1[i]) for i in range(5)] + [("e0", e0[0], e1[0]), ("e1", e0[1], e1[1])]
    for n, b0, b1 in bits:
        if b0 == b1:
            src = "vddl" if b0 else "0"
        else:
            src = "atr" if b1 else "atbr"
        lines.append("Xb%s %s %s vddl 0 sg13g2_buf_1" % (n, n, src))
    lines.append(".tran 2p %g 0 4p" % tstop)
    lines.append(".control")
    lines.append("run")
    lines.append("meas tran i_vddd avg i(Vddd) from=%g to=%g" % (tstop - 5e-9, tstop))
    lines.append("print i_vddd")
    lines.append("wrdata %s.txt v(div) v(p0) v(p1) v(p2) v(p3) v(p4) v(e0) v(e1) "
                 "v(ckp) v(ckn) v(xdut.mon2) v(xdut.fo1) v(xdut.fon1)" % name)
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ptat_op(c):
    """ptat alone at this corner (its other outputs into resistors, ib_div into the two cells'
    diodes): its node voltages seed the big decks' operating point."""
    d = ["* divider bench: ptat operating point at %s" % c.name, c.includes(),
         "Vdd vdd 0 %g" % c.vdd,
         "Xptat vdd ib_vco ib_cp ib_div ib_buf vdd 0 ptat"]
    for n in ("ib_vco", "ib_cp", "ib_buf"):
        d.append("XR%s %s 0 0 rppd w=1u l=38u" % (n, n))
    for k in (1, 2):
        d.append("XQ%d ib_div ib_div e%d 0 npn13G2 Nx=1" % (k, k))
        d.append("XRe%d e%d 0 0 rppd w=1u l=15.2u" % (k, k))
    d += [".op", ".control", "run", "print all", ".endc", ".end"]
    folder = os.path.join(c.dir, "ptat_op")
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    log, _ = spice.run("\n".join(d) + "\n", "ptat_op", folder)
    out = {}
    for m in re.finditer(r"^(xptat\.[a-z0-9_]+|ib_[a-z]+) = ([-+0-9.eE]+)$", log, re.M):
        out[m.group(1)] = float(m.group(2))
    if "ib_div" not in out:
        raise spice.SimError("ptat_op: no operating point")
    return out


def analyse(c, name, log):
    f, m0, m1, _ = CASES[name]
    per = 1.0 / f
    t, y = spice.load_wrdata(os.path.join(c.dir, name, name + ".txt"))
    div = y[:, 0]
    pe = y[:, 1:8]
    rise = spice.crossings(t, div, c.vdd / 2, True)
    fall = spice.crossings(t, div, c.vdd / 2, False)
    if len(rise) < SKIP + 2:
        raise spice.SimError("%s: only %d div edges" % (name, len(rise)))
    errors, checked = 0, 0
    for a, b in zip(rise[SKIP:], rise[SKIP + 1:]):
        k = np.searchsorted(t, a)
        bits = [1 if v > c.vddl / 2 else 0 for v in pe[k]]
        want = modulus(bits[:5], bits[5:])
        got = (b - a) / per
        checked += 1
        if abs(got - want) > 0.25:
            errors += 1
            print("# %s: cycle at %.3f ns counted %.2f, commanded %d" % (name, a * 1e9, got, want))
    widths = []
    for r in rise[SKIP:-1]:
        nxt = fall[fall > r]
        if len(nxt):
            widths.append((nxt[0] - r) / per)
    fig = spice.figures(log)
    out = {"errors": errors, "checked": checked, "width": min(widths), "i_vddd": -fig["i_vddd"]}
    if name == "ret44":
        out["slack"] = return_slack(c, t, y, per)
    return out


def return_slack(c, t, y, per):
    """Cell 1's modulus return (DR8): mi1 (= cell 2's mon, active low) changes after fo1 falls and
    must be settled before the rising ck edge at which cell 1's L3 closes with fo1 high. The slack
    is that edge's time less the time mi1 reaches 90% of its step, the least over all steps."""
    ck = y[:, 8] - y[:, 9]
    mi = y[:, 10]
    fo = y[:, 11] - y[:, 12]
    ck_r = spice.crossings(t, ck, 0.0, True)
    hi, lo = np.percentile(mi[t > 3e-9], 99), np.percentile(mi[t > 3e-9], 1)
    mid = (hi + lo) / 2
    slacks = []
    for rising in (True, False):
        for tm in spice.crossings(t, mi, mid, rising):
            if tm < 3e-9:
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
    nodeset = ptat_op(c)
    jobs = []
    for name in CASES:
        folder = os.path.join(c.dir, name)
        os.makedirs(folder, exist_ok=True)
        spice.write_spiceinit(folder)
        jobs.append((deck(c, name, nodeset), name, folder))
    res = spice.run_many(jobs, workers=2)
    tot_err, tot_chk, widths, p_mw = 0, 0, [], []
    slack = None
    for (name, (log, wall)) in zip(CASES, res):
        r = analyse(c, name, log)
        print("# %s: %d cycles, %d wrong, narrowest div %.2f periods, %.1f s"
              % (name, r["checked"], r["errors"], r["width"], wall))
        tot_err += r["errors"]
        tot_chk += r["checked"]
        if CASES[name][0] == F_MAX:
            widths.append(r["width"])
            p_mw.append(r["i_vddd"] * c.vdd * 1e3)
        if "slack" in r:
            slack = r["slack"]
    spice.emit("count_errors", tot_err, "%d")
    spice.emit("cycles_checked", tot_chk, "%d")
    spice.emit("return_slack_ps", slack, "%.1f")
    spice.emit("div_width_periods", min(widths), "%.2f")
    spice.emit("power_mw", max(p_mw), "%.2f")


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(str(e), file=sys.stderr)
        sys.exit(1)
