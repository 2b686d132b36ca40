"""Oscillator bench `vco` (and `vco_cold`): the ring with its bias, band bits and real loads.

Deck (one circuit, many operating points):
  ptat           the real bias block; ib_vco feeds the ring, ib_div and ib_buf feed the loads
  ls x5          band bits b0..b4: static 1.2 V levels given through 1 kohm (set before each
                 operating point, so no edge reaches the measured window)
  vco            supplied from its own 3.3 V source so that its power is measured alone
  div23cml       cell 1 dividing by 2 (p low, mi inactive high, both through 1 kohm), its own
                 50 uA from ib_div; its outputs loaded by an estimate of cell 2's clock input
  obuf           on ckp/ckn, 100 fF on its output
  vctrl          from a source through 10 kohm (the filter's R1 as bench source impedance)
Each operating point is one transient (trap): operating point with the first stage's collectors
kicked apart (.ic), 0.3 ns (at least 1.5 periods) to settle, then about 4 periods at 50 time steps
a period; the frequency is counted from the rising zero crossings of ckp - ckn over the last 3
(the last 5 in bands 0, 15 and 31, where the local slopes need the finer count).
The first operating point of the corner (a plain op) gives .nodeset values to all later ones.

Points: 32 bands x vctrl 1.0, 1.65, 2.3; and in bands 0, 15 and 31 the local slope at 7 points
across the window (steps of +-25 mV, one-sided at the window's ends).  The top band at
vctrl = vdd gives the ring's absolute maximum.

Prints fmin_ghz, fmax_ghz (inside the window), overlap_pct (least overlap of adjacent bands in %
of the narrower span), band_step_max_pct (largest step between adjacent band centres, vctrl =
1.65 V, in % of the lower), kvco_min_pct_v / kvco_max_pct_v (local Kvco/f), power_mw (the vco
block's supply at the point nearest 3.5 GHz), fabsmax_ghz.  Writes $SIGNOFF_DIR/tuning.csv.
Exits non-zero if a simulation fails or a band does not oscillate.
"""
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import spice  # noqa: E402

VWIN = (1.0, 2.3)
VMAIN = (1.0, 1.65, 2.3)
SLOPE_BANDS = (0, 15, 31)
SLOPE_V = tuple(np.linspace(1.0, 2.3, 7))
DV = 0.025
STEPS_PER_PERIOD = 50
SETTLE_NS = 0.3       # after the kick: the ring settles within a period (vbt is driven by a follower)
SETTLE_PERIODS = 1.5
COUNTED = 3           # periods counted on the grid; 5 where local slopes are taken
COUNTED_SLOPE = 5

# Period estimate (ns) for the time step, from the typical schematic: T = T0 + k1*band + k2*band^2,
# scaled by the corner; the 0.9 keeps at least 50 steps a period if the corner is faster than this.
T_NS = (0.215, 0.0091, 0.00018)
CORNER_FACTOR = {"tt": 1.0, "ss": 1.3, "ff": 0.78, "cold_low": 1.25}


def period_ns(band, corner, vc):
    f = CORNER_FACTOR.get(corner, 0.78)
    tune = 1.0 - 0.13 * (vc - 1.65)      # about 13 %/V
    return (T_NS[0] + T_NS[1] * band + T_NS[2] * band * band) * f * tune


