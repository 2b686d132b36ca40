"""Oscillator bench `vco` (and `vco_cold`): the ring with its bias, band bits and real loads.

Deck (one circuit):
  ptat           the real bias block; ib_vco feeds the ring, ib_div and ib_buf feed the loads
  ls x5          band bits b0..b4: 1.2 V levels (50 ps edges) given through 1 kohm
  vco            supplied from its own 3.3 V source so that its power is measured alone
  div23cml       cell 1 dividing by 2 (p low, mi inactive high, both through 1 kohm), its own
                 50 uA from ib_div; its outputs loaded by an estimate of cell 2's clock input
  obuf           on ckp/ckn, 100 fF on its output
  vctrl          from a source through 10 kohm (the filter's R1 as bench source impedance)
  kick           a 1 V, 20 ps step through 2 fF into ckp at 10 ps starts the ring from its balanced
                 operating point (no .ic: a held collector stopped Newton at ff)

A sweep holds vctrl and steps the band in one transient (trap): the operating point at the first
band settles the bias exactly (the replica and tail settle in about 1 ns, too slow to step vctrl
inside a transient), and a band changes nothing in the bias, so each later band needs only the
level shifter's delay and 1.5 periods before its periods are counted.  Time step: the group's
shortest period / 50.  Frequencies from the rising zero crossings of ckp - ckn.

Sweeps: vctrl 1.0, 1.65 and 2.3 V over the 32 bands (in four groups of eight, each its own
transient and time step, 2 periods counted a band); the local slope at 7 points across the window
(centred steps of +-25 mV, one-sided at the ends) in bands 0, 15 and 31, each point a one-band
transient with 4 periods counted (both points of a slope from the same kind of run: the grid's
8-band sweeps differ from it by about 5e-4 in frequency); the top band at vctrl = vdd (the
ring's absolute maximum).  Two decks, one ngspice process each (VARSYN_JOBS), balanced by time
steps.  A band's bits change shortly before the previous band's window ends (the level shifter
has not switched yet); periods after an early change are dropped (0.4 % test).

Prints fmin_ghz, fmax_ghz (inside the window), overlap_pct (least overlap of adjacent bands in %
of the narrower span), band_step_max_pct (largest step between adjacent band centres, vctrl =
1.65 V, in % of the lower), kvco_min_pct_v / kvco_max_pct_v (local Kvco/f), power_mw (the vco
block's supply at the point nearest 3.5 GHz), fabsmax_ghz.  Writes $SIGNOFF_DIR/tuning.csv.
Exits non-zero if a simulation fails or a band does not oscillate.

benches/loop.py uses deck() with per-point transients (band, vctrl, step, stop, start),
write_nodeset(), measure() and period_ns().
"""
import os
import re
import subprocess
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
T_NS = (0.236, 0.0124, 0.00012)
CORNER_FACTOR = {"tt": 1.0, "ss": 1.25, "ff": 0.8, "cold_low": 1.06}


def period_ns(band, corner, vc):
    f = CORNER_FACTOR.get(corner, 0.78)
    tune = 1.0 - 0.13 * (vc - 1.65)      # about 13 %/V
    return (T_NS[0] + T_NS[1] * band + T_NS[2] * band * band) * f * tune


LS_DELAY_NS = {"tt": 0.6, "ss": 0.95, "ff": 0.45, "cold_low": 0.85}  # ls into the bank: slower edge plus margin
LS_MIN_NS = {"tt": 0.15, "ss": 0.22, "ff": 0.1, "cold_low": 0.2}      # ls: half its faster edge (at 0.3 ns tt, band 5's bits reached the bank inside band 4's window)
START_NS = 0.3        # the first band of a sweep: before the kick's growth (6 periods, sweep_plan)
COUNTED_SWEEP = 2     # periods counted a band on the 32 x 3 grid (period-to-period scatter 4e-4, tt)
COUNTED_LOCAL = 4     # periods counted where local slopes are taken (a 50 mV step moves f by 0.7 %)
SETTLE_SWEEP = 2.0    # periods after the level shifter's delay: one settled a one-bit step to 2e-4 (tt); a three-bit step (band 3 to 4) needed two
EDGE = 50e-12         # band bits' edges


