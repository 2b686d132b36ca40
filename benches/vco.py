"""Oscillator bench `vco` (and `vco_cold`): the ring with its bias, band bits and real loads.

Deck (one circuit):
  ptat           the real bias block; ib_vco feeds the ring, ib_div and ib_buf feed the loads
  ls x5          band bits b0..b4: 1.2 V levels (50 ps edges) given through 1 kohm
  vco            supplied from its own 3.3 V source so that its power is measured alone
  div23cml       cell 1 dividing by 2 (p low, mi inactive high, both through 1 kohm), its own
                 50 uA from ib_div; its outputs loaded by an estimate of cell 2's clock input
  obuf           on ckp/ckn, 100 fF on its output
  vctrl          from a source through 10 kohm (the filter's R1 as bench source impedance)
  kick           a 1 V, 20 ps step through 2 fF into ckp starts the ring in the power-up run
                 (and in the per-point transients of deck() and the nodeset-guided sweeps)

Power-up run first (power_up), on one worker: every supply and the bias enable rise from 0 V
in 1 ns, the ring in band 0 (every bank plate off) at 1.65 V, to 48 ns (tt, ff), 54 ns (ss) or
64 ns (cold_low, RAMP_T_NS); its frequency over the last 8 periods against the same band and vctrl
started from the operating point gives ramp_vs_op_pct (a plate that kept the ramp's charge would
move it, DR14).  At 30 ns ngspice pauses and writes
every node voltage: averaged over the last periods, they guide Newton to the corner's one
operating point (band 0, 1.65 V) while the power-up run goes on; from that point a continuation
in vctrl gives the bench's DC state at every vctrl of the window (vc_states), and the sweeps take
every free worker.  A run ends where the ring has settled within 0.02 % at its corner; at cold_low
the off plates' pull-downs (rhigh, slowest at -40 C) still move the frequency by 0.11 % at 42 ns
and 0.05 % at 54 ns, so there it keeps 64 ns.

A sweep holds vctrl and steps the band in one transient (trap).  Its operating point holds every
node at its vctrl's DC state (.ic) but the band's (bits, level shifters, plates), which Newton
solves for the first band's bits, with stage 1's collectors held 0.3 V apart so the ring starts
near full swing at the release (where the corner's own operating point needed gmin stepping, ss,
a held one needs it too: there each sweep's operating point is guided by the corner's node
voltages and goes straight to source stepping, and a kick starts the ring); a band changes
nothing in the bias, so each later band needs
only the level shifter's delay and 2 periods before its periods are counted; b3 and b4 stay fixed
inside a sweep (their wide switches see the level shifter late).  Time step: the sweep's shortest
period / 50.  Frequencies from the rising zero crossings of ckp - ckn.

Sweeps (the plan's): the 32 bands at vctrl 1.0 and 2.3 V (four sweeps of up to 8 bands each, 2
periods counted a band); bands 0, 15 and 31 at six control voltages 1.0 to 2.3 V, one band a
transient (3 periods counted), whose secants give five local slopes of ln f a band; band 0 at
vctrl = vdd (the ring's absolute maximum).  A deck holds the sweeps of one vctrl; the decks and
the power-up run share one pool of VARSYN_JOBS workers, longest deck first, each to the first
worker free.  command.log prints the timeline (guide, operating points, end of the runs).

Prints fmin_ghz, fmax_ghz (inside the window), overlap_pct (least overlap of adjacent bands in %
of the narrower span), band_step_max_pct (largest step between adjacent band centres, the
geometric mean of the two ends, in % of the lower), kvco_min_pct_v / kvco_max_pct_v (local
Kvco/f), power_mw (the vco block's supply at the point nearest 3.5 GHz), fabsmax_ghz,
swing_min_v (least single-ended swing at ckp/ckn inside the window), ramp_vs_op_pct, and
cpu_minutes.  Writes $SIGNOFF_DIR/tuning.csv and local.csv.

With the argument `bank` (bench `bank`): the power-up run only to its guide, and the bands each
side of every carry of b3 and b4 (7/8, 15/16, 23/24) at both ends of the window; prints
carry_overlap_pct, their least overlap.  Exits non-zero if a simulation
fails or a band does not oscillate.

model/measure.py (the model stage of the model and loop benches) uses bench_lines(), deck(),
write_nodeset(), write_held_ic(), freq_window(), period_ns() and the timing constants EDGE,
LS_DELAY_NS, LS_MIN_NS, SETTLE_SWEEP, START_NS and STEPS_PER_PERIOD.
"""
import concurrent.futures as cf
import copy
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import spice  # noqa: E402

VWIN = (1.0, 2.3)
VMAIN = VWIN          # the grid: every band at both ends of the control window
SLOPE_BANDS = (0, 15, 31)
SLOPE_V = tuple(np.linspace(1.0, 2.3, 6))   # five secant slopes of ln f, 0.26 V each
RAMP_BAND = 0         # the power-up check: band 0 has every bank plate off
RAMP_V = 1.65
STEPS_PER_PERIOD = 50
SETTLE_NS = 0.3       # after the kick: the ring settles within a period (vbt is driven by a follower)
SETTLE_PERIODS = 1.5
COUNTED = 3           # periods counted on the grid; 5 where local slopes are taken
COUNTED_SLOPE = 5

