"""Block measurements for the model, at the corner that signoff asked for (schematic, ngspice).

Everything here runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in the model bench's own folder;
nothing is read from another bench's results.

  ring(c, folder)    the ring with its bias, level shifters and real loads (the oscillator bench's
                     circuit: benches/vco.py bench_lines): f against VCTRL at RING_V (five points
                     across the control window 1.0..2.3 V) in bands RING_BANDS, band 16 at three
                     of them, bands RING_SHAPE at 1.65 V, and a check point off the fit's points.
                     One guided operating point of the corner (a power-up in the slowest band
                     guides Newton), then twenty-seven transients, each at one band and VCTRL after
                     its own operating point, stage 1 held apart; two periods counted a band.  An operating point costs
                     about 7 s of CPU at ss (source stepping) and a VCTRL step inside a transient
                     takes 15 ns to settle (the tuning's mirror and replica lines), which sets
                     the sweeps.
  pump(c, folder)    the pump with its bias (the pump bench's circuit, benches/cp.py): up, down
                     and offset currents for every code at out = 1.65 V, from pulses.
  pump_loop(c, folder)  the PFD and the pump driving the filter, as in the loop: a period's charge
                     against the lag over t_off +- 2 oscillator periods, its slope and balance.
  filter_rc(c, folder)  the filter (lf, hold off) with the pump on its input node and the ring's
                     tuning device on VCTRL: two AC probes give the two-port's admittances, from
                     which R1, C1, C2, R3 and C3 are fitted, each C the total at its node.

Each returns a dict and writes a CSV of what it measured into its folder.  Any failed
simulation raises spice.SimError.
"""
import os
import re
import subprocess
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
RING_BANDS = (0, 31)                         # the bank's ends at every VCTRL point (model/fit.py)
RING_V = (1.0, 1.325, 1.65, 1.975, 2.3)      # five points across the control window
RING_MID = (16, (1.0, 1.65, 2.3))            # the middle band at three of them: its place between
                                             # the ends moves by 1e-3 of their span across the
                                             # window, linear in VCTRL to 4e-4 of its period
                                             # (model/fit.py interpolates it in between)
RING_SHAPE = (3, 4, 7, 8, 11, 12, 15, 19, 20, 23, 24, 27, 28)
                                             # at V_MID too: the bank's delay against the band
                                             # code, each side of every carry of b2 and above (a
                                             # cubic from band 0 to 8 missed band 7 by 1.9 % at
                                             # tt, one from 8 to 15 band 12 by 0.83 % at ff)
RING_CHECK = ((8, 2.3),)                     # off the fit's points: checks it
RING_COUNTED = 2                             # periods counted a band: a pair, as the period
                                             # alternates by 4e-4 from one to the next (trap)
RING_HOLD_V = 0.3          # stage 1's collectors held this far apart about their common mode in
                           # a sweep's operating point: the ring starts near full swing, without a
                           # kick's growth (with the whole DC state held where Newton solves it;
                           # with only stage 1 and the bias held it sent Newton into gmin stepping
                           # at tt, 3 to 10 s a point, so there every other node is held too)
RING_GROWTH = 4.0          # periods from the hold's release to the count: the third is within
                           # 3e-4 and the fourth within 1e-4 of the steady period (ss, band 31 at
                           # 1.0 V); from the kick (retries), vco.START_NS and 4 (band 0) to 7
                           # (band 31)
RING_EST = 0.05            # the windows allow a ring this much slower than vco.period_ns's estimate
                           # (the schematic lies within -4.6 to +1.0 % of it at tt, ss and ff);
                           # a window that counts too few periods runs again with RING_EST_RETRY
RING_EST_RETRY = 0.3
V_MID = 1.65
# One transient a point, each after its own operating point at its VCTRL: a VCTRL step inside a
# transient takes 11 ns to settle to 5e-3 and 15 ns to 5e-4 (ss, band 31: the tuning's mirror and
# replica lines), longer than an operating point even where that needs source stepping; a band
# step of b3 or b4 inside a transient reaches the bank through the level shifter late, and the ring
# then creeps to its period for more than 8 ns (band 0 to 16 at ss: still 0.2 % slow 8 ns after the
# bits changed).  Each transient's step is 50 a period of its own band: band 31 after band 24 in
# one transient (b0..b2 switched on, settled within the level shifter's delay and two periods) ran
# at band 24's step and 8e-4 faster (tt).
RING_SWEEPS = tuple(sorted({(v, (b,)) for v in RING_V for b in RING_BANDS}
                          | {(v, (RING_MID[0],)) for v in RING_MID[1]}
                          | {(V_MID, (b,)) for b in RING_SHAPE} | {(v, (b,)) for b, v in RING_CHECK}))
