"""Block measurements for the model, at the corner that signoff asked for (schematic, ngspice).

Everything here runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in the model bench's own folder;
nothing is read from another bench's results.

  ring(c, folder)    the ring with its bias, level shifters and real loads (the oscillator bench's
                     circuit, benches/vco.py: bench_lines, sweep_plan, sweep_deck, first_op,
                     measure_sweep): f against VCTRL at RING_V (five points across the control
                     window 1.0..2.3 V) in bands RING_BANDS, bands RING_TOP at vdd too, bands
                     RING_SHAPE at 1.65 V, and a check point off the fit's points; each (band, VCTRL) its own transient from the corner's operating
                     point (one band a sweep, so each has its own time step), RING_COUNTED
                     periods counted.  A point costs about 7 s of CPU at tt (590 time steps at
                     13 ms), which sets how few there are: the bench's whole budget is 3
                     core-minutes a corner.
  pump(c, folder)    the pump with its bias (the pump bench's deck, benches/cp.py): up, down and
                     offset currents for every code at out = 1.65 V.
  filter_rc(c, folder)  the filter (lf, hold off) with the pump on its input node and the ring's
                     tuning device on VCTRL: two AC probes give the two-port's admittances, from
                     which R1, C1, C2, R3 and C3 are solved, each C the total at its node.

Each returns a dict and writes a CSV of what it measured into its folder.  Any failed
simulation raises spice.SimError.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spice  # noqa: E402
import vco  # noqa: E402
import cp as cpbench  # noqa: E402

RING_BANDS = (0, 16, 31)                     # the bank's ends and middle (model/fit.py)
RING_V = (1.0, 1.325, 1.65, 1.975, 2.3)      # five points across the control window
RING_TOP = (0, 31)                           # bands measured at VCTRL = vdd as well
RING_SHAPE = (8, 24)                         # at V_MID too: the bank's delay against the band code
RING_CHECK = ((8, 2.3),)                     # off the fit's points: checks it
RING_COUNTED = 2                             # periods counted a point (scatter about 4e-4, vco bench)
V_MID = 1.65


# ---------------------------------------------------------------------------------------------
# the ring
# ---------------------------------------------------------------------------------------------
def ring_points(c):
    """(band, vctrl) points measured at this corner: 20, at about 6 s of CPU each (tt)."""
    pts = [(b, v) for b in RING_BANDS for v in RING_V]
    pts += [(b, c.vdd) for b in RING_TOP] + [(b, V_MID) for b in RING_SHAPE] + list(RING_CHECK)
    return pts


def ring(c, folder, points=None, workers=None):
    """f(band, vctrl) in Hz at every (band, vctrl) of `points` (default ring_points(c))."""
    workers = workers or max(1, int(os.environ.get("VARSYN_JOBS", "2")))
    points = points or ring_points(c)
    opdir = os.path.join(folder, "op")
    ns, ic = vco.first_op(c, opdir)
    sweeps = [(v, [b], RING_COUNTED) for b, v in points]
    # balance the decks by time steps (stop time over step)
    cost = []
    for v, bl, n in sweeps:
        _, step, tstop, _ = vco.sweep_plan(c, v, bl, n)
        cost.append(tstop / step)
    decks = [[] for _ in range(workers)]
    load = [0.0] * workers
    for k in sorted(range(len(sweeps)), key=lambda k: -cost[k]):
        j = int(np.argmin(load))
        decks[j].append(k)
        load[j] += cost[k]
    jobs, plans = [], []
    for j, ks in enumerate(decks):
        sub = os.path.join(folder, "ring_%d" % j)
        os.makedirs(sub, exist_ok=True)
        spice.write_spiceinit(sub)
        text, pl = vco.sweep_deck(c, [sweeps[k] for k in ks], "r%d" % j, ns, ic)
        jobs.append((text, "ring_%d" % j, sub))
        plans.append(pl)
    spice.run_many([j for j, ks in zip(jobs, decks) if ks], workers=workers)
    f, bad = {}, []
    for j, ks in enumerate(decks):
        sub = os.path.join(folder, "ring_%d" % j)
        for i, k in enumerate(ks):
            v, bl, n = sweeps[k]
            res = vco.measure_sweep(os.path.join(sub, "r%d_%d.txt" % (j, i)), c.vdd, bl,
                                    plans[j][i][3], n)
            for b, (fr, _, sw) in zip(bl, res):
                if fr is None:
                    bad.append((b, v, sw))
                else:
                    f[(b, round(v, 4))] = fr
    if bad:
        raise spice.SimError("ring: no frequency at %s" % ", ".join(
            "band %d vctrl %.3f (swing %.3f V)" % x for x in bad))
    with open(os.path.join(folder, "ring.csv"), "w") as fh:
        fh.write("band,vctrl_v,f_hz\n")
        for (b, v), fr in sorted(f.items()):
            fh.write("%d,%.4f,%.6e\n" % (b, v, fr))
    return {"points": points, "vctrl": sorted({round(v, 4) for _, v in points}), "f": f,
            "op_held": ic}


# ---------------------------------------------------------------------------------------------
# the pump
# ---------------------------------------------------------------------------------------------
# One code's schedule (s): settle in state A, then up pulses of PUMP_W[0] and PUMP_W[1], then down
# pulses of the same widths, each followed by a gap in state A.  The effective current of a
# source is the difference of the two pulses' charges over the difference of their widths, so
# the charge that every pulse carries at its edges (switch feedthrough, charge sharing) cancels.
PUMP_SETTLE = 20e-9     # a code change: the pump's bias lines settle in about 20 ns
PUMP_W = (3e-9, 9e-9)   # pulse widths: the loop's pulses are 1.6 ns (t_off) and up to a few ns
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
    state A (the pump bench's sign); a pulse's charge is its current's integral above state A's
    level from its rising edge to 2 ns before the gap after it ends, and Iup (Idn) is the difference
    of the two widths' charges over the difference of the widths."""
    os.makedirs(folder, exist_ok=True)
    spice.run(pump_deck(c), "pump", folder, allow=cpbench.RECOVERED)
    t, ys = spice.load_wrdata(os.path.join(folder, "pump_tran.dat"))
    i = ys[:, 0]
    ev, tcode = _pump_schedule()
    rows, settle = [], 0.0
    for k in range(16):
        t0 = k * tcode
        ma = (t > t0 + PUMP_SETTLE - 8e-9) & (t <= t0 + PUMP_SETTLE - 1e-9)
        ia = float(np.mean(i[ma]))
        q = {}
        for ts, kind, w in ev:
            m = (t >= t0 + ts) & (t <= t0 + ts + w + PUMP_GAP - 2e-9)
            q[(kind, w)] = float(np.trapezoid(i[m] - ia, t[m]))
        up = (q[("up", PUMP_W[1])] - q[("up", PUMP_W[0])]) / (PUMP_W[1] - PUMP_W[0])
        dn = -(q[("dn", PUMP_W[1])] - q[("dn", PUMP_W[0])]) / (PUMP_W[1] - PUMP_W[0])
        # state A at the end of the last gap against before the first pulse: settled
        te = t0 + tcode
        me = (t > te - 8e-9) & (t <= te - 1e-9)
        settle = max(settle, abs(float(np.mean(i[me])) - ia) / (0.5 * (up + dn)))
        rows.append((k, up, dn, -ia))
    if any(r[1] <= 0 or r[2] <= 0 or r[3] <= 0 for r in rows):
        raise spice.SimError("pump: a current is not positive: %s" % rows)
    if settle > 5e-3:
        raise spice.SimError("pump: state A moved %.2f %% of Icp across a code's pulses" % (100 * settle))
    with open(os.path.join(folder, "pump.csv"), "w") as fh:
        fh.write("code,icp_up_a,icp_dn_a,ioff_a\n")
        for r in rows:
            fh.write("%d,%.6e,%.6e,%.6e\n" % r)
    return {"codes": rows, "settle": settle, "nominal_code": cpbench.NOM}