# Period estimate (ns) for the time step and the counting windows: the typical schematic's period
# at mid window, band by band (vco bench, tt; the mean of the window's ends), times the corner's
# factor (at band 0 and band 31, linear between), times the tuning (Kvco/f about 12 %/V in band 0,
# 16 %/V from band 8 on).  sweep_plan takes 0.93 of the shortest estimate for the time step, so a
# corner up to 7 % faster than its estimate still gets 50 steps a period.
T_TT_NS = (0.2077, 0.2156, 0.2259, 0.2358, 0.2502, 0.2626, 0.2765, 0.2899, 0.3091, 0.3236, 0.3396,
           0.3553, 0.3741, 0.3909, 0.4082, 0.4260, 0.4416, 0.4589, 0.4766, 0.4946, 0.5138, 0.5326,
           0.5509, 0.5699, 0.5886, 0.6078, 0.6263, 0.6461, 0.6656, 0.6858, 0.7048, 0.7258)
CORNER_FACTOR = {"tt": (1.0, 1.0), "ss": (1.38, 1.30), "ff": (0.77, 0.78), "cold_low": (1.10, 1.10)}


def period_ns(band, corner, vc):
    f0, f31 = CORNER_FACTOR.get(corner, (1.4, 1.4))
    f = f0 + (f31 - f0) * band / 31.0
    a = 0.16 - 0.037 * max(0.0, 1.0 - band / 8.0)
    return T_TT_NS[band] * f * (1.0 - a * (vc - 1.65))


LS_DELAY_NS = {"tt": 0.6, "ss": 0.95, "ff": 0.45, "cold_low": 0.85}  # ls into the bank: slower edge plus margin
LS_MIN_NS = {"tt": 0.15, "ss": 0.22, "ff": 0.1, "cold_low": 0.2}      # ls: half its faster edge (at 0.3 ns tt, band 5's bits reached the bank inside band 4's window)
START_NS = 0.3        # the first band of a sweep: before the kick's growth (4 to 7 periods, sweep_plan)
COUNTED_SWEEP = 2     # periods counted a band on the 32 x 3 grid (period-to-period scatter 4e-4, tt)
COUNTED_LOCAL = 3     # periods counted where local slopes are taken (a 0.26 V step moves f by 3.5 %)
COUNTED_RAMP = 8      # periods counted in the power-up run and its op-started twin
# The power-up run's end, a corner's: the bias started and the off plates settled, so that the
# ring's frequency there sits within 0.02 % of its final one (power-up runs of 64 ns, every period
# traced, against the op-started twin): tt +0.036 % at 40 ns, +0.016 % at 48 ns; ff +0.040 % at
# 38 ns, +0.005 % at 50 ns; ss (the bias's slow start) -0.15 % at 38 ns, -0.018 % at 50 ns,
# -0.002 % at 54 ns; cold_low, its bias settled from 42 ns (the off plates' rhigh pull-downs,
# slowest at -40 C), +0.11 % at 42 ns, +0.05 % at 54 ns, +0.034 % at 62 ns: there it keeps 64 ns.
RAMP_T_NS = {"tt": 48.0, "ss": 54.0, "ff": 48.0, "cold_low": 64.0}
GUIDE_NS = 30.0       # the power-up run's node voltages here guide the corner's Newton operating point
SETTLE_SWEEP = 2.0    # periods after the level shifter's delay: one settled a one-bit step to 2e-4 (tt); a three-bit step (band 3 to 4) needed two
EDGE = 50e-12         # band bits' edges


def ramp_t_ns(c):
    """The power-up run's end at the corner (RAMP_T_NS; 64 ns where no trace was made)."""
    return RAMP_T_NS.get(c.name, 64.0)