RING_START = 24e-9        # the guide's power-up: supplies in 1 ns, the bias settles in 18 to 27 ns
                          # (ptat bench), the ring follows; a guide for Newton only: from 20 and
                          # 26 ns Newton reached the same operating point at ff as from 36 ns
                          # (within 0.2 mV), and at ss source stepping reached it from 24 ns
RING_START_BAND = 31      # the guide runs in the slowest band at 1.0 V: the fewest time points
RING_START_AVG = 6        # periods averaged into the guide's node voltages
# Operating points: Newton from the guide converges at tt and ff; at ss it fails (an HBT's
# temperature limiter gets NaN in the first iteration, even from the solution's own node
# voltages), and there gmin stepping fails too before source stepping converges: 34 s of CPU for
# one point against 12 s with gmin stepping off, 7 s with the first Newton skipped as well.  At tt
# source stepping fails where Newton alone is enough.  So the corner's own operating point tries
# Newton and then source stepping, and the sweeps skip straight to source stepping only where that
# point needed it.  A start from a stored state does not serve (`uic`: the devices' inner nodes
# start at 0 V, and the first time point fails at ss).
# The DC states: one continuation from 0 V (every supply, then VCTRL) gets through at tt in about
# 4 s, where the power-up guide and the corner's operating point cost about 15 s; at ss and ff it
# stops as the supplies rise (the bias's start-up folds: 0.54 of the ramp at ss), after 100 s and
# 120 s of CPU (model bench runs of 2026-12-21, 01:39 and 01:45 UTC).  So it is tried only at the
# corners where it is known to get through, and a stop there falls back to the guided points.
RING_CONTINUATION = ("tt",)
SUPPLY_STEPS = 35     # continuation steps a unit of the sweep (the supplies' ramp, then each VCTRL step)
RING_OP_OPTIONS = "gminsteps=0"
RING_SRC_OPTIONS = "gminsteps=0 noopiter"
RING_OP_POINTS = {False: 150, True: 800}   # an operating point's cost in time points (Newton; source
                                           # stepping at ss: 7 s against 9 ms a time point)


def ring_points(c):
    """(band, vctrl) points measured at this corner: 16, one a transient."""
    return [(b, round(v, 4)) for v, bands in RING_SWEEPS for b in bands]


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


def _first_op(c, folder, first_try_only=False):
    """The corner's operating point (band 0, VCTRL 1.65 V), guided by _guide; its node voltages in
    folder/nodeset.inc guide every sweep's operating point (and the loop bench's run A, which reads
    the bias's nodes from there).  Newton, then source stepping; where both fail, Newton from the
    point at the nominal supply (vco.nominal_op), then ngspice's own sequence (gmin stepping
    first), then stage 1 held apart.  Returns the sweeps' guide (every node as .nodeset, the bias
    block held at its solution as .ic), the .ic of stage 1 held RING_HOLD_V apart about its common
    mode, whether source stepping was needed, and the options for the sweeps' operating points."""
    guide = _guide(c, folder)
    err = None
    tries = (("guided", RING_OP_OPTIONS, False), ("nominal", RING_OP_OPTIONS, False),
             ("plain", "", False), ("held", "", True))
    if first_try_only:
        tries = tries[:1]
    for how, opts, held in tries:
        # at ff with the cascoded divider cell Newton fails from the guide at 3.465 V and
        # converges at 3.3 V, from where the corner's point takes 18 iterations
        if how == "nominal" and c.vdd == vco.NOMINAL_VDD:
            continue
        try:
            ns = vco.nominal_op(c, folder, guide) if how == "nominal" else guide
            log, _ = spice.run(vco.deck(c, [], "op", nodeset=ns, options=opts, ic=held), "ring_op", folder)
        except (spice.SimError, subprocess.TimeoutExpired) as e:
            err = e
            continue
        op_all = os.path.join(folder, "op_all.txt")
        out = os.path.join(folder, "nodeset.inc")
        vco.write_nodeset(op_all, out)
        # the sweeps' guide: every node as .nodeset, and the bias block held at its solution
        # (.ic) while Newton solves the rest: from the corner's point alone band 16 at 2.3 V
        # found no operating point at tt (ptat's core, xqb), with any of the options
        vals = _op_values(op_all)
        bias = sorted((n, v) for n, v in vals.items() if n.startswith(("xbias.", "ib_")))
        sweep_ns = os.path.join(folder, "sweep_guide.inc")
        with open(sweep_ns, "w") as fh:
            fh.write(open(out).read())
            for k in range(0, len(bias), 8):
                fh.write(".ic " + " ".join("v(%s)=%.6g" % nv for nv in bias[k:k + 8]) + "\n")
        cm = 0.5 * (vals["xvco.c1p"] + vals["xvco.c1n"])
        hold = os.path.join(folder, "hold.inc")
        with open(hold, "w") as fh:
            fh.write(".ic v(xvco.c1p)=%.6g v(xvco.c1n)=%.6g\n"
                     % (cm + 0.5 * RING_HOLD_V, cm - 0.5 * RING_HOLD_V))
        src = how == "guided" and "Source stepping completed" in log
        return sweep_ns, hold, src, (RING_SRC_OPTIONS if src else "")
    raise spice.SimError("ring: no operating point at %s: %s" % (c.name, err))


