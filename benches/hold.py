"""Band-search hold bench (design review DR1): the filter held at VDD/2 with the pump disabled.

Cells: pfd, cp, lf, ptat, ls.  Two runs in parallel, the filter (C1, C2, C3) starting at 0.4 V and
at 2.9 V.  The PFD and the pump are disabled (en low through its level shifter); REF and a
divider-like clock reach them through their real drivers:
  REF  1.2 V, 125 MHz, 50 ohm and 100 ps edges, a kit buffer (sg13g2_buf_4), then ls -> pfd.ref
  DIV  the divider's widened 1.2 V pulse (3 ns high), 125 MHz, 1.6 ns after REF (the locked
       offset), 50 ohm and 100 ps edges, a kit buffer, then ls -> pfd.div (docs/interfaces.md)
  hold 1.2 V step at 10 ns through 50 ohm and ls (y -> hold, yb -> holdb)
The clocks toggle over the last 0.3 us of the hold (37 periods of each), which holds the last
three of the five current windows and the instant at which vctrl is judged; before that they
rest low. Their edges set nearly every time point (a run with the clocks at rest takes about a
seventh of the points), and a disabled PFD and pump pass the same charge in every period: with
the clocks over the whole hold, the last three windows' means were -12.2, -10.5 and -9.4 pA
(tt, from 0.4 V), and after 0.3 us of them the vctrl error and the largest window mean are
within 0.0001 mV and 0.012 nA of that form's at tt, ss, ff and cold_low ("Design failures",
the pump's heading). The filter's settling, which the vctrl row judges, runs the
whole microsecond.
The pump's code is static (code 6: c1 = c2 = 1) through 1 kohm to the rails; ptat is enabled
through 10 kohm to vdd; ptat's other outputs sink into diodes as their receivers do.  vctrl carries
the ring's tuning input (one NMOS gate, about 4 fF; the ring is not among this bench's cells).
A 0 V ammeter between cp.out and lf.in reads the pump's current into the filter.

Prints (worst of the two runs):
  vctrl_err_mv  |vctrl - VDD/2| 1 us after hold crosses VDD/2 at the lf pin
  i_out_ua      the largest |mean| pump current into the filter over 100 ns windows in the second
                half of the hold (the first half carries the displacement current of the pump's
                drain capacitance while the hold slews the node)
  settle_us     time from hold until vctrl stays within 10 mV of VDD/2
  clock_edges   rising edges of REF and of DIV at the PFD's inputs while the judged windows run
                (fewest of the two runs and two clocks); fewer than 30 fails the bench
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
import spice  # noqa: E402

# ngspice finds this deck's operating point by a homotopy that may warn of a singular matrix on its
# way; spice.run accepts that only inside a completed search. The bench then checks that the point
# found is the running one (bias on, pump disabled).
IBC_RANGE = (0.5, 1.3)   # the pump's bias pin with ptat's 20 uA in its diode (0.80-0.89 V seen)
T_HOLD = 10e-9       # hold step at the source
T_SPAN = 1.0e-6      # judged 1 us after hold
STARTS = (0.4, 2.9)
T_CLK = T_HOLD + 0.7e-6   # the clocks' first REF edge: 0.3 us before vctrl is judged
N_EDGES_MIN = 30


def deck(c, v0):
    t_stop = T_HOLD + T_SPAN + 5e-9
    lines = ["* hold bench: filter from %.2f V, corner %s" % (v0, c.name), c.includes(stdcells=True),
             ".param vdd=%g vddl=%g" % (c.vdd, c.vddl),
             ".temp %g" % c.temp,
             "* A loose truncation test (trtol 40): the clocks' edges set the steps and the Newton",
             "* iterations; the held node moves slowly, so its figures do not move (tt: 0.2020 mV and",
             "* 0.16 nA with trtol 25 and with 50). 50 stopped at ss (\"timestep too small\" at 173 ns,",
             "* the same instant from both starts); 40 passes there with 7 % fewer iterations and 15 %",
             "* less CPU time than 25 (scratch runs from 0.4 V side by side at ss). No KLU: with the",
             "* extracted PFD and pump its operating point failed at cold_low, where the default solver's",
             "* gmin stepping converges (scratch run, 01:07 UTC)",
             ".options trtol=40",
             "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vddl}",
             "* bias",
             "Rpen vdd pen 10k",
             "Xb pen ibv ibc ibd ibb vdd 0 ptat",
             "XDV ibv ibv 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "XDD ibd ibd 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "XDB ibb ibb 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "* REF: 50 ohm, 100 ps edges, kit buffer, level shifter",
             "* the clocks rest low until %g ns, then toggle to the end" % (T_CLK * 1e9),
             "Vref refs 0 pulse(0 {vddl} %g 100p 100p 3.9n 8n)" % T_CLK,
             "Rref refs refr 50",
             "Xrb refl refr vddl 0 sg13g2_buf_4",
             "Xlsr refl ref refx vddl vdd 0 ls",
             "* DIV: the divider's widened 1.2 V pulse (3 ns, 1.6 ns after REF: the locked offset),",
             "* 50 ohm and 100 ps edges, a kit buffer, then its level shifter (docs/interfaces.md)",
             "Vdiv divs 0 pulse(0 {vddl} %g 100p 100p 2.9n 8n)" % (T_CLK + 1.6e-9),
             "Rdiv divs divr 50",
             "Xdb divl divr vddl 0 sg13g2_buf_4",
             "Xlsd divl div divx vddl vdd 0 ls",
             "* en low (PFD and pump disabled), hold rising at 10 ns",
             "Ven enl 0 0", "Rven enl enr 50", "Xlse enr en enx vddl vdd 0 ls",
             "Vhold holdl 0 pwl(0 0 %g 0 %g {vddl})" % (T_HOLD, T_HOLD + 100e-12),
             "Rvh holdl holdr 50", "Xlsh holdr hold holdb vddl vdd 0 ls",
             "* code 6, static",
             "Rc0 c0 0 1k", "Rc1 c1 vdd 1k", "Rc2 c2 vdd 1k", "Rc3 c3 0 1k",
             "Xpfd ref div en up upb dn dnb vdd 0 pfd",
             "Xcp up upb dn dnb en out c0 c1 c2 c3 ibc vdd 0 cp",
             "Vam out in 0",
             "Xlf in vctrl hold holdb vdd 0 lf",
             "Cvco vctrl 0 4f   ; the ring's tuning input (blocks/vco.sp: one NMOS gate, a follower)",
             ".ic v(in)=%g v(vctrl)=%g v(xlf.c1t)=%g" % (v0, v0, v0),
             "* no .nodeset: the bias block's start-up finds the operating point; a hint on the pump's",
             "* bias pin (held near 0.9 V while the bias is still off) stopped Newton at tt and ss",
             ".tran 1n %g" % t_stop,
             ".control", "run",
             "wrdata hold.dat v(vctrl) i(Vam) v(hold) v(up) v(dn) v(ibc) v(ref) v(div)",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse(folder, vdd):
    t, ys = spice.load_wrdata(os.path.join(folder, "hold.dat"))
    vc, iam, hold = ys[:, 0], ys[:, 1], ys[:, 2]
    up, dn = ys[:, 3], ys[:, 4]
    if not IBC_RANGE[0] <= ys[0, 5] <= IBC_RANGE[1]:
        raise spice.SimError("operating point with the bias off: pump bias pin at %.3f V" % ys[0, 5])
    th = spice.crossings(t, hold, vdd / 2, rising=True)
    if len(th) != 1:
        raise spice.SimError("hold did not rise once (%d crossings)" % len(th))
    th = th[0]
    t_end = th + T_SPAN
    if t[-1] < t_end:
        raise spice.SimError("run ended at %g s, before hold + 1 us" % t[-1])
    v_end = np.interp(t_end, t, vc)
    err = abs(v_end - vdd / 2) * 1e3
    # pump current: mean over 100 ns windows in the second half of the hold
    means = []
    for k in range(5):
        a, b = th + T_SPAN / 2 + k * 100e-9, th + T_SPAN / 2 + (k + 1) * 100e-9
        m = (t >= a) & (t <= b)
        means.append(np.trapezoid(iam[m], t[m]) / (t[m][-1] - t[m][0]))
    worst = max(abs(x) for x in means)
    # the clocks must reach the disabled PFD while the windows that they span are judged
    edges = min(int(np.sum((x > T_CLK) & (x < t_end)))
                for x in (spice.crossings(t, ys[:, 6], vdd / 2, True),
                          spice.crossings(t, ys[:, 7], vdd / 2, True)))
    if edges < N_EDGES_MIN:
        raise spice.SimError("only %d clock edges at the PFD's inputs before hold + 1 us" % edges)
    # settling: last time vctrl is outside VDD/2 +- 10 mV
    out = np.where((np.abs(vc - vdd / 2) > 10e-3) & (t >= th))[0]
    settle = (t[out[-1]] - th) if len(out) else 0.0
    if np.max(up) > vdd / 2 or np.max(dn) > vdd / 2:
        raise spice.SimError("the disabled PFD pulsed (up %.2f V, dn %.2f V)" % (np.max(up), np.max(dn)))
    return err, worst * 1e6, settle * 1e6, edges, means


def main():
    c = spice.Corner()
    jobs = []
    for v0 in STARTS:
        sub = os.path.join(c.dir, "from_%03d" % round(v0 * 100))
        if os.path.exists(os.path.join(sub, "hold.dat")):
            os.remove(os.path.join(sub, "hold.dat"))    # no figure from an earlier run
        jobs.append((deck(c, v0), "hold", sub))
    res = spice.run_many(jobs)
    errs, curs, sets, edges = [], [], [], []
    for (d, n, sub), (text, wall) in zip(jobs, res):
        e, i, s, k, means = analyse(sub, c.vdd)
        errs.append(e)
        curs.append(i)
        sets.append(s)
        edges.append(k)
        print("# from %s: vctrl error %.3f mV, pump current %.4f uA, settled in %.3f us, %.0f s; "
              "window means (nA) %s" % (os.path.basename(sub), e, i, s, wall,
                                        " ".join("%.4f" % (x * 1e9) for x in means)))
    spice.emit("vctrl_err_mv", max(errs))
    spice.emit("i_out_ua", max(curs))
    spice.emit("settle_us", max(sets))
    spice.emit("clock_edges", min(edges), "%d")


if __name__ == "__main__":
    try:
        main()
        spice.cost()
    except spice.SimError as e:
        print("hold bench failed: %s" % e, file=sys.stderr)
        spice.cost()
        sys.exit(1)