def deck(c, points, tag, nodeset=None, options="", vc=1.65):
    """The bench circuit; `points` (band, vctrl, step, stop, start) each run as one transient.
    Without points the deck runs one operating point and prints every node voltage."""
    vdd, vddl = c.vdd, c.vddl
    lines = ["* vco bench %s, corner %s" % (tag, c.name), c.includes().rstrip(),
             "VDD vdd 0 %g" % vdd, "VDDV vddv 0 %g     ; the ring's own supply: its power alone" % vdd,
             "VDDL vddl 0 %g" % vddl,
             # ptat, enabled through a resistor
             "VEN en0 0 %g" % vdd, "REN en0 en 1k",
             "XBIAS en ib_vco ib_cp ib_div ib_buf vdd 0 ptat",
             "XQCP ib_cp ib_cp qcpe 0 npn13G2 Nx=1    ; the pump's bias input stand-in (diode)",
             "XRCP qcpe 0 0 rppd w=1u l=7.5u",
             "XQD2 ib_div ib_div qd2e 0 npn13G2 Nx=1  ; divider cell 2's bias diode (as in div23cml): ib_div splits 50/50",
             "XRD2 qd2e 0 0 rppd w=1u l=15.2u"]
    # band bits: 1.2 V levels through 1 kohm into the level shifters
    for b in range(5):
        lines += ["VB%d bs%d 0 0" % (b, b), "RB%d bs%d ba%d 1k" % (b, b, b),
                  "XLS%d ba%d bb%d bbn%d vddl vdd 0 ls" % (b, b, b, b),
                  "CBN%d bbn%d 0 5f     ; wire estimate on the unused complement" % (b, b)]
    lines += ["VC vcs 0 %g" % vc, "RC vcs vctrl 10k",
              "XVCO vctrl bb0 bb1 bb2 bb3 bb4 ib_vco ckp ckn vddv 0 vco",
              # first divider cell, dividing by 2
              "RP pl 0 1k            ; p low: divide by 2", "RMI vdd mi 1k          ; mi inactive (high)",
              "XDIV ckp ckn pl mi fo fon mo mon ib_div vdd vddl 0 div23cml",
              "CF1 fo 0 40f          ; estimate of cell 2's clock input (four Nx=2 bases and wire)",
              "CF2 fon 0 40f",
              "XBUF ckp ckn ib_buf out vdd vddl 0 obuf",
              "COUT out 0 100f",
              # the kick: stage 1 held 0.15 V apart during the operating point (a full 0.6 V kick
              # stops Newton at ff), released at t = 0
              ".ic v(xvco.c1p)=%g v(xvco.c1n)=%g" % (vdd - 0.2, vdd - 0.35),
              ".options method=trap %s" % options]
    if nodeset:
        lines.append(".include %s" % nodeset)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if not points:
        lines += ["op", "print all > op_all.txt"]
    for i, (band, vc, step, tstop, tstart) in enumerate(points):
        for b in range(5):
            lines.append("alter vb%d dc=%g" % (b, vddl if (band >> b) & 1 else 0.0))
        lines.append("alter vc dc=%g" % vc)
        lines.append("tran %.4g %.4g %.4g %.4g" % (step, tstop, tstart, step))
        lines.append("wrdata %s_%d.txt v(ckp) v(ckn) i(vddv)" % (tag, i))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_nodeset(src, dst, card=".nodeset", skip=()):
    """Every node voltage of an operating point as .nodeset (or .ic) lines."""
    vals = []
    for line in open(src):
        m = re.match(r"^(\S+) = (\S+)$", line.strip())
        if m and "#" not in m.group(1) and "(" not in m.group(1) and not m.group(1).startswith("@") \
                and m.group(1) not in skip:
            vals.append((m.group(1), float(m.group(2))))
    if len(vals) < 50:
        raise spice.SimError("operating point gave %d node voltages" % len(vals))
    with open(dst, "w") as f:
        for k in range(0, len(vals), 8):
            f.write(card + " " + " ".join("v(%s)=%.6g" % nv for nv in vals[k:k + 8]) + "\n")


def first_op(c, opdir, vc=1.65, nodeset=None):
    """An operating point (band 0, vctrl = vc): the bias, level shifters and divider latches are
    bistable, so Newton may need gmin stepping; the options are tried in turn."""
    err = None
    for ns in ((nodeset, None) if nodeset else (None,)):
        for opt in ("", "gminsteps=50", "rshunt=1e12", "gminsteps=50 rshunt=1e12"):
            try:
                spice.run(deck(c, [], "op", nodeset=ns, options=opt, vc=vc), "vco_op", opdir)
                return
            except spice.SimError as e:
                err = e
    raise err


def measure(path, vdd, counted):
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    t, x, i = a[:, 0], a[:, 1] - a[:, 2], a[:, 3]
    tc = spice.crossings(t, x, 0.0, rising=True)
    if len(tc) < counted + 1 or np.ptp(x[len(x) // 2:]) < 0.1:
        return None, None, float(np.ptp(x))
    tc = tc[-(counted + 1):]
    f = counted / (tc[-1] - tc[0])
    m = t >= tc[0]
    p = -np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]) * vdd
    return f, p, float(np.ptp(x[m]))