def bench_lines(c, vc, bits, options="", kick=True, ramp=None):
    """The bench circuit with vctrl = vc; `bits[b]` is a DC level or a PWL string for bit b.
    With `ramp` (s), every supply and the bias enable rise from 0 V in that time (power-up)."""
    vdd, vddl = c.vdd, c.vddl

    def sup(v):
        return "PWL(0 0 %g %g)" % (ramp, v) if ramp else "%g" % v
    lines = ["* vco bench, corner %s" % c.name, c.includes().rstrip(),
             "VDD vdd 0 %s" % sup(vdd), "VDDV vddv 0 %s     ; the ring's own supply: its power alone" % sup(vdd),
             "VDDL vddl 0 %s" % sup(vddl),
             "VEN en0 0 %s" % sup(vdd), "REN en0 en 1k",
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
              "XBUF ckp ckn ib_buf vddl out vdd vddl 0 obuf",
              "COUT out 0 100f"]
    if kick:
        tk = 10e-12 if kick is True else kick
        lines += ["VK kk 0 PWL(0 0 %.4g 0 %.4g 1)  ; the kick: 2 fC into ckp" % (tk, tk + 20e-12),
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


def sweep_plan(c, vc, bands, counted=COUNTED_SWEEP, tps=None, hold=False):
    """Band schedule of one sweep at vctrl = vc: the bits' PWL strings, the time step, the stop
    time and each band's counting window (start, end).  The next band's bits change LS_MIN before
    a window ends (the level shifter has not yet switched); a window's periods after a change that
    came early are dropped (measure_sweep)."""
    ls = LS_DELAY_NS.get(c.name, 0.95) * 1e-9
    lsmin = LS_MIN_NS.get(c.name, 0.2) * 1e-9
    if tps is None:
        tps = [period_ns(b, c.name, vc) * 1e-9 for b in bands]
    step = 0.93 * min(tps) / STEPS_PER_PERIOD    # 0.93: a corner up to 7 % faster than the estimate
    t = 0.0
    wins, switch = [], []
    for k, (b, tp) in enumerate(zip(bands, tps)):
        if k == 0 and hold:
            # stage 1 held apart in the operating point (vc_states); the power-up run's twin waits
            # longer, its count against a run that has oscillated for 40 ns
            w0 = (TWIN_GROWTH if counted == COUNTED_RAMP else HOLD_GROWTH) * tp / 0.9
        elif k == 0:
            w0 = START_NS * 1e-9 + (4 + 3 * b / 31.0) * tp   # the kick's 2 fC: steady within 5e-4 after 3 (band 0) to 7 (band 31) periods
        else:
            switch.append(t - lsmin)
            # b2 into its six 6 um switches is the slowest edge inside a sweep (band 4 at ss opened
            # its window on a still-moving period): 1.6x the level shifter's delay
            lsk = ls * (1.6 if ((b ^ bands[k - 1]) >> 2) & 1 else 1.0)
            w0 = t - lsmin + EDGE + lsk + SETTLE_SWEEP * tp
        w1 = w0 + (counted + 0.9) * tp / 0.9    # room for a corner up to 10 % slower than the estimate
        wins.append((w0, w1))
        t = w1
    return band_bits(c, bands, switch), step, t, wins


def band_bits(c, bands, switch):
    """The five band bits' PWL strings for bands in turn, each change at switch[k - 1] with an
    EDGE-long edge."""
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
    return bits


def sweep_deck(c, sweeps, tag, nodeset, ic=False, options="", held=None):
    """One deck running several sweeps (vc, bands) in turn; each a transient after its own
    operating point.  The bits' sources are PWL, so each sweep is a deck card of its own: the
    sweeps share one circuit through `alter` of vc and of the bits' PWL.  With `held` (an .ic
    file of the sweeps' one vctrl, vc_states) every node but the band's is held at that DC state
    in the operating point, instead of the nodeset's guide."""
    plans = [sweep_plan(c, *sw, hold=bool(held)) for sw in sweeps]
    lines = bench_lines(c, sweeps[0][0], plans[0][0], options, kick=not held)
    if ic:
        lines.append(".ic v(xvco.c1p)=%g v(xvco.c1n)=%g" % (c.vdd - 0.2, c.vdd - 0.35))
    lines.append(".include %s" % (held or nodeset))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for i, ((vc, bands, n, *_), (bits, step, tstop, wins)) in enumerate(zip(sweeps, plans)):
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


# Nodes whose DC level follows the band: the bits' sources, the level shifters and their outputs,
# and the bank's plates (x<stage><side><bit> in blocks/vco.sp).  vc_states leaves them out of the
# held state, so each sweep's operating point solves them with its own first band's bits.
BAND_NODES = re.compile(r"^(bs\d|ba\d|bb\d|bbn\d|xls\d\..*|xvco\.x[123][pn]\d.*)$")
VC_STEP_MAX = 0.35    # largest vctrl step between two operating points of the continuation
HOLD_V = 0.3          # stage 1's collectors held this far apart in a sweep's operating point: the ring
                      # starts near its full swing, without the kick's growth
HOLD_GROWTH = 4.0     # periods from the release to the first counted one (steady within 1e-4 from the
                      # fourth, model/measure.py's runs)
TWIN_GROWTH = 12.0    # the same for the power-up run's twin: its period still creeps by 5e-4 over the
                      # first ten periods (from a kick or from the hold alike, cold_low), a share of
                      # ramp_vs_op's 0.1 %


def op_values(path):
    """Node voltages of an operating point printed by `print all` (deck()): {name: value}, the
    devices' inner nodes and the sources' currents left out."""
    vals = {}
    for line in open(path):
        m = re.match(r"^(\S+) = (\S+)$", line.strip())
        if m and "#" not in m.group(1) and "(" not in m.group(1) and not m.group(1).startswith("@"):
            vals[m.group(1)] = float(m.group(2))
    return vals


def write_held_ic(path, volts, kick_v):
    """Write a DC state as .ic lines (eight a line), the ring's first stage held kick_v apart
    about its common mode so that it starts near full swing when released."""
    d = dict(volts)
    if kick_v:
        cm = 0.5 * (d["xvco.c1p"] + d["xvco.c1n"])
        d["xvco.c1p"], d["xvco.c1n"] = cm + 0.5 * kick_v, cm - 0.5 * kick_v
    items = sorted(d.items())
    with open(path, "w") as fh:
        for i in range(0, len(items), 8):
            fh.write(".ic " + " ".join("v(%s)=%.9g" % nv for nv in items[i:i + 8]) + "\n")


def vc_states(c, folder, vs, nodeset, options="", first=None):
    """The DC state of the bench (band 0) at every vctrl in `vs`, by continuation in vctrl from
    the corner's operating point (band 0, RAMP_V; `nodeset` its node voltages): operating points
    up through the higher points and down through the lower ones, no step over VC_STEP_MAX, each
    guided by the last one's node voltages (an ngspice DC sweep does not take the nodeset at its
    first point: it failed at ff from the very node voltages that the op converged from at once).
    Each state is written as .ic lines of every node but the band's (BAND_NODES), stage 1's
    collectors HOLD_V apart, so a sweep's operating point only solves the level shifters and the
    plates for its bits: a Newton from a nodeset with the level shifters flipped failed at
    cold_low (the divider's latch, "timestep too small") and went through source stepping at ss
    (10 s a sweep).  `options` as the corner's operating point needed them (source stepping
    straight away at ss: 10 s a point against 30 s through gmin stepping); `first`, the corner's
    operating point at RAMP_V (first_op's op_all.txt, whose nodeset is `nodeset`), stands for the
    chain's first point.  Returns {vc: path}
    for the points reached inside the control window; vctrl = vdd, and any point beyond a step
    that fails, keep run_sweeps' nodeset-guided operating point (the chain from 2.3 V to vdd
    stopped at 3.465 V at ff, gmin and source stepping both failed)."""
    out = {}
    for name, path in (("up", sorted(v for v in vs if RAMP_V + 1e-9 < v <= VWIN[1] + 1e-9)),
                       ("dn", sorted((v for v in vs if v < RAMP_V - 1e-9), reverse=True))):
        chain, last = [RAMP_V], RAMP_V
        for v in path:
            n = int(np.ceil(abs(v - last) / VC_STEP_MAX - 1e-9))
            chain += [last + (v - last) * (k + 1) / n for k in range(n)]
            last = v
        guide = nodeset
        for k, v in enumerate(chain):
            if k == 0 and (first or name == "dn"):
                vals = op_values(first or os.path.join(folder, "vc_up_0", "op_all.txt"))
            else:
                sub = os.path.join(folder, "vc_%s_%d" % (name, k))
                try:
                    spice.run(deck(c, [], "op", vc=v, nodeset=guide, options=options), "vc_op", sub,
                              timeout_s=90)
                except (spice.SimError, subprocess.TimeoutExpired) as e:
                    # the chain stops here: the points beyond keep the nodeset-guided operating point
                    print("# vctrl continuation stopped at %.3f V (%s)" % (v, str(e).splitlines()[0][:80]))
                    break
                vals = op_values(os.path.join(sub, "op_all.txt"))
                guide = os.path.join(sub, "nodeset.inc")
                write_nodeset(os.path.join(sub, "op_all.txt"), guide)
            if name == "dn" and k == 0 and not first:
                guide = os.path.join(folder, "vc_up_0", "nodeset.inc")
            if not any(abs(v - x) < 1e-6 for x in vs):
                continue
            d = {n_: x for n_, x in vals.items() if not BAND_NODES.match(n_) and n_ != "kk"}
            if len(d) < 50:
                raise spice.SimError("vctrl continuation gave %d node voltages at %.3f V" % (len(d), v))
            held = os.path.join(folder, "held_%.4f.inc" % v)
            write_held_ic(held, d, HOLD_V)
            out[round(v, 4)] = held
    return out


def ramp_run(c, folder, band=0, vc=1.65, t_end=None, counted=0, step=None, name="ramp"):
    """Power-up: every supply and the bias enable rise from 0 V in 1 ns (all nodes at 0 V, uic),
    the ring in `band` at vctrl = vc, run to t_end.  Returns (nodeset, f): the node voltages
    averaged over the last periods as .nodeset lines (a guide for Newton: the bias is running,
    the ring near its balanced point), and the frequency over the last `counted` periods (None
    if counted is 0).  The bias starts in 18 to 27 ns (ptat bench) and the off bank plates settle
    in 7.4 ns (their slowest pull-down), so t_end defaults to 40 ns for a guide and 64 ns when
    counting."""
    tp = period_ns(band, c.name, vc) * 1e-9
    if step is None:
        step = sweep_plan(c, vc, [band], max(counted, 1))[1]
    if t_end is None:
        t_end = ramp_t_ns(c) * 1e-9 if counted else 40e-9
    tstart = t_end - (max(counted, 2) + 3) * tp / 0.9
    bits = ["%g" % (c.vddl if (band >> b) & 1 else 0.0) for b in range(5)]
    lines = bench_lines(c, vc, bits, kick=5e-9, ramp=1e-9)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "tran %.4g %.4g %.4g %.4g uic" % (step, t_end, tstart, step),
              "wrdata %s_all.txt all" % name, ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", name, folder, timeout_s=1800)
    path = os.path.join(folder, name + "_all.txt")
    names = open(path).readline().split()
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    col = {n: k for k, n in enumerate(names)}
    x = a[:, col["ckp"]] - a[:, col["ckn"]]
    t = a[:, 0]
    tc = spice.crossings(t, x, 0.0, rising=True)
    if len(tc) < 3:
        raise spice.SimError("%s: the ring does not oscillate %.0f ns after the ramp" % (name, t_end * 1e9))
    m = (t >= tc[0]) & (t <= tc[-1])
    f = None
    if counted:
        f, _ = freq_window(t, x, tstart, t_end, counted)
        if f is None:
            raise spice.SimError("%s: fewer than %d steady periods before %.0f ns" % (name, counted, t_end * 1e9))
    # every node, the devices' inner and thermal nodes too (left at 0 V, a thermal node sent the
    # HBT's temperature limiter NaN and Newton failed)
    vals = [(n, float(np.trapezoid(a[m, k], t[m]) / (t[m][-1] - t[m][0]))) for n, k in col.items()
            if k and n != "time" and "#" not in n and not n.startswith("@") and "(" not in n]
    ns = os.path.join(folder, name + "_nodeset.inc")
    with open(ns, "w") as fh:
        for k in range(0, len(vals), 8):
            fh.write(".nodeset " + " ".join("v(%s)=%.6g" % nv for nv in vals[k:k + 8]) + "\n")
    return ns, f


def _avg_nodeset(path, dst):
    """Every node of a power-up run's stored stretch (wrdata all), averaged over its whole
    periods, as .nodeset lines: the devices' inner and thermal nodes too (left at 0 V, a thermal
    node sent the HBT's temperature limiter NaN and Newton failed)."""
    names = open(path).readline().split()
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    col = {n: k for k, n in enumerate(names)}
    t = a[:, 0]
    tc = spice.crossings(t, a[:, col["ckp"]] - a[:, col["ckn"]], 0.0, rising=True)
    if len(tc) < 3:
        raise spice.SimError("%s: the ring does not oscillate by %.1f ns" % (path, t[-1] * 1e9))
    m = (t >= tc[0]) & (t <= tc[-1])
    vals = [(n, float(np.trapezoid(a[m, k], t[m]) / (t[m][-1] - t[m][0]))) for n, k in col.items()
            if k and n != "time" and "#" not in n and not n.startswith("@") and "(" not in n]
    with open(dst, "w") as fh:
        for k in range(0, len(vals), 8):
            fh.write(".nodeset " + " ".join("v(%s)=%.6g" % nv for nv in vals[k:k + 8]) + "\n")
    return dst


def power_up(c, folder, band, vc, counted, guide_only=False):
    """The bench's power-up run: every supply and the bias enable rise from 0 V in 1 ns (all
    nodes at 0 V, uic), the ring in `band` at vctrl = vc, run to RAMP_T_NS at the twin's step.
    At GUIDE_NS ngspice pauses, writes every node of its last periods (guide_all.txt, renamed
    from a scratch name once whole) and goes on: the bench's Newton guide is ready while the run
    is still going.  Returns the frequency over the last `counted` periods."""
    tp = period_ns(band, c.name, vc) * 1e-9
    step = sweep_plan(c, vc, [band], counted)[1]
    t_end, t_guide = ramp_t_ns(c) * 1e-9, GUIDE_NS * 1e-9
    tstart = t_guide - 5 * tp / 0.9          # stored from here: the guide's periods, then the count
    bits = ["%g" % (c.vddl if (band >> b) & 1 else 0.0) for b in range(5)]
    lines = bench_lines(c, vc, bits, kick=5e-9, ramp=1e-9)
    if guide_only:
        lines += [".control", "set wr_singlescale", "set wr_vecnames",
                  "tran %.4g %.4g %.4g %.4g uic" % (step, t_guide, tstart, step),
                  "wrdata guide_part.txt all", "shell mv guide_part.txt guide_all.txt", ".endc", ".end"]
        spice.run("\n".join(lines) + "\n", "ramp", folder, timeout_s=1800)
        return None
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "stop when time > %.4g" % t_guide,
              "tran %.4g %.4g %.4g %.4g uic" % (step, t_end, tstart, step),
              "wrdata guide_part.txt all", "shell mv guide_part.txt guide_all.txt",
              "delete all", "resume",
              "wrdata ramp_ck.txt v(ckp) v(ckn)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "ramp", folder, timeout_s=1800)
    a = np.loadtxt(os.path.join(folder, "ramp_ck.txt"), skiprows=1, ndmin=2)
    if a[-1, 0] < t_end * (1 - 1e-6):
        raise spice.SimError("power-up run stopped at %.2f ns" % (a[-1, 0] * 1e9))
    t, x = a[:, 0], a[:, 1] - a[:, 2]
    w0 = t_end - (counted + 3) * tp / 0.9
    f, _ = freq_window(t, x, w0, t_end, counted)
    if f is None:
        raise spice.SimError("power-up run: fewer than %d steady periods before %.0f ns" % (counted, t_end * 1e9))
    return f


def wait_guide(folder, fut):
    """The power-up run's guide (power_up), once ngspice has written it: its .nodeset lines."""
    path = os.path.join(folder, "guide_all.txt")
    while not os.path.exists(path):
        if fut.done():
            fut.result()                     # raises if the run failed
            if not os.path.exists(path):
                raise spice.SimError("power-up run ended without its guide at %.0f ns" % GUIDE_NS)
        time.sleep(0.5)
    return _avg_nodeset(path, os.path.join(folder, "guide_nodeset.inc"))


# At ff, with the cascoded divider cell as the ring's load, Newton fails from the power-up guide
# at 3.465 V (gmin and source stepping as well) and converges at 3.3 V, from where the corner's
# point takes 18 iterations.
NOMINAL_VDD = 3.3


def nominal_op(c, opdir, guide, vc=1.65):
    """The operating point of band 0 at vctrl = vc with every supply at NOMINAL_VDD (the corner's
    devices and temperature), from `guide`, ngspice's own sequence; its node voltages as .nodeset
    lines in opdir/nominal/nodeset.inc, whose path is returned."""
    nominal = copy.copy(c)
    nominal.vdd = NOMINAL_VDD
    sub = os.path.join(opdir, "nominal")
    spice.run(deck(nominal, [], "op", vc=vc, nodeset=guide), "vco_op", sub, timeout_s=90)
    out = os.path.join(sub, "nodeset.inc")
    write_nodeset(os.path.join(sub, "op_all.txt"), out)
    return out


def first_op(c, opdir, vc=1.65, guide=None):
    """The corner's operating point (band 0, vctrl = vc); its node voltages become the .nodeset
    of every sweep's operating point.  Newton alone is fragile here: from nothing, ptat's
    start-up kick (three gain stages) flips during gmin stepping and the op fails after minutes at
    ss and ff.  So Newton starts from a running circuit: the node voltages of a power-up
    transient (ramp_run; `guide` if the caller has one) as .nodeset.  Fallbacks, each cut at 90 s:
    the guide's point at the nominal supply, plain, stage 1 held apart (.ic), a supply sweep's
    end.  Returns the nodeset's path and whether the hold (.ic) was needed, which the sweeps then
    use as well."""
    err = None
    ramp_ns = None
    for how in ("ramp", "nominal", "plain", "held", "supply"):
        try:
            ns = None
            if how == "ramp":
                # the bench's own step: at a third of it the transient stopped at 8 ns (an HBT's
                # temperature limiter got NaN, tt)
                ns = ramp_ns = guide or ramp_run(c, opdir, 0, vc, name="guide")[0]
            elif how == "nominal":
                if ramp_ns is None or c.vdd == NOMINAL_VDD:
                    continue
                ns = nominal_op(c, opdir, ramp_ns, vc)
            elif how == "supply":
                ns = supply_sweep(c, opdir, vc)
            spice.run(deck(c, [], "op", vc=vc, ic=(how == "held"), nodeset=ns), "vco_op", opdir,
                      timeout_s=90)
        except (spice.SimError, subprocess.TimeoutExpired) as e:
            err = e
            continue
        out = os.path.join(opdir, "nodeset.inc")
        write_nodeset(os.path.join(opdir, "op_all.txt"), out)
        return out, how == "held"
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
    """(centre, low, high) vctrl of each local slope: the secants between adjacent points of
    SLOPE_V, centred between them."""
    return [(round(0.5 * (lo + hi), 4), round(lo, 4), round(hi, 4)) for lo, hi in zip(SLOPE_V[:-1], SLOPE_V[1:])]


def plan(c):
    """The corner's sweeps, (vctrl, bands, counted): the grid's bands at both ends of the window
    in groups of about seven (bands 0, 15 and 31 come from the slope runs, which include both
    ends), one-band runs at six control voltages in bands 0, 15 and 31, the top band at vctrl =
    vdd, and the op-started twin of the power-up run (band 0, 1.65 V)."""
    # a group shares b3 and b4: inside a sweep only the small bits switch (a b3 or b4 change
    # reaches its wide switches through the level shifter late and disturbed a whole window)
    groups = [[b for b in range(g, g + 8) if b not in SLOPE_BANDS] for g in range(0, 32, 8)]
    grid = [(v, g, COUNTED_SWEEP) for v in VWIN for g in groups]
    slopes = [(round(v, 4), [b], COUNTED_LOCAL) for v in SLOPE_V for b in SLOPE_BANDS]
    return grid + slopes + [(c.vdd, [0], COUNTED_LOCAL), (RAMP_V, [RAMP_BAND], COUNTED_RAMP)]


def bank_plan():
    """The bank bench's sweeps: each side of every carry of b3 and b4 at both ends of the window,
    grouped by their b3 and b4 as in plan()."""
    return [(v, g, COUNTED_SWEEP) for v in VWIN for g in ([7], [8, 15], [16, 23], [24])]


def run_sweeps(c, sweeps, jobs, held, stepped, tag, res, loc, swings, f_op, ns=None, ic=False, pool=None):
    """Run the sweeps and file each band's figures: grid and window ends in `res`, slope points in
    `loc`, the op-started twin of the power-up run in f_op[0].  A deck holds sweeps of one vctrl
    (`held[vc]`, its DC state as .ic; without `held`, each sweep's operating point is guided by
    the nodeset `ns`); a vctrl's sweeps are split into several decks where they would outweigh a
    worker's share, and the decks run in parallel, longest first.  Returns the
    points that counted no period, (band, vctrl, counted, swing, period seen in the window or
    None)."""
    cost = []
    for sw in sweeps:
        _, step, tstop, _ = sweep_plan(c, *sw, hold=round(sw[0], 4) in (held or {}))
        # an operating point in time points: about 1.3 s held or guided (deck start included), 9 s
        # by gmin or source stepping (ss), at about 8 ms a point
        cost.append(tstop / step + (1100 if stepped else 160))
    share = sum(cost) / (2.0 * jobs)
    decks = []
    for v in sorted({round(sw[0], 4) for sw in sweeps}):
        ks = sorted((k for k in range(len(sweeps)) if round(sweeps[k][0], 4) == v), key=lambda k: -cost[k])
        n = max(1, min(len(ks), int(np.ceil(sum(cost[k] for k in ks) / share))))
        bins, load = [[] for _ in range(n)], [0.0] * n
        for k in ks:
            j = int(np.argmin(load))
            bins[j].append(k)
            load[j] += cost[k]
        decks += [(load[j], bins[j]) for j in range(n) if bins[j]]
    decks = [ks for _, ks in sorted(decks, key=lambda d: -d[0])]
    work, plans = [], []
    for j, ks in enumerate(decks):
        folder = os.path.join(c.dir, "%s_%d" % (tag, j))
        os.makedirs(folder, exist_ok=True)
        spice.write_spiceinit(folder)
        h = (held or {}).get(round(sweeps[ks[0]][0], 4))
        text, pl = sweep_deck(c, [sweeps[k] for k in ks], "s%d" % j, ns, ic and not h,
                              held=h)
        work.append((text, "%s_%d" % (tag, j), folder))
        plans.append(pl)
    if pool is None:
        spice.run_many(work, workers=jobs)
    else:   # the bench's pool: decks longest first, each to the first worker free
        futs = [pool.submit(spice.run, *w) for w in work]
        try:
            for fut in futs:
                fut.result()
        except BaseException:
            for fut in futs:        # a failed deck fails the bench: the decks not started stay so
                fut.cancel()
            raise
    bad = []
    for j, ks in enumerate(decks):
        folder = os.path.join(c.dir, "%s_%d" % (tag, j))
        for i, k in enumerate(ks):
            vc, bands, n = sweeps[k][:3]
            wins = plans[j][i][3]
            path = os.path.join(folder, "s%d_%d.txt" % (j, i))
            for b, (f, p, sw), (w0, w1) in zip(bands, measure_sweep(path, c.vdd, bands, wins, n), wins):
                if f is None:
                    a = np.loadtxt(path, skiprows=1, ndmin=2)
                    tc = spice.crossings(a[:, 0], a[:, 1] - a[:, 2], 0.0, rising=True)
                    tc = tc[(tc >= w0) & (tc <= w1)]
                    tp = float(np.median(np.diff(tc))) if len(tc) >= 2 and sw >= 0.05 else None
                    bad.append((b, vc, n, sw, tp))
                    continue
                if n == COUNTED_RAMP:
                    f_op[0] = f
                    continue
                if n == COUNTED_LOCAL and vc <= VWIN[1] + 1e-9:
                    loc[(b, round(vc, 4))] = f
                if vc <= VWIN[1] + 1e-9 and round(vc, 4) not in VWIN and n == COUNTED_LOCAL:
                    continue
                res[(b, round(vc, 4))] = (f, p)
                if vc <= VWIN[1] + 1e-9:
                    swings.append((sw, b, vc))
    return bad


def overlap_pct(res, a, b):
    """Overlap of bands a and b over the control window, in % of the narrower span."""
    a0, a1 = sorted((res[(a, VWIN[0])][0], res[(a, VWIN[1])][0]))
    b0, b1 = sorted((res[(b, VWIN[0])][0], res[(b, VWIN[1])][0]))
    return 100.0 * (min(a1, b1) - max(a0, b0)) / min(a1 - a0, b1 - b0)


def bank_figures(res, seconds):
    pairs = [(7, 8), (15, 16), (23, 24)]
    ov = [overlap_pct(res, a, b) for a, b in pairs]
    spice.emit("carry_overlap_pct", min(ov), "%.2f")
    for (a, b), x in zip(pairs, ov):
        print("# bands %d/%d: %.4f to %.4f GHz against %.4f to %.4f GHz, overlap %.2f %%" % (
            a, b, res[(a, VWIN[0])][0] / 1e9, res[(a, VWIN[1])][0] / 1e9,
            res[(b, VWIN[0])][0] / 1e9, res[(b, VWIN[1])][0] / 1e9, x))
    print("# %.0f s" % seconds)


def main(bank=False):
    c = spice.Corner()
    t0 = time.time()
    jobs = max(1, int(os.environ.get("VARSYN_JOBS", "2")))
    sweeps = bank_plan() if bank else plan(c)
    pool = cf.ThreadPoolExecutor(max_workers=jobs)
    # the power-up run first, on one worker: its frequency is half of ramp_vs_op; its node
    # voltages at GUIDE_NS guide the corner's one Newton operating point (band 0, 1.65 V), from
    # which the vctrl continuation starts while the power-up run goes on; the sweeps then take
    # every free worker (with one job, the power-up run ends first)
    rampdir = os.path.join(c.dir, "vco_ramp")
    ramp = pool.submit(power_up, c, rampdir, RAMP_BAND, RAMP_V, COUNTED_RAMP, guide_only=bank)
    if jobs == 1:
        ramp.result()
    ns_ramp = wait_guide(rampdir, ramp)
    print("# %.0f s: the power-up run's guide at %.0f ns" % (time.time() - t0, GUIDE_NS))
    opdir = os.path.join(c.dir, "vco_op")
    ns, ic = first_op(c, opdir, guide=ns_ramp)
    # every sweep starts from its vctrl's DC state, held but for the band's nodes: one continuation
    # in vctrl from the corner's operating point gives them; vctrl = vdd keeps an operating point
    # guided by the corner's.  Where the corner's operating point needed gmin stepping (an HBT's
    # temperature limiter gets NaN in the first iteration, even from the op's own node voltages),
    # a held operating point needs it too, so there every sweep's operating point is guided by the
    # corner's, without the continuation's own operating points.  Such a point takes ngspice's
    # whole sequence: source stepping alone, once used there, failed at tt and cold_low with the
    # cascoded divider cell where Newton from the guide converges
    stepped = "gmin stepping" in open(os.path.join(opdir, "vco_op.log"), errors="replace").read()
    # (an op with stage 1 held apart is no DC state: the chain then solves 1.65 V again)
    held = {} if stepped else vc_states(c, opdir, sorted({round(sw[0], 4) for sw in sweeps}), ns,
                                        first=None if ic else os.path.join(opdir, "op_all.txt"))
    print("# %.0f s: operating points done; sweeps start" % (time.time() - t0))
    res, loc, swings = {}, {}, []
    f_op = [None]
    bad = run_sweeps(c, sweeps, jobs, held, stepped, "vco", res, loc, swings, f_op, ns=ns, ic=ic, pool=pool)
    f_ramp = ramp.result()
    print("# %.0f s: sweeps and the power-up run done" % (time.time() - t0))
    if bad:
        # a band counted no period: its window came from the period table; where the window held
        # a period or more, run that band alone once more, timed by the period it showed (a band
        # far from the table, as with the bank's bits exchanged, is then measured, not dropped)
        retry = []
        for b, vc, n, sw, tp in bad:
            if tp is None:
                continue
            retry.append((vc, [b], n, [tp]))
        print("# %d points counted no period in their windows; %d run again alone" % (len(bad), len(retry)))
        bad = [x for x in bad if x[4] is None]
        if retry:
            bad += run_sweeps(c, retry, jobs, held, stepped, "vco_retry", res, loc, swings, f_op, ns=ns, ic=ic,
                              pool=pool)
    f_op = f_op[0]
    with open(os.path.join(c.dir, "tuning.csv"), "w") as fh:
        fh.write("band,vctrl_v,f_ghz,power_mw\n")
        for (band, v), (f, p) in sorted(res.items()):
            fh.write("%d,%.4f,%.6f,%.4f\n" % (band, v, f / 1e9, p * 1e3))
    with open(os.path.join(c.dir, "local.csv"), "w") as fh:
        fh.write("band,vctrl_v,f_ghz\n")
        for (band, v), f in sorted(loc.items()):
            fh.write("%d,%.4f,%.6f\n" % (band, v, f / 1e9))
    if bad:
        for band, v, _, sw, _ in bad:
            print("no oscillation: band %d vctrl %.3f (single-ended swing %.3f V)" % (band, v, sw))
        sys.exit(1)

    if bank:
        bank_figures(res, time.time() - t0)
        return

    lo = {b: res[(b, VWIN[0])][0] for b in range(32)}
    hi = {b: res[(b, VWIN[1])][0] for b in range(32)}
    fmin = min(min(lo[b], hi[b]) for b in range(32))
    fmax = max(max(lo[b], hi[b]) for b in range(32))
    ov = []
    for b in range(31):
        ov.append(overlap_pct(res, b, b + 1))
    # band step between adjacent bands' centres (geometric mean of the two ends), in % of the lower
    mid = {b: (lo[b] * hi[b]) ** 0.5 for b in range(32)}
    steps = [100.0 * abs(mid[b] - mid[b + 1]) / min(mid[b], mid[b + 1]) for b in range(31)]
    kv = []
    for band in SLOPE_BANDS:
        for v, lo_v, hi_v in slope_pairs():
            f0, f1 = loc[(band, lo_v)], loc[(band, hi_v)]
            kv.append(100.0 * np.log(f1 / f0) / (hi_v - lo_v))
    near = min(res, key=lambda k: abs(res[k][0] - 3.5e9) if k[1] <= VWIN[1] + 1e-9 else 1e30)
    fabs = res[(0, round(c.vdd, 4))][0]
    ramp_pct = 100.0 * (f_ramp / f_op - 1.0)

    spice.emit("fmin_ghz", fmin / 1e9, "%.4f")
    spice.emit("fmax_ghz", fmax / 1e9, "%.4f")
    spice.emit("overlap_pct", min(ov), "%.2f")
    spice.emit("band_step_max_pct", max(steps), "%.3f")
    spice.emit("kvco_min_pct_v", min(kv), "%.3f")
    spice.emit("kvco_max_pct_v", max(kv), "%.3f")
    spice.emit("power_mw", res[near][1] * 1e3, "%.3f")
    spice.emit("fabsmax_ghz", fabs / 1e9, "%.4f")
    spice.emit("swing_min_v", min(swings)[0], "%.3f")
    spice.emit("ramp_vs_op_pct", abs(ramp_pct), "%.4f")
    vs = sorted({round(sw[0], 4) for sw in sweeps})
    print("# operating point %s; sweeps from their vctrl's DC state at %s V, guided by it at %s V%s" % (
        "with stage 1 held apart (.ic)" if ic else "guided by the power-up run",
        " ".join("%.3f" % v for v in vs if v in held) or "none",
        " ".join("%.3f" % v for v in vs if v not in held) or "none",
        " (gmin stepping)" if stepped and len(held) < len(vs) else ""))
    print("# corner %s: %d points, worst overlap pair %d/%d, largest step %d/%d, power at band %d "
          "vctrl %.2f (%.3f GHz), %.0f s" % (c.name, len(res), int(np.argmin(ov)), int(np.argmin(ov)) + 1,
                                             int(np.argmax(steps)), int(np.argmax(steps)) + 1, near[0],
                                             near[1], res[near][0] / 1e9, time.time() - t0))
    print("# least single-ended swing at ckp/ckn (window): %.3f V (band %d, vctrl %.3f)" % min(swings))
    print("# band %d at %.2f V: %.5f GHz %.0f ns after a 1 ns supply ramp, %.5f GHz from the operating "
          "point (%+.4f %%)" % (RAMP_BAND, RAMP_V, f_ramp / 1e9, ramp_t_ns(c), f_op / 1e9, ramp_pct))
    print("# local Kvco/f (%%/V) in bands %s at %s V: %s" % (
        SLOPE_BANDS, " ".join("%.3f" % v for v, _, _ in slope_pairs()), " ".join("%.2f" % k for k in kv)))
    print("# period estimate / measured at the window's ends: %s" % " ".join(
        "%.2f/%.2f" % (period_ns(b, c.name, 1.0) * lo[b] * 1e-9, period_ns(b, c.name, 2.3) * hi[b] * 1e-9)
        for b in range(0, 32, 5)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:] == ["bank"])
        spice.cost()
    except spice.SimError as e:
        print(str(e), file=sys.stderr)
        sys.exit(2)