def bench_lines(c, vc, bits, options="", kick=True):
    """The bench circuit with vctrl = vc; `bits[b]` is a DC level or a PWL string for bit b."""
    vdd, vddl = c.vdd, c.vddl
    lines = ["* vco bench, corner %s" % c.name, c.includes().rstrip(),
             "VDD vdd 0 %g" % vdd, "VDDV vddv 0 %g     ; the ring's own supply: its power alone" % vdd,
             "VDDL vddl 0 %g" % vddl,
             "VEN en0 0 %g" % vdd, "REN en0 en 1k",
             "XBIAS en ib_vco ib_cp ib_div ib_buf vdd 0 ptat",
             "XQCP ib_cp ib_cp qcpe 0 npn13G2 Nx=1    ; the pump's bias input stand-in (diode)",
             "XRCP qcpe 0 0 rppd w=1u l=7.5u",
             "XQD2 ib_div ib_div qd2e 0 npn13G2 Nx=1  ; divider cell 2's bias diode (as in div23cml): ib_div splits 50/50",
             "XRD2 qd2e 0 0 rppd w=1u l=15.2u"]
    for b in range(5):
        lines += ["VB%d bs%d 0 %s" % (b, b, bits[b]), "RB%d bs%d ba%d 1k" % (b, b, b),
                  "XLS%d ba%d bb%d bbn%d vddl vdd 0 ls" % (b, b, b, b),
                  "CBN%d bbn%d 0 5f     ; wire estimate on the unused complement" % (b, b)]
    lines += ["VC vcs 0 %g" % vc, "RC vcs vctrl 10k",
              "XVCO vctrl bb0 bb1 bb2 bb3 bb4 ib_vco ckp ckn vddv 0 vco",
              "RP pl 0 1k            ; p low: divide by 2", "RMI vdd mi 1k          ; mi inactive (high)",
              "XDIV ckp ckn pl mi fo fon mo mon ib_div vdd vddl 0 div23cml",
              "CF1 fo 0 40f          ; estimate of cell 2's clock input (four Nx=2 bases and wire)",
              "CF2 fon 0 40f",
              "XBUF ckp ckn ib_buf out vdd vddl 0 obuf",
              "COUT out 0 100f"]
    if kick:
        lines += ["VK kk 0 PWL(0 0 10p 0 30p 1)  ; the kick: 2 fC into ckp",
                  "CKK kk ckp 2f"]
    lines += [".options method=trap %s" % options]
    return lines


def deck(c, points, tag, nodeset=None, options="", vc=1.65, ic=False):
    """Per-point transients (the loop bench's presets): `points` (band, vctrl, step, stop, start)
    each run as one transient from its own operating point.  Without points the deck runs one
    operating point (band 0) and prints every node voltage."""
    lines = bench_lines(c, vc, [0.0] * 5, options)
    if ic:  # stage 1 held apart during the operating point: Newton's way out of ptat's trouble at ss
        lines.append(".ic v(xvco.c1p)=%g v(xvco.c1n)=%g" % (c.vdd - 0.2, c.vdd - 0.35))
    if nodeset:
        lines.append(".include %s" % nodeset)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if not points:
        lines += ["op", "print all > op_all.txt"]
    for i, (band, v, step, tstop, tstart) in enumerate(points):
        for b in range(5):
            lines.append("alter vb%d dc=%g" % (b, c.vddl if (band >> b) & 1 else 0.0))
        lines.append("alter vc dc=%g" % v)
        lines.append("save v(ckp) v(ckn) i(vddv)")
        lines.append("tran %.4g %.4g %.4g %.4g" % (step, tstop + 2 * SETTLE_NS * 1e-9, tstart + 2 * SETTLE_NS * 1e-9, step))
        lines.append("wrdata %s_%d.txt v(ckp) v(ckn) i(vddv)" % (tag, i))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_plan(c, vc, bands, counted=COUNTED_SWEEP):
    """Band schedule of one sweep at vctrl = vc: the bits' PWL strings, the time step, the stop
    time and each band's counting window (start, end).  The next band's bits change LS_MIN before
    a window ends (the level shifter has not yet switched); a window's periods after a change that
    came early are dropped (measure_sweep)."""
    ls = LS_DELAY_NS.get(c.name, 0.95) * 1e-9
    lsmin = LS_MIN_NS.get(c.name, 0.2) * 1e-9
    tps = [period_ns(b, c.name, vc) * 1e-9 for b in bands]
    step = 0.93 * min(tps) / STEPS_PER_PERIOD    # 0.93: a corner up to 7 % faster than the estimate
    t = 0.0
    wins, switch = [], []
    for k, (b, tp) in enumerate(zip(bands, tps)):
        if k == 0:
            w0 = START_NS * 1e-9 + 6 * tp    # the kick's 2 fC grows to full swing in 3 (band 0) to 7 (band 31) periods
        else:
            switch.append(t - lsmin)
            w0 = t - lsmin + EDGE + ls + SETTLE_SWEEP * tp
        w1 = w0 + (counted + 0.9) * tp / 0.9    # room for a corner up to 10 % slower than the estimate
        wins.append((w0, w1))
        t = w1
    bits = []
    for bit in range(5):
        lv = [c.vddl if (b >> bit) & 1 else 0.0 for b in bands]
        pts = ["0 %g" % lv[0]]
        for k in range(1, len(bands)):
            if lv[k] != lv[k - 1]:
                pts.append("%.6g %g %.6g %g" % (switch[k - 1], lv[k - 1], switch[k - 1] + EDGE, lv[k]))
        if len(pts) == 1:
            pts.append("1 %g" % lv[0])
        bits.append("PWL(%s)" % " ".join(pts))
    return bits, step, t, wins