def main():
    c = spice.Corner()
    t0 = time.time()
    pts = []  # (band, vc)
    for band in range(32):
        for v in VMAIN:
            pts.append((band, v))
    for band in SLOPE_BANDS:
        for v in SLOPE_V:
            lo, hi = max(VWIN[0], v - DV), min(VWIN[1], v + DV)
            if hi - lo < DV * 1.5:
                lo, hi = (VWIN[0], VWIN[0] + 2 * DV) if v < 1.65 else (VWIN[1] - 2 * DV, VWIN[1])
            for x in (lo, hi):
                if (band, round(x, 4)) not in [(b, round(y, 4)) for b, y in pts]:
                    pts.append((band, round(x, 4)))
    pts.append((0, c.vdd))  # absolute maximum: top band, vctrl at the rail
    sims = []
    for band, v in pts:
        tp = period_ns(band, c.name, min(v, VWIN[1])) * 1e-9
        step = 0.9 * tp / STEPS_PER_PERIOD
        tstart = max(SETTLE_NS * 1e-9, SETTLE_PERIODS * tp)
        n = COUNTED_SLOPE if band in SLOPE_BANDS else COUNTED
        sims.append((band, v, step, tstart + (n + 0.8) * tp / 0.9, tstart))
    # one operating point of this corner (band 0, vctrl 1.65 V): its node voltages start every
    # later operating point (.nodeset); gmin stepping stays allowed where Newton alone fails
    opdir = os.path.join(c.dir, "vco_op")
    first_op(c, opdir)
    ns = os.path.join(opdir, "nodeset.inc")
    write_nodeset(os.path.join(opdir, "op_all.txt"), ns)
    jobs = max(1, int(os.environ.get("VARSYN_JOBS", "2")))
    nchunk = 2 * jobs
    chunks = [sims[k::nchunk] for k in range(nchunk)]
    work = []
    for k, ch in enumerate(chunks):
        folder = os.path.join(c.dir, "vco_%d" % k)
        os.makedirs(folder, exist_ok=True)
        spice.write_spiceinit(folder)
        work.append((deck(c, ch, "p%d" % k, ns, options="gminsteps=50"), "vco_%d" % k, folder))
    spice.run_many(work, workers=jobs)

    res = {}
    bad = []
    swings = []  # half the differential peak-to-peak at ckp/ckn: the single-ended swing
    for k, ch in enumerate(chunks):
        folder = os.path.join(c.dir, "vco_%d" % k)
        for i, (band, v, step, tstop, tstart) in enumerate(ch):
            f, p, sw = measure(os.path.join(folder, "p%d_%d.txt" % (k, i)), c.vdd,
                               COUNTED_SLOPE if band in SLOPE_BANDS else COUNTED)
            if f is None:
                bad.append((band, v, sw))
            else:
                res[(band, round(v, 4))] = (f, p)
                swings.append((sw / 2.0, band, v))
    with open(os.path.join(c.dir, "tuning.csv"), "w") as fh:
        fh.write("band,vctrl_v,f_ghz,power_mw\n")
        for (band, v), (f, p) in sorted(res.items()):
            fh.write("%d,%.4f,%.6f,%.4f\n" % (band, v, f / 1e9, p * 1e3))
    if bad:
        for band, v, sw in bad:
            print("no oscillation: band %d vctrl %.3f (differential swing %.3f V)" % (band, v, sw))
        sys.exit(1)

    lo = {b: res[(b, 1.0)][0] for b in range(32)}
    hi = {b: res[(b, 2.3)][0] for b in range(32)}
    mid = {b: res[(b, 1.65)][0] for b in range(32)}
    fmin = min(min(lo[b], hi[b]) for b in range(32))
    fmax = max(max(lo[b], hi[b]) for b in range(32))
    ov = []
    for b in range(31):
        a0, a1 = sorted((lo[b], hi[b]))
        b0, b1 = sorted((lo[b + 1], hi[b + 1]))
        span = min(a1 - a0, b1 - b0)
        ov.append(100.0 * (min(a1, b1) - max(a0, b0)) / span)
    steps = [100.0 * abs(mid[b] - mid[b + 1]) / min(mid[b], mid[b + 1]) for b in range(31)]
    kv = []
    for band in SLOPE_BANDS:
        for v in SLOPE_V:
            lo_v, hi_v = max(VWIN[0], v - DV), min(VWIN[1], v + DV)
            if hi_v - lo_v < DV * 1.5:
                lo_v, hi_v = (VWIN[0], VWIN[0] + 2 * DV) if v < 1.65 else (VWIN[1] - 2 * DV, VWIN[1])
            f0, f1 = res[(band, round(lo_v, 4))][0], res[(band, round(hi_v, 4))][0]
            kv.append(100.0 * (f1 - f0) / (hi_v - lo_v) / (0.5 * (f0 + f1)))
    # power at the band and voltage nearest 3.5 GHz (main grid)
    near = min(((b, v) for b in range(32) for v in VMAIN), key=lambda k: abs(res[(k[0], k[1])][0] - 3.5e9))
    fabs = res[(0, round(c.vdd, 4))][0]

    spice.emit("fmin_ghz", fmin / 1e9, "%.4f")
    spice.emit("fmax_ghz", fmax / 1e9, "%.4f")
    spice.emit("overlap_pct", min(ov), "%.2f")
    spice.emit("band_step_max_pct", max(steps), "%.3f")
    spice.emit("kvco_min_pct_v", min(kv), "%.3f")
    spice.emit("kvco_max_pct_v", max(kv), "%.3f")
    spice.emit("power_mw", res[near][1] * 1e3, "%.3f")
    spice.emit("fabsmax_ghz", fabs / 1e9, "%.4f")
    print("# corner %s: %d points, worst overlap pair %d/%d, largest step %d/%d, power at band %d "
          "vctrl %.2f (%.3f GHz), %.0f s" % (c.name, len(res), int(np.argmin(ov)), int(np.argmin(ov)) + 1,
                                             int(np.argmax(steps)), int(np.argmax(steps)) + 1, near[0],
                                             near[1], res[near][0] / 1e9, time.time() - t0))
    sw = min(swings)
    print("# least single-ended swing at ckp/ckn: %.3f V (band %d, vctrl %.3f)" % sw)
    print("# local Kvco/f (%%/V) in bands %s at %s V: %s" % (
        SLOPE_BANDS, " ".join("%.3f" % v for v in SLOPE_V), " ".join("%.2f" % k for k in kv)))


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(str(e), file=sys.stderr)
        sys.exit(2)