def _sweep_plan(c, vc, bands, est=RING_EST, hold=False):
    """One sweep at VCTRL vc, the ring started from its operating point (stage 1 held apart, or a
    kick): the bits' PWL strings, the time step (50 steps in 0.93 of the shortest estimated
    period), the stop time and each band's counting window (start, end).  The first window opens
    after the ring's growth (RING_GROWTH); a later band's bits change LS_MIN before the last window
    ends (the level shifter has not switched yet), and its window opens after the level shifter's delay
    (1.6x where b2 changes: its six 6 um switches are the slowest edge) and SETTLE_SWEEP periods.
    Every window holds RING_COUNTED + 1 periods of a ring `est` slower than its estimate."""
    tps = [vco.period_ns(b, c.name, vc) * 1e-9 for b in bands]
    ls = vco.LS_DELAY_NS.get(c.name, 0.95) * 1e-9
    lsmin = vco.LS_MIN_NS.get(c.name, 0.2) * 1e-9
    step = 0.93 * min(tps) / vco.STEPS_PER_PERIOD
    t, wins, switch = 0.0, [], []
    for k, (b, tp) in enumerate(zip(bands, tps)):
        tq = tp / (1.0 - est)
        if k == 0 and hold:
            w0 = RING_GROWTH * tq
        elif k == 0:
            w0 = vco.START_NS * 1e-9 + (RING_GROWTH + 3.0 * b / 31) * tq
        else:
            switch.append(t - lsmin)
            lsk = ls * (1.6 if ((b ^ bands[k - 1]) >> 2) & 1 else 1.0)
            if (b ^ bands[k - 1]) & 0b11000 or b < bands[k - 1]:
                raise ValueError("ring sweep %s: only b0..b2 may switch on inside a sweep" % (bands,))
            w0 = t - lsmin + vco.EDGE + lsk + vco.SETTLE_SWEEP * tq
        w1 = w0 + (RING_COUNTED + 1) * tq + 2 * step
        wins.append((w0, w1))
        t = w1
    return vco.band_bits(c, bands, switch), step, t, wins