def sweep_deck(c, sweeps, tag, nodeset, ic=False):
    """One deck running several sweeps (vc, bands) in turn; each a transient after its own
    operating point.  The bits' sources are PWL, so each sweep is a deck card of its own: the
    sweeps share one circuit through `alter` of vc and of the bits' PWL."""
    plans = [sweep_plan(c, vc, bands, n) for vc, bands, n in sweeps]
    lines = bench_lines(c, sweeps[0][0], plans[0][0])
    if ic:
        lines.append(".ic v(xvco.c1p)=%g v(xvco.c1n)=%g" % (c.vdd - 0.2, c.vdd - 0.35))
    lines.append(".include %s" % nodeset)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for i, ((vc, bands, n), (bits, step, tstop, wins)) in enumerate(zip(sweeps, plans)):
        if i:
            for b in range(5):
                lines.append("alter @vb%d[pwl] = [ %s ]" % (b, bits[b][4:-1]))
        lines.append("alter vc dc=%g" % vc)
        lines.append("save v(ckp) v(ckn) i(vddv)")
        lines.append("tran %.4g %.4g 0 %.4g" % (step, tstop, step))
        lines.append("wrdata %s_%d.txt v(ckp) v(ckn) i(vddv)" % (tag, i))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", plans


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


def supply_sweep(c, opdir, vc=1.65):
    """A DC point by continuation: vdd (with the ring's supply and ptat's enable tied to it) swept
    from 0 V in 35 steps, each Newton solve starting from the last; its end as .nodeset lines."""
    lines = bench_lines(c, vc, [0.0] * 5, kick=False)
    for src, new in (("VDDV vddv 0", "VDDV vddv vdd 0"), ("VEN en0 0", "VEN en0 vdd 0")):
        k = [i for i, l in enumerate(lines) if l.startswith(src + " ")][0]
        lines[k] = new
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "dc VDD 0 %g %g" % (c.vdd, c.vdd / 35.0), "wrdata dc.txt all", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "vco_dc", opdir, timeout_s=120)
    path = os.path.join(opdir, "dc.txt")
    names = open(path).readline().split()
    last = np.loadtxt(path, skiprows=1, ndmin=2)[-1]
    if abs(last[0] - c.vdd) > 1e-3:
        raise spice.SimError("supply sweep stopped at %.3f V" % last[0])
    vals = [(n, v) for n, v in zip(names[1:], last[1:])
            if "#" not in n and not n.startswith("@") and n.count(".") <= 1 and n != "v-sweep"]
    ns = os.path.join(opdir, "dc_nodeset.inc")
    with open(ns, "w") as f:
        for k in range(0, len(vals), 8):
            f.write(".nodeset " + " ".join("v(%s)=%.6g" % nv for nv in vals[k:k + 8]) + "\n")
    return ns