# ---------------------------------------------------------------------------------------------
# the filter
# ---------------------------------------------------------------------------------------------
FILTER_F = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])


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
             "ac dec 2 1k 100Meg",
             "wrdata ac1.dat i(Vin) v(vctrl)",
             "alter Vin ac = 0", "alter Ivc ac = 1",
             "ac dec 2 1k 100Meg",
             "wrdata ac2.dat i(Vin) v(vctrl)",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_rc(c, folder):
    """R1, C1, C2, R3, C3 of the filter at the corner, each C the total at its node (pump, hold
    switches, wires and the ring's tuning input included), from the two-port's admittances.
    With port 1 driven by a voltage and port 2 by a current:
      run 2 (I2 = 1, V1 = 0): V2 = 1/Y22, Y22 = 1/R3 + jw C3  (so R3 and C3)
      run 1 (V1 = 1, I2 = 0): I1 = Yb + (1 - V2)/R3, Yb = jw C2 + jw C1/(1 + jw R1 C1)
    solved for R1 at the top frequency, C1 + C2 at the bottom one, refined together."""
    os.makedirs(folder, exist_ok=True)
    spice.run(filter_deck(c), "lf_ac", folder, allow=cpbench.RECOVERED)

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
    c3 = float(np.median(y22.imag[f2 >= 1e6] / w[f2 >= 1e6]))
    # the source's current into the node is -i(Vin) (ngspice: current into the + terminal)
    yb = -i1 - (1.0 - v21) / r3
    w1 = 2 * np.pi * f1
    c12 = yb.imag[0] / w1[0]                       # C1 + C2 at 1 kHz (w R1 C1 << 1)
    r1, c1, c2 = 1.0 / yb.real[-1], c12, 0.0
    for _ in range(20):
        z = 1.0 / (1j * w1[-1] * c1) + r1          # the R1-C1 branch at the top frequency
        yr1 = yb[-1] - 1j * w1[-1] * c2
        r1 = float((1.0 / yr1).real)
        c2 = float((yb[-1] - 1.0 / z).imag / w1[-1])
        yc0 = yb[0] - 1j * w1[0] * c2
        c1 = float(-1.0 / ((1.0 / yc0).imag * w1[0]))   # 1/yc0 = R1 - j/(w C1)
    out = {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}
    # the fit's residual over all frequencies
    zb = 1j * w1 * c2 + 1j * w1 * c1 / (1 + 1j * w1 * r1 * c1)
    out["fit_err"] = float(np.max(np.abs(zb / yb - 1)))
    with open(os.path.join(folder, "filter.csv"), "w") as fh:
        fh.write("name,value\n")
        for k, v in out.items():
            fh.write("%s,%.6e\n" % (k, v))
    return out
