"""Block measurements for the model, at the corner that signoff asked for (schematic, ngspice).

Everything here runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in the model bench's own folder;
nothing is read from another bench's results.

  ring(c, folder)    the ring with its bias, level shifters and real loads (the oscillator bench's
                     circuit: benches/vco.py bench_lines, sweep_deck, measure_sweep): f against
                     VCTRL at RING_V (five points across the control window 1.0..2.3 V) in bands
                     RING_BANDS, bands RING_TOP at vdd too, bands RING_SHAPE at 1.65 V, and a
                     check point off the fit's points.  One guided operating point of the corner
                     (a power-up in the slowest band guides Newton), then eighteen sweeps, each one
                     transient at one VCTRL (one band, or bands 24 and 31: b0..b2 switched on)
                     after its own operating point; two periods counted a band.  An operating
                     point costs about 8 s of CPU at ss (source stepping) and a VCTRL step inside
                     a transient takes 15 to 20 ns to settle (the tuning's mirror and replica
                     lines), which sets the sweeps.
  pump(c, folder)    the pump with its bias (the pump bench's circuit, benches/cp.py): up, down
                     and offset currents for every code at out = 1.65 V, from pulses.
  filter_rc(c, folder)  the filter (lf, hold off) with the pump on its input node and the ring's
                     tuning device on VCTRL: two AC probes give the two-port's admittances, from
                     which R1, C1, C2, R3 and C3 are fitted, each C the total at its node.

Each returns a dict and writes a CSV of what it measured into its folder.  Any failed
simulation raises spice.SimError.
"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spice  # noqa: E402
import vco  # noqa: E402
import cp as cpbench  # noqa: E402

# ---------------------------------------------------------------------------------------------
# the ring
# ---------------------------------------------------------------------------------------------
RING_BANDS = (0, 16, 31)                     # the bank's ends and middle (model/fit.py)
RING_V = (1.0, 1.325, 1.65, 1.975, 2.3)      # five points across the control window
RING_TOP = (0,)                              # measured at VCTRL = vdd too: the ring's absolute maximum
RING_SHAPE = (8, 24)                         # at V_MID too: the bank's delay against the band code
RING_CHECK = ((8, 2.3),)                     # off the fit's points: checks it
RING_COUNTED = 2                             # periods counted a band (scatter about 4e-4, vco bench)
RING_KICK_V = 0.3          # from a DC state: stage 1 held apart by 0.3 V, steady within 4 periods (tt)
RING_GROWTH = 4.0          # periods before the count (from the balanced point and a 2 fC kick: 6)
V_MID = 1.65
# A band step inside a sweep only ever switches b0..b2 on: an on bit's plate is pulled to vss
# through its switch in picoseconds, while an off bit's plate leaks its turn-off charge through
# the rhigh pull-down (up to 7.4 ns, blocks/vco.sp); and b3's and b4's wide switches reach the bank
# through the level shifter so late that band 8 (16) was still 9 % (6 %) slow 2 ns (3.2 ns) after
# its bits changed at ss, where a step of b0..b2 had settled (band 24 to 31).
RING_SWEEPS = tuple((v, bands) for v in (1.0, 1.325, 1.975) for bands in ((0,), (16,), (31,))) + (
    (V_MID, (0,)), (V_MID, (8,)), (V_MID, (16,)), (V_MID, (24, 31)),
    (2.3, (0,)), (2.3, (8,)), (2.3, (16,)), (2.3, (31,)), ("vdd", (0,)))
RING_START = 36e-9        # the guide's power-up: supplies in 1 ns, the bias settles in 18 to 27 ns
                          # (ptat bench), the ring follows
RING_START_BAND = 31      # the guide runs in the slowest band at 1.0 V: the fewest time points
RING_START_AVG = 6        # periods averaged into the guide's node voltages
# Operating points: Newton from the guide converges at tt; at ss it fails (an HBT's temperature
# limiter gets NaN), and there gmin stepping fails too before source stepping converges: 34 s of
# CPU for one point against 12 s with gmin stepping off, 8 s with the first Newton skipped as
# well.  At tt source stepping fails where Newton alone is enough.  So the corner's own operating
# point tries Newton and then source stepping, and the sweeps skip straight to source stepping
# only where that point needed it.
RING_OP_OPTIONS = "gminsteps=0"
RING_SRC_OPTIONS = "gminsteps=0 noopiter"


def ring_points(c):
    """(band, vctrl) points measured at this corner: 19."""
    return [(b, round(c.vdd if v == "vdd" else v, 4)) for v, bands in RING_SWEEPS for b in bands]


# Nodes whose DC level follows the band: the bits' sources, level shifters and their outputs, and
# the bank's plates (blocks/vco.sp: x<stage><side><bit>).  They are left out of the .ic, so each
# band's operating point solves them with the band's bits while every other node is held at the
# DC sweep's state: band 16 started from band 0's plates ran 0.6 % fast after 14 periods.
BAND_NODES = re.compile(r"^(bs\d|ba\d|bb\d|bbn\d|xls\d\..*|xvco\.x[123][pn]\d.*)$")


SUPPLY_STEPS = 35     # continuation steps a unit of the sweep (the supplies' ramp, then each VCTRL step)


class _DCStop(spice.SimError):
    """The continuation sweep stopped: no DC states from 0 V at this corner."""


def _dc_states(c, folder, vs):
    """The circuit's DC state at every VCTRL in vs (band 0), by continuation alone: one DC sweep of
    a level kx that first raises every supply, the bias enable and VCTRL from 0 V (kx 0 to 1),
    then moves VCTRL through every point
    (kx = 1 + j: up to the highest, then down).  Newton from any guess fails at ss (an HBT's
    temperature limiter gets NaN in the first iteration, even from the solution's own node
    voltages), so there is no operating point to start from but 0 V.  Each state is written as .ic
    lines of every node but the band's.  Where the sweep stops (ff, -40 C: the bias's start-up
    folds as its supply rises), ring() measures point by point instead (_ring_by_sweeps)."""
    up = sorted(v for v in vs if v > V_MID + 1e-9)
    dn = sorted((v for v in vs if v < V_MID - 1e-9), reverse=True)
    path = [V_MID] + up + dn
    pw = ", ".join("%d, %.6g" % (k + 1, v) for k, v in enumerate(path))
    ramp = "min(v(kx), 1)"
    new = {"VDD ": "BDD vdd 0 V = %g * %s" % (c.vdd, ramp),
           "VDDV ": "BDDV vddv 0 V = %g * %s" % (c.vdd, ramp),
           "VDDL ": "BDDL vddl 0 V = %g * %s" % (c.vddl, ramp),
           "VEN ": "BEN en0 0 V = %g * %s" % (c.vdd, ramp),
           "VC ": "BVC vcs 0 V = pwl(v(kx), 0, 0, %s)" % pw}
    lines, done = [], set()
    for l in vco.bench_lines(c, V_MID, ["0"] * 5):
        k = [p for p in new if l.startswith(p)]
        if k:
            lines.append(new[k[0]])
            done.add(k[0])
        else:
            lines.append(l)
    if done != set(new):
        raise spice.SimError("ring: the oscillator bench's sources %s were not found" % sorted(set(new) - done))
    lines += ["VKX kx 0 0", ".control", "set wr_singlescale", "set wr_vecnames",
              "dc VKX 0 %d %.6g" % (len(path), 1.0 / SUPPLY_STEPS),
              "wrdata dcv.txt all", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "ring_dc", folder)
    path_f = os.path.join(folder, "dcv.txt")
    names = open(path_f).readline().split()
    a = np.loadtxt(path_f, skiprows=1, ndmin=2)
    out = {}
    for j, v in enumerate(path):
        r = [int(np.argmin(np.abs(a[:, 0] - (j + 1))))]
        if abs(a[r[0], 0] - (j + 1)) > 1e-3:
            raise spice.SimError("ring: the DC sweep has no state at VCTRL %.3f V" % v)
        vals = [(n, a[r[0], i]) for i, n in enumerate(names)
                if i and n not in ("v-sweep", "kx") and "#" not in n and "(" not in n
                and not n.startswith("@") and not BAND_NODES.match(n)]
        held = dict(vals)
        if RING_KICK_V:
            # stage 1 held apart in the operating point: the ring starts near full swing
            cm = 0.5 * (held["xvco.c1p"] + held["xvco.c1n"])
            held["xvco.c1p"], held["xvco.c1n"] = cm + RING_KICK_V / 2, cm - RING_KICK_V / 2
            vals = list(held.items())
        path_ic = os.path.join(folder, "ic_%d.inc" % j)
        with open(path_ic, "w") as fh:
            for i in range(0, len(vals), 8):
                fh.write(".ic " + " ".join("v(%s)=%.9g" % nv for nv in vals[i:i + 8]) + "\n")
        out[round(v, 4)] = path_ic
    return out


def _window(c, band, v, counted):
    """(step, tstop, w0, w1) of a point started from its operating point (the VCTRL's DC state
    held, the band's nodes solved): the kick starts the ring; the window starts after the kick's
    growth (stage 1 held apart by RING_KICK_V in the operating point: steady to 1e-4 in period
    from the fourth period on, tt)."""
    tp = vco.period_ns(band, c.name, v) * 1e-9
    step = 0.93 * tp / vco.STEPS_PER_PERIOD
    w0 = RING_GROWTH * tp / 0.85           # the estimate is within 15 % (ss: band 0 ran 9 % slower)
    w1 = w0 + (counted + 1.2) * tp / 0.8
    return step, w1, w0, w1


def _ring_from_dc(c, folder, points, workers):
    """f(band, vctrl) in Hz at every (band, vctrl) of `points` (default ring_points(c)).
    The DC state at each VCTRL by continuation from 0 V (_dc_states), then one
    transient a point from its operating point with every node but the band's held at that
    state (.ic: Newton solves only the band's nodes), the points of one VCTRL in one deck;
    frequencies from the longest steady run of periods in the window (vco.freq_window)."""
    opdir = os.path.join(folder, "op")
    os.makedirs(opdir, exist_ok=True)
    vs = sorted({round(v, 4) for _, v in points})
    try:
        ics = _dc_states(c, opdir, vs)
    except spice.SimError as e:
        raise _DCStop(str(e))
    decks = []
    for v in vs:
        bands = [b for b, vv in points if round(vv, 4) == v]
        lines = vco.bench_lines(c, v, ["0"] * 5)
        lines += [".include %s" % ics[v], ".control", "set wr_singlescale", "set wr_vecnames"]
        wins = []
        for i, b in enumerate(bands):
            step, tstop, w0, w1 = _window(c, b, v, RING_COUNTED)
            wins.append((w0, w1))
            for bit in range(5):
                lines.append("alter vb%d dc=%g" % (bit, c.vddl if (b >> bit) & 1 else 0.0))
            lines += ["save v(ckp) v(ckn)", "tran %.4g %.4g 0 %.4g" % (step, tstop, step),
                      "wrdata p_%d.txt v(ckp) v(ckn)" % i, "destroy all"]
        lines += [".endc", ".end"]
        sub = os.path.join(folder, "v%.3f" % v)
        os.makedirs(sub, exist_ok=True)
        spice.write_spiceinit(sub)
        decks.append(("\n".join(lines) + "\n", "ring", sub, bands, wins,
                      sum((w[1] / _window(c, b, v, 1)[0]) for b, w in zip(bands, wins))))
    order = sorted(decks, key=lambda d: -d[5])
    spice.run_many([d[:3] for d in order], workers=workers)
    f, bad = {}, []
    for text, name, sub, bands, wins, _ in decks:
        v = float(os.path.basename(sub)[1:])
        v = min(vs, key=lambda x: abs(x - v))
        for i, (b, (w0, w1)) in enumerate(zip(bands, wins)):
            a = np.loadtxt(os.path.join(sub, "p_%d.txt" % i), skiprows=1, ndmin=2)
            t, x = a[:, 0], a[:, 1] - a[:, 2]
            fr, _ = vco.freq_window(t, x, w0, w1, RING_COUNTED)
            sw = float(np.ptp(x[t >= w0])) / 2 if np.any(t >= w0) else 0.0
            if fr is None or sw < 0.05:
                bad.append((b, v, sw))
            else:
                f[(b, v)] = fr
    return _ring_result(folder, points, f, bad)


def _guide(c, folder):
    """Power-up from rest (uic) in band RING_START_BAND at VCTRL 1.0 V to RING_START, 50 steps a
    period; every node averaged over the last RING_START_AVG periods as .nodeset lines (the
    devices' thermal nodes too: left at 0 V, one sent an HBT's temperature limiter NaN).  A guide
    for Newton: the bias is running, the ring near its balanced point."""
    tp = vco.period_ns(RING_START_BAND, c.name, 1.0) * 1e-9
    step = 0.93 * tp / vco.STEPS_PER_PERIOD
    bits = ["%g" % (c.vddl if (RING_START_BAND >> b) & 1 else 0.0) for b in range(5)]
    lines = vco.bench_lines(c, 1.0, bits, kick=5e-9, ramp=1e-9)
    t0 = RING_START - (RING_START_AVG + 2) * tp / 0.85
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "tran %.4g %.4g %.4g %.4g uic" % (step, RING_START, t0, step),
              "wrdata guide_all.txt all", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "guide", folder)
    path = os.path.join(folder, "guide_all.txt")
    names = open(path).readline().split()
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    os.remove(path)
    col = {n: k for k, n in enumerate(names)}
    t = a[:, 0]
    tc = spice.crossings(t, a[:, col["ckp"]] - a[:, col["ckn"]], 0.0, rising=True)
    if len(tc) < RING_START_AVG + 1:
        raise spice.SimError("ring: the ring does not run %.0f ns after the power-up (%d periods)"
                             % (RING_START * 1e9, max(0, len(tc) - 1)))
    m = (t >= tc[-RING_START_AVG - 1]) & (t <= tc[-1])
    vals = [(n, float(np.trapezoid(a[m, k], t[m]) / (t[m][-1] - t[m][0]))) for n, k in col.items()
            if k and "#" not in n and not n.startswith("@") and "(" not in n]
    ns = os.path.join(folder, "guide_nodeset.inc")
    with open(ns, "w") as fh:
        for k in range(0, len(vals), 8):
            fh.write(".nodeset " + " ".join("v(%s)=%.6g" % nv for nv in vals[k:k + 8]) + "\n")
    return ns


def _first_op(c, folder):
    """The corner's operating point (band 0, VCTRL 1.65 V), guided by _guide; its node voltages in
    folder/nodeset.inc guide every sweep's operating point (and the loop bench's run A, which reads
    the bias's nodes from there).  Newton, then source stepping; where both fail, ngspice's own
    sequence (gmin stepping first), then stage 1 held apart.  Returns the nodeset's path, whether
    stage 1 was held, and the options for the sweeps' operating points."""
    guide = _guide(c, folder)
    err = None
    for opts, held in ((RING_OP_OPTIONS, False), ("", False), ("", True)):
        try:
            log, _ = spice.run(vco.deck(c, [], "op", nodeset=guide, options=opts, ic=held),
                               "ring_op", folder)
        except spice.SimError as e:
            err = e
            continue
        out = os.path.join(folder, "nodeset.inc")
        vco.write_nodeset(os.path.join(folder, "op_all.txt"), out)
        # the sweeps' guide: every node as .nodeset, and the bias block held at its solution
        # (.ic) while Newton solves the rest: from the corner's point alone band 16 at 2.3 V
        # found no operating point at tt (ptat's core, xqb), with any of the options
        bias = os.path.join(folder, "op_bias_held.txt")
        with open(bias, "w") as fh:
            fh.writelines(l for l in open(os.path.join(folder, "op_all.txt"))
                          if l.split("=")[0].strip().startswith(("xbias.", "ib_")))
        sweep_ns = os.path.join(folder, "sweep_guide.inc")
        with open(sweep_ns, "w") as fh:
            fh.write(open(out).read())
            vals = [l.split("=") for l in open(bias) if "=" in l and "#" not in l.split("=")[0]
                    and "(" not in l.split("=")[0] and not l.startswith("@")]
            vals = [(a.strip(), float(b)) for a, b in vals]
            for k in range(0, len(vals), 8):
                fh.write(".ic " + " ".join("v(%s)=%.6g" % nv for nv in vals[k:k + 8]) + "\n")
        src = opts == RING_OP_OPTIONS and "Source stepping completed" in log
        return sweep_ns, held, (RING_SRC_OPTIONS if src else "")
    raise spice.SimError("ring: no operating point at %s: %s" % (c.name, err))


def _ring_result(folder, points, f, bad):
    if bad:
        raise spice.SimError("ring: no frequency at %s" % ", ".join(
            "band %d vctrl %.3f (swing %.3f V)" % x for x in bad))
    with open(os.path.join(folder, "ring.csv"), "w") as fh:
        fh.write("band,vctrl_v,f_hz\n")
        for (b, v), fr in sorted(f.items()):
            fh.write("%d,%.4f,%.6e\n" % (b, v, fr))
    return {"points": points, "vctrl": sorted({round(v, 4) for _, v in points}), "f": f}


def _run_decks(jobs, workers):
    """spice.run_many, but a deck that fails does not stop the others: the set of failed decks'
    indices (their folders' names end in the index)."""
    import concurrent.futures as cf
    failed = set()
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(spice.run, *jb): int(jb[1].rsplit("_", 1)[1]) for jb in jobs}
        for fu, j in futs.items():
            try:
                fu.result()
            except spice.SimError:
                failed.add(j)
    return failed


def _ring_by_sweeps(c, folder, workers):
    """f(band, vctrl) in Hz at every point of RING_SWEEPS.  One guided operating point of the
    corner (_first_op), then each sweep of RING_SWEEPS is one transient (the oscillator bench's
    sweep, vco.sweep_deck: VCTRL held, the bands stepped by their bits' PWL, each band's window
    after the level shifter's delay and two periods) from its own operating point guided by the
    corner's; the sweeps share `workers` decks, balanced by time steps; frequencies from the
    longest steady run of periods in each window (vco.measure_sweep)."""
    os.makedirs(folder, exist_ok=True)
    ns, held, opts = _first_op(c, os.path.join(folder, "first_op"))
    sweeps = [(c.vdd if v == "vdd" else v, list(bands), RING_COUNTED) for v, bands in RING_SWEEPS]
    cost = [vco.sweep_plan(c, *sw)[2] / vco.sweep_plan(c, *sw)[1] for sw in sweeps]
    decks = [[] for _ in range(workers)]
    load = [0.0] * workers
    for k in sorted(range(len(sweeps)), key=lambda k: -cost[k]):
        j = int(np.argmin(load))
        decks[j].append(k)
        load[j] += cost[k]
    jobs, plans = [], []
    for j, ks in enumerate(decks):
        if not ks:
            continue
        sub = os.path.join(folder, "sweeps_%d" % j)
        os.makedirs(sub, exist_ok=True)
        spice.write_spiceinit(sub)
        text, pl = vco.sweep_deck(c, [sweeps[k] for k in ks], "r%d" % j, ns, held, options=opts)
        jobs.append((text, "sweeps_%d" % j, sub))
        plans.append((j, ks, pl))
    failed = _run_decks(jobs, workers)
    # a sweep whose operating point failed (band 16 at 2.3 V, tt, from the corner's guide) runs
    # again alone: stage 1 held apart, then the other operating-point options
    redo = [(j, i, k) for j, ks, pl in plans if j in failed for i, k in enumerate(ks)
            if not os.path.exists(os.path.join(folder, "sweeps_%d" % j, "r%d_%d.txt" % (j, i)))]
    retried = {}
    for j, i, k in redo:
        sub = os.path.join(folder, "retry_%d_%d" % (j, i))
        os.makedirs(sub, exist_ok=True)
        spice.write_spiceinit(sub)
        err = None
        for o, h in (("", True), (RING_OP_OPTIONS, held), (RING_SRC_OPTIONS, held)):
            text, pl1 = vco.sweep_deck(c, [sweeps[k]], "r", ns, h, options=o)
            try:
                spice.run(text, "retry", sub)
            except spice.SimError as e:
                err = e
                continue
            retried[(j, i)] = (os.path.join(sub, "r_0.txt"), pl1[0])
            print("# ring: the sweep at VCTRL %.3f V, bands %s, ran again alone (%s)"
                  % (sweeps[k][0], sweeps[k][1], "stage 1 held" if h else "options '%s'" % o))
            break
        else:
            raise spice.SimError("ring: the sweep at VCTRL %.3f V, bands %s: no operating point: %s"
                                 % (sweeps[k][0], sweeps[k][1], err))
    f, bad, points = {}, [], []
    for j, ks, pl in plans:
        sub = os.path.join(folder, "sweeps_%d" % j)
        for i, k in enumerate(ks):
            v, bl, n = sweeps[k]
            path, plan = retried.get((j, i), (os.path.join(sub, "r%d_%d.txt" % (j, i)), pl[i]))
            res = vco.measure_sweep(path, c.vdd, bl, plan[3], n)
            for b, (fr, _, sw) in zip(bl, res):
                points.append((b, round(v, 4)))
                if fr is None:
                    bad.append((b, v, sw))
                else:
                    f[(b, round(v, 4))] = fr
    return _ring_result(folder, points, f, bad)


def ring(c, folder, workers=None):
    """f(band, vctrl) in Hz at every point of ring_points(c): from the DC states of one
    continuation sweep where it gets through (_ring_from_dc: tt), else by the guided sweeps
    (_ring_by_sweeps: ss and ff, where the bias's start-up folds as the supplies rise)."""
    workers = workers or max(1, int(os.environ.get("VARSYN_JOBS", "2")))
    os.makedirs(folder, exist_ok=True)
    try:
        return _ring_from_dc(c, folder, ring_points(c), workers)
    except _DCStop as e:
        print("# ring: continuation from 0 V stopped (%s); guided sweeps instead"
              % str(e).splitlines()[0][:120])
        return _ring_by_sweeps(c, folder, workers)


# ---------------------------------------------------------------------------------------------
# the pump
# ---------------------------------------------------------------------------------------------
# One code's schedule (s): settle in state A, then up pulses of PUMP_W[0] and PUMP_W[1], then down
# pulses of the same widths, each followed by a gap in state A.  The effective current of a
# source is the difference of the two pulses' charges over the difference of their widths, so
# the charge that every pulse carries at its edges (switch feedthrough, charge sharing) cancels.
PUMP_SETTLE = 20e-9     # a code change: the pump's bias lines settle in about 20 ns
PUMP_W = (2e-9, 6e-9)   # pulse widths: the loop's are 1.6 ns (t_off) plus the reset time; the dummy
                        # holds for about 2 ns (blocks/cp.sp, XCD), longer ones disturb the pump
PUMP_GAP = 12e-9        # state A after each pulse: the dummy node returns to out
PUMP_EDGE = 0.1e-9      # up/down level edges (through 1 kohm, as the pump bench)
PUMP_STEP = 0.5e-9       # largest step; the solver takes short ones at the edges


def _pump_schedule():
    """[(t_start, kind, width)] for one code relative to its start, and the code's length."""
    t, ev = PUMP_SETTLE, []
    for kind in ("up", "dn"):
        for w in PUMP_W:
            ev.append((t, kind, w))
            t += w + PUMP_GAP
    return ev, t


def pump_deck(c):
    """The pump bench's circuit (benches/cp.py: pump, ptat, level shifters, out held at 1.65 V by
    the reading source) with its code and up/down sources made PWL: one transient walks the 16
    codes, each with up and down pulses of two widths.  The pump bench's 51 separate operating
    points each start from zero by gmin stepping (50 s at tt); a DC sweep fails as well, because
    in the static up and down states the dummy node rails (the current steered into it exceeds
    its buffer's 40 uA), which no pulse in the loop ever sees."""
    head = cpbench.deck(c).split(".control")[0].splitlines()
    ev, tcode = _pump_schedule()
    vdd, vddl = c.vdd, c.vddl
    pts = {"Vc%d" % i: ["0 %g" % (0.0)] for i in range(4)}
    for i in range(4):
        lv = [vddl if (k >> i) & 1 else 0.0 for k in range(16)]
        p = ["0 %g" % lv[0]]
        for k in range(1, 16):
            if lv[k] != lv[k - 1]:
                t = k * tcode
                p.append("%.6g %g %.6g %g" % (t, lv[k - 1], t + PUMP_EDGE, lv[k]))
        pts["Vc%d" % i] = p
    pul = {"up": [], "dn": []}
    for k in range(16):
        for t0, kind, w in ev:
            pul[kind].append((k * tcode + t0, w))

    def pulses(lst, lo, hi):
        p = ["0 %g" % lo]
        for t0, w in lst:
            p.append("%.6g %g %.6g %g %.6g %g %.6g %g" % (t0, lo, t0 + PUMP_EDGE, hi,
                                                       t0 + w, hi, t0 + w + PUMP_EDGE, lo))
        return p
    pts["Vup"], pts["Vupb"] = pulses(pul["up"], 0.0, vdd), pulses(pul["up"], vdd, 0.0)
    pts["Vdn"], pts["Vdnb"] = pulses(pul["dn"], 0.0, vdd), pulses(pul["dn"], vdd, 0.0)
    node = {"Vc%d" % i: "c%dl" % i for i in range(4)}
    node.update({"Vup": "upl", "Vupb": "upbl", "Vdn": "dnl", "Vdnb": "dnbl"})
    out, done = [], set()
    for line in head:
        name = line.split()[0] if line.strip() else ""
        if name in pts:
            out.append("%s %s 0 PWL(%s)" % (name, node[name], " ".join(pts[name])))
            done.add(name)
        else:
            out.append(line)
    if done != set(pts):
        raise spice.SimError("pump deck: the pump bench's sources %s were not found"
                             % sorted(set(pts) - done))
    tstop = 16 * tcode
    out += [".options method=trap", ".control", "set wr_singlescale",
            "save i(Vout)", "tran %g %.6g 0 %g" % (PUMP_STEP / 10, tstop, PUMP_STEP),
            "wrdata pump_tran.dat i(Vout)", "quit", ".endc", ".end"]
    return "\n".join(out) + "\n"


def pump(c, folder):
    """Up, down and offset current (A) of every code at out = 1.65 V.  i(Vout) reads -Ioff in
    state A (the pump bench's sign), taken over the settle's last 7 ns before the code's first
    pulse.  A pulse's charge is its current's integral above the state-A level of the 2 ns before
    it, from 0.2 ns before its rising edge to 1 ns after its falling one; Iup (Idn) is the
    difference of the two widths' charges over the difference of the widths, so the charge of the
    edges cancels.  `a_drift` is the largest move of the state-A current over a code's pulses, in
    Icp: the pump's offset current disturbed by the pulses (printed, not used)."""
    os.makedirs(folder, exist_ok=True)
    spice.run(pump_deck(c), "pump", folder)
    t, ys = spice.load_wrdata(os.path.join(folder, "pump_tran.dat"))
    i = ys[:, 0]
    ev, tcode = _pump_schedule()

    def mean(t0, t1):
        m = (t >= t0) & (t <= t1)
        return float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))
    rows, drift = [], 0.0
    for k in range(16):
        t0 = k * tcode
        ia = mean(t0 + PUMP_SETTLE - 8e-9, t0 + PUMP_SETTLE - 1e-9)
        q, base = {}, []
        for ts, kind, w in ev:
            tb = t0 + ts
            b = mean(tb - 2.2e-9, tb - 0.2e-9)
            base.append(b)
            m = (t >= tb - 0.2e-9) & (t <= tb + w + PUMP_EDGE + 1e-9)
            q[(kind, w)] = float(np.trapezoid(i[m] - b, t[m]))
        up = (q[("up", PUMP_W[1])] - q[("up", PUMP_W[0])]) / (PUMP_W[1] - PUMP_W[0])
        dn = -(q[("dn", PUMP_W[1])] - q[("dn", PUMP_W[0])]) / (PUMP_W[1] - PUMP_W[0])
        base.append(mean(t0 + tcode - 3e-9, t0 + tcode - 1e-9))
        drift = max(drift, max(abs(b - ia) for b in base) / (0.5 * (up + dn)))
        rows.append((k, up, dn, -ia))
    if any(r[1] <= 0 or r[2] <= 0 or r[3] <= 0 for r in rows):
        raise spice.SimError("pump: a current is not positive: %s" % rows)
    with open(os.path.join(folder, "pump.csv"), "w") as fh:
        fh.write("code,icp_up_a,icp_dn_a,ioff_a\n")
        for r in rows:
            fh.write("%d,%.6e,%.6e,%.6e\n" % r)
    return {"codes": rows, "a_drift": drift, "nominal_code": cpbench.NOM}