def _sweep_deck(c, sweeps, tag, incs, options, hold, est=RING_EST):
    """One deck running sweeps (vc, bands) in turn, each a transient after its own operating
    point, with the files `incs` included (.nodeset guides and .ic holds); stage 1 held apart
    there where `hold` (else the kick starts the ring); the band's bits given from the start
    (PWL).  The sweeps share one circuit through `alter` of vc and of the bits' PWL.  Returns the
    text and each sweep's plan."""
    plans = [_sweep_plan(c, vc, bands, est, hold) for vc, bands in sweeps]
    lines = vco.bench_lines(c, sweeps[0][0], plans[0][0], options, kick=not hold)
    lines += [".include %s" % i for i in incs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for i, ((vc, bands), (bits, step, tstop, wins)) in enumerate(zip(sweeps, plans)):
        if i:
            for b in range(5):
                lines.append("alter @vb%d[pwl] = [ %s ]" % (b, bits[b][4:-1]))
        lines += ["alter vc dc=%g" % vc, "save v(ckp) v(ckn)",
                  "tran %.4g %.4g 0 %.4g" % (step, tstop, step),
                  "wrdata %s_%d.txt v(ckp) v(ckn)" % (tag, i), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", plans


# Nodes whose DC level follows the band (the oscillator bench's BAND_NODES): a held state leaves
# them free, so each sweep's operating point solves them for its own bits.
BAND_NODES = vco.BAND_NODES
_op_values = vco.op_values


def _vc_states(c, folder, first_all, first_ns, vs):
    """Where Newton solves the corner's operating points (tt, ff): the DC state at every VCTRL in
    vs, by operating points from the corner's (band 0, V_MID; `first_all` its `print all`,
    `first_ns` its node voltages) up to the highest point and down to the lowest, each guided by
    the last one's node voltages (steps of 0.325 V).  Each state is written as .ic lines of every
    node but the band's (BAND_NODES), stage 1's collectors RING_HOLD_V apart, so that a sweep's
    operating point only solves the level shifters and the plates for its bits.  Returns {vc:
    path} for the points reached; a chain that stops leaves the points beyond it out."""
    out = {}
    for name, path in (("up", sorted(v for v in vs if v > V_MID + 1e-9)),
                       ("dn", sorted((v for v in vs if v < V_MID - 1e-9), reverse=True))):
        vals, guide = _op_values(first_all), first_ns
        for k, v in enumerate([V_MID] + path):
            if k:
                sub = os.path.join(folder, "vc_%s_%d" % (name, k))
                try:
                    spice.run(vco.deck(c, [], "op", vc=v, nodeset=guide), "vc_op", sub)
                except spice.SimError as e:
                    print("# ring: the VCTRL chain stopped at %.3f V (%s)" % (v, str(e).splitlines()[0][:100]))
                    break
                vals = _op_values(os.path.join(sub, "op_all.txt"))
                guide = os.path.join(sub, "nodeset.inc")
                vco.write_nodeset(os.path.join(sub, "op_all.txt"), guide)
            d = [(n_, x) for n_, x in vals.items() if not BAND_NODES.match(n_) and n_ != "kk"]
            held = os.path.join(folder, "held_%.4f.inc" % v)
            vco.write_held_ic(held, d, RING_HOLD_V)
            out[round(v, 4)] = held
    return out


class _DCStop(spice.SimError):
    """The continuation sweep stopped: no DC states from 0 V at this corner."""


def _dc_states(c, folder, vs):
    """The circuit's DC state at every VCTRL in vs (band 0), by continuation alone: one DC sweep of
    a level kx that first raises every supply, the bias enable and VCTRL from 0 V (kx 0 to 1),
    then moves VCTRL through every point (kx = 1 + j: up to the highest, then down).  Each state is
    written as .ic lines of every node but the band's, stage 1's collectors RING_HOLD_V apart.
    Raises _DCStop where the sweep stops."""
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
    try:
        spice.run("\n".join(lines) + "\n", "ring_dc", folder)
    except spice.SimError as e:
        raise _DCStop(str(e))
    path_f = os.path.join(folder, "dcv.txt")
    names = open(path_f).readline().split()
    a = np.loadtxt(path_f, skiprows=1, ndmin=2)
    out = {}
    for j, v in enumerate(path):
        r = int(np.argmin(np.abs(a[:, 0] - (j + 1))))
        if abs(a[r, 0] - (j + 1)) > 1e-3:
            raise _DCStop("ring: the DC sweep has no state at VCTRL %.3f V" % v)
        vals = [(n, a[r, i]) for i, n in enumerate(names)
                if i and n not in ("v-sweep", "kx", "kk") and "#" not in n and "(" not in n
                and not n.startswith("@") and not BAND_NODES.match(n)]
        path_ic = os.path.join(folder, "held_%.4f.inc" % v)
        vco.write_held_ic(path_ic, vals, RING_HOLD_V)
        out[round(v, 4)] = path_ic
    return out


def _measure(path, bands, wins):
    """Per band of a sweep: (f or None, single-ended swing), from the longest steady run of
    RING_COUNTED periods or more in its window (vco.freq_window)."""
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    t, x = a[:, 0], a[:, 1] - a[:, 2]
    out = []
    for b, (w0, w1) in zip(bands, wins):
        fr, _ = vco.freq_window(t, x, w0, w1, RING_COUNTED)
        m = (t >= w0) & (t <= w1)
        sw = float(np.ptp(x[m])) / 2.0 if m.any() else 0.0
        out.append((None if sw < 0.05 else fr, sw))
    return out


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
    """spice.run_many, but a deck that fails does not stop the others: the indices of the failed
    decks."""
    import concurrent.futures as cf
    failed = set()
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(spice.run, *jb[:3]): k for k, jb in enumerate(jobs)}
        for fu, k in futs.items():
            try:
                fu.result()
            except spice.SimError:
                failed.add(k)
    return failed


def ring(c, folder, workers=None, sweeps=RING_SWEEPS, continuation=True, first_try_only=False):
    """f(band, vctrl) in Hz at every point of `sweeps` ((vctrl, bands) pairs, RING_SWEEPS by default) at this corner, each point one
    transient from its own operating point:
      - where the DC state of every VCTRL point is known (the continuation from 0 V at the corners
        of RING_CONTINUATION, else a chain of Newton operating points from the corner's own,
        _first_op and _vc_states), from that state held but for the band's nodes: Newton solves
        the level shifters and the plates in about a second; one deck a VCTRL point;
      - where the corner's operating point took source stepping (ss), guided by it with the bias
        block and stage 1 held, by source stepping (7 s a point; a held state needs gmin stepping
        there, 10 to 15 s); the points share `workers` decks, balanced by their time points.
    Frequencies from the longest steady run of periods in each window.  A point whose operating
    point failed runs again alone (from the corner's guide with stage 1 held, then with the kick,
    then ngspice's own sequence), and one whose window counted too few periods runs again alone
    with wider windows; anything still missing raises spice.SimError."""
    workers = workers or max(1, int(os.environ.get("VARSYN_JOBS", "2")))
    os.makedirs(folder, exist_ok=True)
    first = os.path.join(folder, "first_op")
    cost = {}
    vs = sorted({round(v, 4) for v, _ in sweeps})
    held, guided = None, []
    if continuation and c.name in RING_CONTINUATION:
        c0 = _cpu()
        try:
            held = _dc_states(c, os.path.join(folder, "op"), vs)
        except _DCStop as e:
            print("# ring: continuation from 0 V stopped (%s); guided operating points instead"
                  % str(e).splitlines()[0][:120])
        cost["continuation"] = _cpu() - c0

    def first_op():
        if not guided:
            c0 = _cpu()
            guided.extend(_first_op(c, first, first_try_only))
            cost["guide and operating point"] = cost.get("guide and operating point", 0.0) + _cpu() - c0
        return guided
    stepped = False
    if held is None:
        guide, hold, stepped, opts = first_op()
    points = [(b, round(v, 4)) for v, bands in sweeps for b in bands]
    sweeps = [(v, list(bands)) for v, bands in sweeps]
    load_of = []
    for vc, bands in sweeps:
        _, step, tstop, _ = _sweep_plan(c, vc, bands, hold=True)
        load_of.append(tstop / step + RING_OP_POINTS[stepped])
    groups = []                     # (sweep indices, included files, options)
    if stepped:
        decks, load = [[] for _ in range(workers)], [0.0] * workers
        for k in sorted(range(len(sweeps)), key=lambda k: -load_of[k]):
            j = int(np.argmin(load))
            decks[j].append(k)
            load[j] += load_of[k]
        groups = [(ks, [guide, hold], opts) for ks in decks if ks]
    else:
        if held is None:
            c0 = _cpu()
            held = _vc_states(c, first, os.path.join(first, "op_all.txt"), os.path.join(first, "nodeset.inc"), vs)
            cost["VCTRL chain"] = _cpu() - c0
        for v in sorted(vs, key=lambda v: -sum(
                load_of[k] for k in range(len(sweeps)) if round(sweeps[k][0], 4) == v)):
            ks = [k for k in range(len(sweeps)) if round(sweeps[k][0], 4) == v]
            if v in held:
                groups.append((ks, [held[v]], ""))
            else:
                guide, hold, stepped_, opts = first_op()
                groups.append((ks, [guide, hold], opts))
    jobs, setup = [], {}
    for j, (ks, incs, o) in enumerate(groups):
        setup.update({k: (incs, o) for k in ks})
        sub = os.path.join(folder, "sweeps_%d" % j)
        os.makedirs(sub, exist_ok=True)
        spice.write_spiceinit(sub)
        text, plans = _sweep_deck(c, [sweeps[k] for k in ks], "r%d" % j, incs, o, True)
        jobs.append((text, "sweeps_%d" % j, sub, ks, plans, "r%d" % j))
    c0 = _cpu()
    _run_decks(jobs, workers)
    cost["transients"] = _cpu() - c0
    c0, g0 = _cpu(), cost.get("guide and operating point", 0.0)
    f, bad, redo = {}, [], []
    for j, (_, _, sub, ks, plans, tag) in enumerate(jobs):
        for i, k in enumerate(ks):
            path = os.path.join(sub, "%s_%d.txt" % (tag, i))
            if not os.path.exists(path):
                redo.append((k, "no operating point"))
                continue
            res = _measure(path, sweeps[k][1], plans[i][3])
            if any(fr is None for fr, _ in res):
                redo.append((k, "too few periods"))
                continue
            for b, (fr, _) in zip(sweeps[k][1], res):
                f[(b, round(sweeps[k][0], 4))] = fr
    for n, (k, why) in enumerate(redo):
        vc, bands = sweeps[k]
        sub = os.path.join(folder, "retry_%d" % n)
        os.makedirs(sub, exist_ok=True)
        spice.write_spiceinit(sub)
        res, err = None, None
        for t in range(4):
            if t == 0:      # as before, with wider windows
                if why == "no operating point":
                    continue
                incs, o, h = setup[k][0], setup[k][1], True
            else:           # the corner's guide: stage 1 held, then kicked, then ngspice's own sequence
                guide, hold, stepped_, opts = first_op()
                bare = os.path.join(first, "nodeset.inc")
                incs, o, h = (([guide, hold], opts, True), ([bare], opts, False), ([bare], "", False))[t - 1]
                if (incs, o) == setup[k]:
                    continue
            text, plans = _sweep_deck(c, [(vc, bands)], "r", incs, o, h, est=RING_EST_RETRY)
            try:
                spice.run(text, "retry", sub)
            except spice.SimError as e:
                err = e
                continue
            res = _measure(os.path.join(sub, "r_0.txt"), bands, plans[0][3])
            print("# ring: the point at VCTRL %.3f V, band %s, ran again alone (%s; %s, windows for a ring "
                  "%.0f %% slow)" % (vc, bands, why, "as before" if t == 0 else "from the corner's guide, %s, "
                                     "options '%s'" % ("stage 1 held" if h else "kicked", o), 100 * RING_EST_RETRY))
            break
        if res is None:
            raise spice.SimError("ring: the sweep at VCTRL %.3f V, bands %s: no operating point: %s"
                                 % (vc, bands, err))
        for b, (fr, sw) in zip(bands, res):
            if fr is None:
                bad.append((b, vc, sw))
            else:
                f[(b, round(vc, 4))] = fr
    if redo:
        cost["retries"] = _cpu() - c0 - (cost.get("guide and operating point", 0.0) - g0)
    return dict(_ring_result(folder, points, f, bad), cost=cost,
                points_per_transient=_rows(jobs))


def _cpu():
    """CPU seconds of every child process that has ended."""
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _rows(jobs):
    """Time points of the sweeps' transients, as their logs count them (a list)."""
    rows = []
    for _, name, sub, *_ in jobs:
        log = os.path.join(sub, name + ".log")
        if os.path.exists(log):
            rows += [int(x) for x in re.findall(r"No. of Data Rows : (\d+)", open(log, errors="replace").read())]
    return rows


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
PUMP_STEP = 1e-9        # largest step; the solver takes short ones at the edges (against 0.5 ns:
                        # 23 % fewer time points, Icp within 7e-4 and Ioff within 5e-4, tt)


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
# the pump in the loop's conditions
# ---------------------------------------------------------------------------------------------
LOOP_CODE = 7           # the middle of the DAC: other codes scale by their DC currents
LOOP_F_OSC = 3.5e9      # the lags step in periods of the top channel, where run A runs
LOOP_T_REF = 8e-9
LOOP_T_OFF = LOOP_T_REF / 5
LOOP_WARM = 1           # a period at t_off after the PFD's release, not fitted
LOOP_LAGS = (0, 1, 2, -2, -1)     # oscillator periods past t_off, one a period
LOOP_DIV_HIGH = 7       # DIV's widened pulse, oscillator periods
LOOP_T_HOLD = 0.2e-9    # the hold buffer sets the filter at VDD/2 for the operating point until here
LOOP_T_EN = 1e-9
LOOP_T_REF0 = 6e-9      # the first REF edge compared: the PFD leaves reset on REF's fall before it
LOOP_TMAX = 100e-12
LOOP_WINDOW = 2e-9      # a period's charge is counted from this long before its REF edge


def div_stage(source, out):
    """DIV into the PFD as the divider gives it: the level shifter's output through a hv inverter
    and then one sized as the output inverter of top/divider.sp's divider_c2h (1u over 4u), so
    the PFD's div input sees the IP's edge and not the level shifter's."""
    mid = out + "_m"
    return ["XDS1N %s %s 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u" % (mid, source),
            "XDS1P %s %s vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u" % (mid, source),
            "XDS2N %s %s 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u" % (out, mid),
            "XDS2P %s %s vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u" % (out, mid)]


def pump_loop_deck(c, code=LOOP_CODE, delays=None, cell="cp", incs=(), name="pump_loop"):
    """PFD, pump, filter and the ring's tuning input on transistors, driven as in the IP: REF
    and DIV at 1.2 V through their source resistance, a kit buffer and the level shifter, the
    enable released before REF. The static controls come through 1 kohm at 3.3 V, without the
    level shifters that only cost time points here. The filter starts at VDD/2 from its own
    hold buffer, released before the enable, and the pump's charge is read through a 0 V source
    between cp.out and lf.in. DIV lags REF by `delays` (s) in the periods after the warm one (the
    model stage's lags by default); `cell` names the pump's subcircuit, from the files `incs`
    where it is a bench's variant."""
    t_osc = 1.0 / LOOP_F_OSC
    if delays is None:
        delays = [LOOP_T_OFF + n * t_osc for n in LOOP_LAGS]
    delays = [LOOP_T_OFF] * LOOP_WARM + list(delays)
    divs = []
    for k, d in enumerate(delays):
        t = LOOP_T_REF0 + k * LOOP_T_REF + d
        divs.append("%.6e 0 %.6e {vddl} %.6e {vddl} %.6e 0"
                    % (t - 50e-12, t + 50e-12, t + LOOP_DIV_HIGH * t_osc - 50e-12,
                       t + LOOP_DIV_HIGH * t_osc + 50e-12))
    tstop = LOOP_T_REF0 + len(delays) * LOOP_T_REF - LOOP_WINDOW + 0.5e-9
    lines = ["* pump in the loop's conditions, corner %s, code %d" % (c.name, code),
             c.includes(stdcells=True)] + [".include %s" % f for f in incs] + [
             ".param vdd=%g vddl=%g" % (c.vdd, c.vddl), ".temp %g" % c.temp,
             "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vddl}", "Vddb vddb 0 {vddl}",
             "",
             "* bias",
             "Vpe pes 0 {vdd}", "Rpe pes pen 1k",
             "Xb pen ibv ibc ibd ibb vdd 0 ptat",
             "XDV ibv ibv 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "XDD ibd ibd 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "XDB ibb ibb 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "",
             "* code, enable and hold"]
    for i in range(4):
        lines += ["Vc%d c%ds 0 %s" % (i, i, "{vdd}" if (code >> i) & 1 else "0"),
                  "Rc%d c%ds c%d 1k" % (i, i, i)]
    lines += ["Ven ens 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (LOOP_T_EN, LOOP_T_EN + 100e-12),
              "Ren ens en 1k",
              "Vhold holds 0 pwl(0 {vdd} %.6e {vdd} %.6e 0)" % (LOOP_T_HOLD, LOOP_T_HOLD + 100e-12),
              "Rhold holds hold 1k",
              "Vholdb holdbs 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (LOOP_T_HOLD, LOOP_T_HOLD + 100e-12),
              "Rholdb holdbs holdb 1k",
              "",
              "* REF and DIV",
              "Vref refs 0 pulse({vddl} 0 %.6e 100p 100p %.6e %.6e)"
              % (LOOP_T_REF0 - LOOP_T_REF / 2 - 50e-12, LOOP_T_REF / 2 - 100e-12, LOOP_T_REF),
              "Rref refs refg 50", "Xrefbuf refl refg vddb 0 sg13g2_buf_2",
              "Xlsr refl ref refx vddl vdd 0 ls",
              "Vdiv divs 0 pwl(0 0 %s)" % " ".join(divs),
              "Rdiv divs divg 200", "Xdivbuf divl divg vddb 0 sg13g2_buf_1",
              "Xlsd divl divh divx vddl vdd 0 ls"] + div_stage("divh", "div") + [
              "",
              "* PFD, pump and filter, the ring's tuning device on vctrl",
              "Xpfd ref div en up upb dn dnb vdd 0 pfd",
              "Xcp up upb dn dnb en cpout c0 c1 c2 c3 ibc vdd 0 %s" % cell,
              "Vq cpout lfin 0",
              "Xlf lfin vctrl hold holdb vdd 0 lf",
              "XMT vsp vctrl vst 0 sg13_hv_nmos w=2u l=0.9u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              "XRT vst 0 0 rppd w=1u l=145u", "Vsp vsp 0 {vdd-1.2}",
              "* The homotopies fail here and ngspice ends in its transient operating point,",
              "* which drops .ic: the filter is set by its hold buffer instead.",
              ".options noopiter method=gear maxord=2",
              ".control",
              "save i(Vq) v(ref) v(div) v(cpout) v(vctrl) v(up) v(dn)",
              "tran 10p %.6e 0 %.4e" % (tstop, LOOP_TMAX),
              "wrdata %s.dat i(Vq) v(ref) v(div) v(cpout) v(vctrl) v(up) v(dn)" % name,
              "let npoints = length(time)", "print npoints",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", delays


def pump_cap_deck(c, code=LOOP_CODE, v0=V_MID, incs=()):
    """The pump alone, enabled and idle, its output held at v0 by a source with an AC probe."""
    lines = ["* pump's own capacitance at out, corner %s, code %d" % (c.name, code),
             c.includes()] + [".include %s" % f for f in incs] + [
             ".param vdd=%g vddl=%g" % (c.vdd, c.vddl), ".temp %g" % c.temp,
             "Vdd vdd 0 {vdd}",
             "Vpe pes 0 {vdd}", "Rpe pes pen 1k",
             "Xb pen ibv ibc ibd ibb vdd 0 ptat",
             "XDV ibv ibv 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "XDD ibd ibd 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u",
             "XDB ibb ibb 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u"]
    levels = {"c%d" % i: (c.vdd if (code >> i) & 1 else 0.0) for i in range(4)}
    levels.update(en=c.vdd, up=0.0, upb=c.vdd, dn=0.0, dnb=c.vdd)
    for name, v in levels.items():
        lines += ["V%s %ss 0 %g" % (name, name, v), "R%s %ss %s 1k" % (name, name, name)]
    lines += ["Xcp up upb dn dnb en out c0 c1 c2 c3 ibc vdd 0 cp",
              "Vout out 0 dc %g ac 1" % v0,
              ".options noopiter",
              ".control", "set wr_singlescale",
              "ac dec 5 1Meg 10Meg", "wrdata pump_cap.dat i(Vout)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_cap(c, folder, code=LOOP_CODE, incs=()):
    """The pump's own capacitance at out (F), enabled and idle."""
    spice.run(pump_cap_deck(c, code, incs=incs), "pump_cap", folder)
    a = np.loadtxt(os.path.join(folder, "pump_cap.dat"), ndmin=2)
    cap = -a[:, 2] / (2 * np.pi * a[:, 0])
    if np.any(cap <= 0):
        raise spice.SimError("pump's capacitance: not positive (%s)" % cap)
    return float(np.median(cap))


def pump_loop(c, folder, code=LOOP_CODE):
    """The pump's charge per reference period against the lag of DIV behind REF at the PFD's
    pins, over t_off +- 2 periods of the top channel, one lag a period. A straight line through
    the fitted periods gives the slope (A, the loop's Icp) and the balance (s, the lag at which a
    period's charge is zero). Returns dict(slope, balance, code, lags, charges, cap, residual).

    The pump node relaxes through R1 over about one period, so part of a period's charge still
    sits on the pump's own capacitance at out when the next window opens. That part is added to
    the charge read through the 0 V source (the capacitance from an AC probe of the pump, times
    the node's move over the window), because the model counts the pump's capacitance in C2. The
    lags follow each other so that a lag is uncorrelated with the one before it."""
    os.makedirs(folder, exist_ok=True)
    text, lags = pump_loop_deck(c, code)
    log, _ = spice.run(text, "pump_loop", folder)
    cap = pump_cap(c, folder, code)
    _, _, lag, charge = period_charges(c, os.path.join(folder, "pump_loop.dat"), len(lags), cap)
    warm = (lag[:LOOP_WARM], charge[:LOOP_WARM])
    lag, charge = np.array(lag[LOOP_WARM:]), np.array(charge[LOOP_WARM:])
    slope, icpt = np.polyfit(lag, charge, 1)
    resid = charge - (slope * lag + icpt)
    if slope <= 0:
        raise spice.SimError("pump in the loop: charge does not rise with the lag (%.3g A)" % slope)
    with open(os.path.join(folder, "pump_loop.csv"), "w") as fh:
        fh.write("lag_s,charge_c\n")
        for a, q in zip(lag, charge):
            fh.write("%.6e,%.6e\n" % (a, q))
    return {"slope": float(slope), "balance": float(-icpt / slope), "code": code,
            "lags": lag, "charges": charge, "warm": warm, "cap": cap, "residual": float(np.max(np.abs(resid))),
            "points": spice.figures(log).get("npoints", float("nan"))}


def period_charges(c, path, periods, cap):
    """A pump_loop_deck run's waveforms (t and the columns i, ref, div, out, vctrl, up, dn), and each
    period's lag of DIV behind REF at the PFD's pins with the charge that the pump gave in it
    (pump_loop), for the first `periods` periods."""
    t, ys = spice.load_wrdata(path)
    i, ref, div, out = ys[:, 0], ys[:, 1], ys[:, 2], ys[:, 3]
    start = float(np.interp(LOOP_T_EN, t, out))
    if abs(start - c.vdd / 2) > 0.05:
        raise spice.SimError("pump in the loop: the filter starts at %.3f V, not VDD/2" % start)
    ref_up = spice.crossings(t, ref, c.vdd / 2)
    div_up = spice.crossings(t, div, c.vdd / 2)
    lag, charge = [], []
    for k in range(periods):
        t_ref = ref_up[np.argmin(np.abs(ref_up - (LOOP_T_REF0 + k * LOOP_T_REF)))]
        near = div_up[(div_up > t_ref) & (div_up < t_ref + LOOP_T_REF / 2)]
        if len(near) != 1:
            raise spice.SimError("pump in the loop: period %d has %d DIV edges at the PFD" % (k, len(near)))
        t0, t1 = t_ref - LOOP_WINDOW, t_ref + LOOP_T_REF - LOOP_WINDOW
        m = (t >= t0) & (t <= t1)
        lag.append(float(near[0] - t_ref))
        held = cap * (np.interp(t1, t, out) - np.interp(t0, t, out))
        charge.append(float(np.trapezoid(i[m], t[m]) + held))
    return t, ys, lag, charge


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