def first_op(c, opdir, vc=1.65):
    """The corner's operating point (band 0, vctrl = vc); its node voltages become the .nodeset
    of every sweep's operating point.  Newton is fragile here: ptat's start-up device stops it at
    ss unless stage 1 is held apart (.ic), and the held stage stops it at ff; a failing attempt
    runs minutes, so each is cut at 90 s (a good one takes under 30 s).  Returns the nodeset's
    path and whether the hold (.ic) was needed, which the sweeps then use as well.  Tried in
    turn: plain, held, and guided by a supply sweep's end (supply_sweep)."""
    err = None
    for ic, guide in ((False, False), (True, False), (False, True)):
        try:
            ns = supply_sweep(c, opdir, vc) if guide else None
            spice.run(deck(c, [], "op", vc=vc, ic=ic, nodeset=ns), "vco_op", opdir, timeout_s=90)
        except (spice.SimError, subprocess.TimeoutExpired) as e:
            err = e
            continue
        out = os.path.join(opdir, "nodeset.inc")
        write_nodeset(os.path.join(opdir, "op_all.txt"), out)
        return out, ic
    raise spice.SimError("no operating point at %s: %s" % (c.name, err))


def freq_window(t, x, w0, w1, counted):
    """Frequency from the rising crossings inside (w0, w1): the longest run of periods within
    0.4 % of the window's median period (drops a ring still starting and a next band that came
    early: adjacent bands are 1.5 % or more apart); None if fewer than `counted` periods."""
    tc = spice.crossings(t, x, 0.0, rising=True)
    tc = tc[(tc >= w0) & (tc <= w1)]
    if len(tc) < counted + 1:
        return None, tc
    p = np.diff(tc)
    ok = np.abs(p / np.median(p) - 1.0) < 0.004
    best, i = (0, 0), 0
    while i < len(p):
        if ok[i]:
            j = i
            while j < len(p) and ok[j]:
                j += 1
            if j - i > best[1] - best[0]:
                best = (i, j)
            i = j
        else:
            i += 1
    if best[1] - best[0] < counted:
        return None, tc
    tc = tc[best[0]:best[1] + 1]
    return (len(tc) - 1) / (tc[-1] - tc[0]), tc


def measure(path, vdd, counted=COUNTED):
    """Frequency, power and differential swing of a per-point transient (the last `counted`
    periods); frequency None if the ring does not oscillate."""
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


def measure_sweep(path, vdd, bands, wins, counted):
    """Per band of a sweep: (f, power, single-ended swing) or (None, None, swing)."""
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    t, x, i = a[:, 0], a[:, 1] - a[:, 2], a[:, 3]
    out = []
    for b, (w0, w1) in zip(bands, wins):
        f, tc = freq_window(t, x, w0, w1, counted)
        m = (t >= w0) & (t <= w1)
        sw = float(np.ptp(x[m])) / 2.0 if m.any() else 0.0
        if f is None or sw < 0.05:
            out.append((None, None, sw))
            continue
        m = (t >= tc[0]) & (t <= tc[-1])
        p = -np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]) * vdd
        out.append((f, p, sw))
    return out


def slope_pairs():
    """(centre, low, high) vctrl of each local slope."""
    out = []
    for v in SLOPE_V:
        lo, hi = max(VWIN[0], v - DV), min(VWIN[1], v + DV)
        if hi - lo < DV * 1.5:
            lo, hi = (VWIN[0], VWIN[0] + 2 * DV) if v < 1.65 else (VWIN[1] - 2 * DV, VWIN[1])
        out.append((v, round(lo, 4), round(hi, 4)))
    return out