# ---------------------------------------------------------------------------------------------
# the filter
# ---------------------------------------------------------------------------------------------
FIT_BAND = (3e4, 3.2e7)      # Hz: the loop's zero (0.2 MHz) to past its poles (12, 20 MHz)


def filter_deck(c):
    """The pump bench's circuit with lf on the pump's output and the ring's tuning input on VCTRL.
    Port 1 (in) is driven by Vin (DC 1.65 V: the pump's operating point), port 2 (vctrl) by an AC
    current Ivc.  Run 1: Vin ac 1, Ivc ac 0; run 2: Vin ac 0, Ivc ac 1."""
    base = cpbench.deck(c)
    head = base.split(".control")[0]
    head = head.replace("Vout out 0 1.65", "").replace("Vout out 0 %g" % V_MID, "")
    lines = [head.rstrip(),
             "* the filter on the pump's output, hold off (hold low, holdb high, through 1 kohm)",
             "Vhold holds 0 0", "Rhold holds hold 1k", "Vholdb holdbs 0 {vdd}", "Rholdb holdbs holdb 1k",
             "Xlf out vctrl hold holdb vdd 0 lf",
             "* the ring's tuning input: its one device (blocks/vco.sp XMT, W/L 2u/0.9u, degenerated)",
             "XMT vsp vctrl vst 0 sg13_hv_nmos w=2u l=0.9u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
             "XRT vst 0 0 rppd w=1u l=145u", "Vsp vsp 0 {vdd-1.2}",
             "Vin out 0 dc %g ac 1" % V_MID,
             "Ivc 0 vctrl dc 0 ac 0",
             ".control", "set wr_singlescale",
             "ac dec 4 1k 100Meg",
             "wrdata ac1.dat i(Vin) v(vctrl)",
             "alter Vin ac = 0", "alter Ivc ac = 1",
             "ac dec 4 1k 100Meg",
             "wrdata ac2.dat i(Vin) v(vctrl)",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_rc(c, folder):
    """R1, C1, C2, R3, C3 of the filter at the corner, each C the total at its node (pump, hold
    switches, wires and the ring's tuning input included), from the two-port's admittances.
    With port 1 driven by a voltage and port 2 by a current:
      run 2 (I2 = 1, V1 = 0): V2 = 1/Y22, Y22 = 1/R3 + jw C3  (so R3 and C3)
      run 1 (V1 = 1, I2 = 0): I1 = Yb + (1 - V2)/R3, Yb = jw C2 + jw C1/(1 + jw R1 C1)
    R1, C1 and C2 fitted by least squares over 30 kHz to 32 MHz (the loop's band: below it and
    above it the rppd bodies' own capacitance bends the curves)."""
    os.makedirs(folder, exist_ok=True)
    spice.run(filter_deck(c), "lf_ac", folder)

    def load(path):
        a = np.loadtxt(path, ndmin=2)
        # columns: f, re(i), im(i), f, re(v), im(v)  (wr_singlescale keeps one scale: f re im re im)
        if a.shape[1] == 5:
            return a[:, 0], a[:, 1] + 1j * a[:, 2], a[:, 3] + 1j * a[:, 4]
        return a[:, 0], a[:, 1] + 1j * a[:, 2], a[:, 4] + 1j * a[:, 5]
    f1, i1, v21 = load(os.path.join(folder, "ac1.dat"))
    f2, i12, v22 = load(os.path.join(folder, "ac2.dat"))
    w = 2 * np.pi * f2
    y22 = 1.0 / v22
    r3 = float(np.median(1.0 / y22.real[(f2 >= 1e4) & (f2 <= 1e6)]))
    c3 = float(np.median(y22.imag[(f2 >= 1e5) & (f2 <= 3.2e7)] / w[(f2 >= 1e5) & (f2 <= 3.2e7)]))
    # the source's current into the node is -i(Vin) (ngspice: current into the + terminal)
    yb = -i1 - (1.0 - v21) / r3
    w1 = 2 * np.pi * f1
    # least squares over the loop's band (the rppd bodies' own capacitance bends both ends)
    band = (f1 >= FIT_BAND[0]) & (f1 <= FIT_BAND[1])
    wb, yq = w1[band], yb[band]

    def resid(x):
        r1_, c1_, c2_ = np.exp(x)
        z = 1j * wb * c2_ + 1j * wb * c1_ / (1 + 1j * wb * r1_ * c1_)
        e = z / yq - 1.0
        return np.concatenate([e.real, e.imag])
    x = np.log([1.0 / yb.real[-1], yb.imag[0] / w1[0], 1e-13 + 0.01 * yb.imag[0] / w1[0]])
    for _ in range(50):
        r = resid(x)
        jac = np.array([(resid(x + d) - r) / 1e-6 for d in np.eye(3) * 1e-6]).T
        dx = np.linalg.lstsq(jac, -r, rcond=None)[0]
        x = x + np.clip(dx, -1, 1)
        if np.max(np.abs(dx)) < 1e-9:
            break
    r1, c1, c2 = (float(v) for v in np.exp(x))
    out = {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}
    # the fit's residual over all frequencies
    zb = 1j * w1 * c2 + 1j * w1 * c1 / (1 + 1j * w1 * r1 * c1)
    out["fit_err"] = float(np.max(np.abs(zb / yb - 1)[band]))
    with open(os.path.join(folder, "filter.csv"), "w") as fh:
        fh.write("name,value\n")
        for k, v in out.items():
            fh.write("%s,%.6e\n" % (k, v))
    return out
