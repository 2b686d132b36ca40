"""Pump bench: up/down match over the compliance window and the offset ratio over every code.

Cells: cp, ptat, ls.  The pump takes its 20 uA from ptat's
ib_cp; ptat's other outputs sink into diodes, as their receivers do.  Code bits, en, hold and the
bias enable come from 1.2 V sources through 50 ohm and a level shifter each; up/upb/dn/dnb are
static 3.3 V levels through 1 kohm (DC bench: the pfd's edges are the business of benches/hold.py).
The output is held by a voltage source, the instrument that reads the pump's current (lf is not
among this bench's cells; its off-state load on the pump node is read in benches/hold.py).

States at each output voltage: A (up = dn = 0): I_A = -Ioff.  B (up = 1): I_B = Iup - Ioff.
C (dn = 1): I_C = -Idn - Ioff.  So Iup = I_B - I_A, Idn = I_A - I_C, Ioff = -I_A.

Prints:
  mismatch_pct          max |Iup - Idn| / ((Iup + Idn)/2) over out = 1.0 .. 2.3 V, nominal code 7
  offset_ratio_err_pct  max |Ioff / (Icp/5) - 1| over the 16 codes, out = 1.65 V (Icp = (Iup+Idn)/2)
  icp_min_ua, icp_max_ua, icp_nom_ua   Icp at codes 0, 15, 7 (out = 1.65 V)
  ioff_nom_ua           Ioff at code 7
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
import spice  # noqa: E402

NOM = 7            # Icp = 40 + 4 x code uA: code 7 = 68 uA, the middle of the DAC
V_LO, V_HI = 1.0, 2.3
V_MID = 1.65
# Each analysis finds its operating point by gmin or source stepping, which may warn of a singular
# matrix on its way; such a warning passes only before a search that reports it completed.


def deck(c):
    vdd, vddl = c.vdd, c.vddl
    lines = ["* cp bench: pump DC currents, corner %s" % c.name, c.includes(),
             ".param vdd=%g vddl=%g" % (vdd, vddl),
             ".temp %g" % c.temp,
             "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vddl}",
             "* bias: ptat enabled through a level shifter; its other outputs into receiver diodes",
             "Vpe pel 0 {vddl}", "Rpe pel per 50", "Xlsp per pen penb vddl vdd 0 ls",
             "Xb pen ibv ibc ibd ibb vdd 0 ptat",
             "XDV ibv ibv 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "XDD ibd ibd 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "XDB ibb ibb 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "* code bits and en through level shifters"]
    code = NOM
    for i in range(4):
        lines += ["Vc%d c%dl 0 %g" % (i, i, vddl if (code >> i) & 1 else 0),
                  "Rc%d c%dl c%dr 50" % (i, i, i),
                  "Xls%d c%dr c%d c%dx vddl vdd 0 ls" % (i, i, i, i)]
    lines += ["Ven enl 0 {vddl}", "Rven enl enr 50", "Xlse enr en enx vddl vdd 0 ls",
              "* up/dn levels through 1 kohm",
              "Vup upl 0 0", "Rup upl up 1k", "Vupb upbl 0 {vdd}", "Rupb upbl upb 1k",
              "Vdn dnl 0 0", "Rdn dnl dn 1k", "Vdnb dnbl 0 {vdd}", "Rdnb dnbl dnb 1k",
              "Xcp up upb dn dnb en out c0 c1 c2 c3 ibc vdd 0 cp",
              "Vout out 0 %g" % V_MID,
              "* no .nodeset: a hint on the bias pin (held while the bias is still off) stopped every",
              "* operating-point search with fast devices and slow passives at -40 C (corner crossings).",
              "* noopiter: Newton from nothing failed in nearly every search here, after 100 iterations",
              "* each time; the searches start at gmin stepping",
              ".options noopiter",
              ".control", "set wr_singlescale"]

    def state(name, up, dn):
        s = ["alter Vup dc = %g" % (vdd if up else 0), "alter Vupb dc = %g" % (0 if up else vdd),
             "alter Vdn dc = %g" % (vdd if dn else 0), "alter Vdnb dc = %g" % (0 if dn else vdd)]
        return s
    # nominal code: sweep the window in the three states
    for st, up, dn in (("a", 0, 0), ("b", 1, 0), ("c", 0, 1)):
        lines += state(st, up, dn)
        lines += ["dc Vout %g %g 0.05" % (V_LO, V_HI), "wrdata sweep_%s.dat i(Vout)" % st]
    # every code at mid-window
    lines += state("a", 0, 0)
    for k in range(16):
        for i in range(4):
            lines.append("alter Vc%d dc = %g" % (i, vddl if (k >> i) & 1 else 0))
        for st, up, dn in (("a", 0, 0), ("b", 1, 0), ("c", 0, 1)):
            lines += state(st, up, dn)
            lines += ["dc Vout %g %g 0.1" % (V_MID, V_MID), "wrdata code_%s_%d.dat i(Vout)" % (st, k)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    c = spice.Corner()
    folder = c.dir
    for name in os.listdir(folder) if os.path.isdir(folder) else []:
        if name.endswith(".dat"):
            os.remove(os.path.join(folder, name))      # no figure from an earlier run
    text, wall = spice.run(deck(c), "cp", folder)
    sw = {}
    for st in "abc":
        v, ys = spice.load_wrdata(os.path.join(folder, "sweep_%s.dat" % st))
        sw[st] = ys[:, 0]
    if not (abs(v[0] - V_LO) < 1e-6 and abs(v[-1] - V_HI) < 1e-6):
        raise spice.SimError("sweep did not cover %g..%g V" % (V_LO, V_HI))
    iup = sw["b"] - sw["a"]
    idn = sw["a"] - sw["c"]
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise spice.SimError("up or down current not positive in the window")
    mism = np.max(np.abs(iup - idn) / (0.5 * (iup + idn))) * 100

    icp, ioff = [], []
    for k in range(16):
        ia, ib, ic = (spice.load_wrdata(os.path.join(folder, "code_%s_%d.dat" % (s, k)))[1][0, 0]
                      for s in "abc")
        up, dn = ib - ia, ia - ic
        icp.append(0.5 * (up + dn))
        ioff.append(-ia)
    icp, ioff = np.array(icp), np.array(ioff)
    if np.any(icp <= 0) or np.any(ioff <= 0):
        raise spice.SimError("non-positive Icp or Ioff in the code table")
    err = np.max(np.abs(ioff / (icp / 5) - 1)) * 100

    with open(os.path.join(folder, "codes.csv"), "w") as fh:
        fh.write("code,icp_ua,ioff_ua\n")
        for k in range(16):
            fh.write("%d,%.4f,%.4f\n" % (k, icp[k] * 1e6, ioff[k] * 1e6))
    spice.emit("mismatch_pct", mism)
    spice.emit("offset_ratio_err_pct", err)
    spice.emit("icp_min_ua", icp[0] * 1e6)
    spice.emit("icp_max_ua", icp[15] * 1e6)
    spice.emit("icp_nom_ua", icp[NOM] * 1e6)
    spice.emit("ioff_nom_ua", ioff[NOM] * 1e6)
    spice.emit("sim_wall_s", wall)


if __name__ == "__main__":
    try:
        main()
        spice.cost()
    except spice.SimError as e:
        print("cp bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