def main():
    c = spice.Corner()
    t0 = time.time()
    groups = [list(range(g, g + 8)) for g in range(0, 32, 8)]
    main_sweeps = [(v, g, COUNTED_SWEEP) for v in VMAIN for g in groups]
    # both points of a local slope come from the same kind of run (one band, its own time step):
    # the grid's 8-band sweeps differ from it by about 5e-4 in frequency (time step)
    svals = sorted({x for _, lo, hi in slope_pairs() for x in (lo, hi)})
    slope_sweeps = [(v, [b], COUNTED_LOCAL) for v in svals for b in SLOPE_BANDS]   # one band each: its own time step
    abs_sweep = [(c.vdd, [0], COUNTED_LOCAL)]
    sweeps = main_sweeps + slope_sweeps + abs_sweep
    # one operating point of this corner (band 0, vctrl 1.65 V): its node voltages guide every
    # sweep's operating point (.nodeset)
    opdir = os.path.join(c.dir, "vco_op")
    ns, ic = first_op(c, opdir)
    jobs = max(1, int(os.environ.get("VARSYN_JOBS", "2")))
    # balance the decks by simulated periods (about the time steps)
    cost = [sweep_plan(c, v, bands, n)[2] / sweep_plan(c, v, bands, n)[1] for v, bands, n in sweeps]
    decks = [[] for _ in range(jobs)]
    load = [0.0] * jobs
    for k in sorted(range(len(sweeps)), key=lambda k: -cost[k]):
        j = int(np.argmin(load))
        decks[j].append(k)
        load[j] += cost[k]
    work, plans = [], []
    for j, ks in enumerate(decks):
        folder = os.path.join(c.dir, "vco_%d" % j)
        os.makedirs(folder, exist_ok=True)
        spice.write_spiceinit(folder)
        text, pl = sweep_deck(c, [sweeps[k] for k in ks], "s%d" % j, ns, ic)
        work.append((text, "vco_%d" % j, folder))
        plans.append(pl)
    spice.run_many(work, workers=jobs)

    res, loc, bad, swings = {}, {}, [], []
    for j, ks in enumerate(decks):
        folder = os.path.join(c.dir, "vco_%d" % j)
        for i, k in enumerate(ks):
            vc, bands, n = sweeps[k]
            wins = plans[j][i][3]
            for b, (f, p, sw) in zip(bands, measure_sweep(os.path.join(folder, "s%d_%d.txt" % (j, i)),
                                                          c.vdd, bands, wins, n)):
                if f is None:
                    bad.append((b, vc, sw))
                elif n == COUNTED_LOCAL and vc <= VWIN[1] + 1e-9:
                    loc[(b, round(vc, 4))] = f
                else:
                    res[(b, round(vc, 4))] = (f, p)
                    if vc <= VWIN[1] + 1e-9:
                        swings.append((sw, b, vc))
    with open(os.path.join(c.dir, "tuning.csv"), "w") as fh:
        fh.write("band,vctrl_v,f_ghz,power_mw\n")
        for (band, v), (f, p) in sorted(res.items()):
            fh.write("%d,%.4f,%.6f,%.4f\n" % (band, v, f / 1e9, p * 1e3))
    with open(os.path.join(c.dir, "local.csv"), "w") as fh:
        fh.write("band,vctrl_v,f_ghz\n")
        for (band, v), f in sorted(loc.items()):
            fh.write("%d,%.4f,%.6f\n" % (band, v, f / 1e9))
    if bad:
        for band, v, sw in bad:
            print("no oscillation: band %d vctrl %.3f (single-ended swing %.3f V)" % (band, v, sw))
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
        for v, lo_v, hi_v in slope_pairs():
            f0, f1 = loc[(band, lo_v)], loc[(band, hi_v)]
            kv.append(100.0 * (f1 - f0) / (hi_v - lo_v) / (0.5 * (f0 + f1)))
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
    print("# operating points %s" % ("with stage 1 held apart (.ic)" if ic else "without a hold"))
    print("# corner %s: %d points, worst overlap pair %d/%d, largest step %d/%d, power at band %d "
          "vctrl %.2f (%.3f GHz), %.0f s" % (c.name, len(res), int(np.argmin(ov)), int(np.argmin(ov)) + 1,
                                             int(np.argmax(steps)), int(np.argmax(steps)) + 1, near[0],
                                             near[1], res[near][0] / 1e9, time.time() - t0))
    sw = min(swings)
    print("# least single-ended swing at ckp/ckn (window): %.3f V (band %d, vctrl %.3f)" % sw)
    print("# local Kvco/f (%%/V) in bands %s at %s V: %s" % (
        SLOPE_BANDS, " ".join("%.3f" % v for v in SLOPE_V), " ".join("%.2f" % k for k in kv)))
    print("# period estimate / measured at vctrl 1.65: %s" % " ".join(
        "%.2f" % (period_ns(b, c.name, 1.65) * mid[b] * 1e-9) for b in range(0, 32, 4)))


if __name__ == "__main__":
    try:
        main()
        spice.cost()
    except spice.SimError as e:
        print(str(e), file=sys.stderr)
        sys.exit(2)
