"""The model's parameter files from the block measurements of one corner (model/measure.py).

Writes, into the bench's folder, the three files that the real-number model reads ("Varsyn block
interfaces", "Model"): params.txt, vco.txt (all 32 bands) and cp.txt (codes 0..15).

The ring.  Its period is a share that the bank does not touch and a share that the capacitance
switched in by the bank adds, both set by the tail current that VCTRL tunes.  Two things are
taken apart:
  - each band's period in mid-window, T(n, 1.65 V), from the bank's measured shape: both sides
    of every carry of b2 and above (bands 0, 3, 4, 7, 8, 11, 12, 15, 16, 19, 20, 23, 24, 27, 28
    and 31) measured there, the bands between on a monotone cubic in the band code (the bank is
    binary, but its bits are not exactly in ratio: a quadratic through 0, 16 and 31 missed band 8
    by 2 % in period at typical, a cubic through 0 and 8 missed band 7 by 1.9 % at tt, and one
    through 8 and 15 missed band 12 by 0.83 % at ff);
  - its tuning against VCTRL, T(n, v)/T(n, 1.65 V), from the period's quadratic in the band code
    Q(n, v) = a(v) + b(v) n + c(v) n^2 through bands 0, 16 and 31 at each VCTRL point (the larger
    the bank's share, the more the period tunes: band 16's share tunes faster than band 31's, so a
    straight mix of the two ends misses band 16's gain by 6 %).  Band 16 is measured at 1.0, 1.65
    and 2.3 V; at the VCTRL points between, its place between the ends,
    s(v) = (T(16, v) - T(0, v))/(T(31, v) - T(0, v)), is taken linear in VCTRL: s moves by about
    1e-3 across the window, and the line through three points gave band 16's period at 1.325 and
    1.975 V within 4e-4 at tt, ss and ff (model bench runs of 2026-12-21 that measured it there).
So T(n, v) = T(n, 1.65) Q(n, v)/Q(n, 1.65), exact at every measured point but the check: band 8
at 2.3 V (ring_fit_err, its period error).  The table ends at 2.3 V, where the model holds the
frequency (the ring's absolute maximum, at VCTRL = vdd, is the oscillator bench's figure).

The pump.  Each code's up, down and offset currents as measured (out = 1.65 V), and its gain
in the loop: the slope of a period's charge against the lag, and the lag at which that charge
balances, measured at one code with the PFD and the real filter (model/measure.py pump_loop).
Every code's slope is its DC Icp times the ratio found at that code.

The filter.  R1, C1, C2, R3, C3 as solved from the AC probe, each C the total at its node.

Parameters not measured in this bench say where their value comes from, in the file.
"""
import os
import re

import numpy as np

ENDS = (0, 31)
QUAD = (0, 16, 31)    # the bands Q(n, v) passes through
SHAPE_V = 1.65        # the bank's shape is measured here

# Not measured here: each with its source.
T_RST = {"tt": 0.95e-9, "ss": 1.37e-9, "ff": 0.72e-9}   # the pfd's both-high time ("Design failures", pfd)
T_DIV = 300e-12     # oscillator edge to DIV at the PFD: a constant delay only moves the locked phase
DIV_WIDTH = 5.7     # DIV's widened pulse, oscillator periods (top/divider.sp, divider bench at tt)
T_BIAS = 30e-9      # bias start-up bound (row bias_start_fast)
T_HOLD = 1e-6       # hold settling bound (DR1)
R_HOLD = 1e3        # hold buffer's output resistance as the model's plan value (tau 81 ns)
V_WIN = (1.0, 2.3)  # the ring's control window and the pump's compliance ("Blocks and ports")


def _pchip(x, y, xq):
    """The monotone cubic through (x, y) (Fritsch and Carlson) at xq."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros_like(y)
    m[0], m[-1] = d[0], d[-1]
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    k = np.clip(np.searchsorted(x, xq) - 1, 0, len(x) - 2)
    t = (xq - x[k]) / h[k]
    return ((2 * t**3 - 3 * t**2 + 1) * y[k] + (t**3 - 2 * t**2 + t) * h[k] * m[k]
            + (-2 * t**3 + 3 * t**2) * y[k + 1] + (t**3 - t**2) * h[k] * m[k + 1])


def with_mid(ring):
    """The measured f(band, vctrl) with band 16 added where bands 0 and 31 are measured inside the
    window and band 16 is not: its place between them, s(v), linear in VCTRL between the nearest
    points where it is measured (the window's ends and middle)."""
    f = dict(ring["f"])
    mid = QUAD[1]
    ends = [v for v in ring["vctrl"] if (ENDS[0], v) in f and (ENDS[1], v) in f and v <= V_WIN[1] + 1e-9]
    have = sorted(v for v in ends if (mid, v) in f)
    if len(have) < 2:
        raise ValueError("ring fit: band %d measured at %d VCTRL points (2 or more needed)" % (mid, len(have)))

    def period(b, v):
        return 1.0 / f[(b, v)]
    share = [(period(mid, v) - period(ENDS[0], v)) / (period(ENDS[1], v) - period(ENDS[0], v)) for v in have]
    for v in ends:
        if (mid, v) not in f:
            if not have[0] < v < have[-1]:
                raise ValueError("ring fit: band %d at %.3f V lies outside its measured points" % (mid, v))
            s = float(np.interp(v, have, share))
            f[(mid, v)] = 1.0 / (period(ENDS[0], v) + s * (period(ENDS[1], v) - period(ENDS[0], v)))
    return dict(ring, f=f)


def bank_share(ring):
    """D(n) for n = 0..31 from the bands measured at SHAPE_V."""
    f = ring["f"]
    sv = round(SHAPE_V, 4)
    t0, t1 = 1.0 / f[(ENDS[0], sv)], 1.0 / f[(ENDS[1], sv)]
    knots = sorted(b for (b, v) in f if v == sv)
    d = [(1.0 / f[(b, sv)] - t0) / (t1 - t0) for b in knots]
    if knots[0] != 0 or knots[-1] != 31 or np.any(np.diff(d) <= 0):
        raise ValueError("ring fit: the bank's share at %.2f V is not monotone in the band code: %s"
                         % (SHAPE_V, ", ".join("%d:%.4f" % x for x in zip(knots, d))))
    return _pchip(knots, d, np.arange(32)), knots


def quad_fit(ring):
    """{v: (a, b, c)} of Q(n, v) = a + b n + c n^2 at every measured VCTRL point."""
    f = ring["f"]
    coeffs = {}
    for v in ring["vctrl"]:
        pts = [(b, 1.0 / f[(b, v)]) for b in QUAD if (b, v) in f]
        if len(pts) == 3:
            coeffs[v] = tuple(np.polyfit([p[0] for p in pts], [p[1] for p in pts], 2)[::-1])
    inwin = [v for v in coeffs if v <= V_WIN[1] + 1e-9]
    top = max(inwin)
    for v in ring["vctrl"]:
        if v in coeffs or v <= V_WIN[1] + 1e-9:
            continue
        pts = [(b, 1.0 / f[(b, v)]) for b in ENDS if (b, v) in f]
        if len(pts) != 2:
            continue
        a2, b2, c2 = coeffs[top]
        k = c2 / b2                       # c/b as at the window's top
        (n0, t0), (n1, t1) = pts
        u0, u1 = n0 + k * n0 * n0, n1 + k * n1 * n1    # t = a + b (n + k n^2)
        b = (t1 - t0) / (u1 - u0)
        coeffs[v] = (t0 - b * u0, b, b * k)
    return coeffs


def ring_table(ring):
    """(vs, f[band][k] at the VCTRL points vs, check): check = the relative period error of the
    fit at the measured points that it does not pass through (None if there are none)."""
    meas = ring["f"]
    ring = with_mid(ring)
    f = ring["f"]
    share, knots = bank_share(ring)
    sv = round(SHAPE_V, 4)
    t_mid = 1.0 / f[(ENDS[0], sv)] + (1.0 / f[(ENDS[1], sv)] - 1.0 / f[(ENDS[0], sv)]) * share
    coeffs = quad_fit(ring)
    if sv not in coeffs:
        raise ValueError("ring fit: bands %s not all measured at %.2f V" % (QUAD, SHAPE_V))
    vs = sorted(coeffs)
    n = np.arange(32)
    q = lambda v: coeffs[v][0] + coeffs[v][1] * n + coeffs[v][2] * n * n
    table = np.array([1.0 / (t_mid * q(v) / q(sv)) for v in vs]).T
    errs = [table[b, vs.index(v)] / meas[(b, v)] - 1.0 for (b, v) in meas
            if v in vs and b not in QUAD and v != sv]
    check = None if not errs else -max(errs, key=abs)     # period error = -(frequency error)
    return np.array(vs), table, check


def netlist_source(netlist):
    """How the bench's netlist holds its blocks, in words: which are extracted, the rest schematic."""
    drawn = re.findall(r"^\*\s*(\w+), extracted by (\w+)", open(netlist).read(), re.M)
    if not drawn:
        return "schematic"
    return "%s extracted by %s, the other blocks schematic" % (
        " and ".join(name for name, _ in drawn), drawn[0][1])


def write_vco(path, vs, table, corner, check, knots, source="schematic"):
    with open(path, "w") as fh:
        fh.write("# Varsyn ring tuning table, corner %s: band vctrl_V f_Hz\n" % corner)
        fh.write("# Written by model/fit.py from the ring measured in this bench run (%s):\n" % source)
        fh.write("# T(n, v) = T(n, %.2f) Q(n, v)/Q(n, %.2f): the bank's shape at %.2f V (bands %s), the tuning\n"
                 % (SHAPE_V, SHAPE_V, SHAPE_V, ", ".join(str(k) for k in knots)))
        fh.write("# from Q(n, v) = a + b n + c n^2 through bands %s at each VCTRL (band %d between its measured\n"
                 "# points from its place between the ends, linear in VCTRL)%s.\n" % (
            ", ".join(str(k) for k in QUAD), QUAD[1], "" if check is None else
            " (check point off the fit by %+.3f %% in period)" % (100 * check)))
        for n in range(32):
            for v, fr in zip(vs, table[n]):
                fh.write("%d %.4f %.6e\n" % (n, v, fr))


def write_cp(path, pump, corner, source="schematic"):
    with open(path, "w") as fh:
        fh.write("# Varsyn pump currents, corner %s: code icp_up_A icp_dn_A ioff_A\n" % corner)
        fh.write("# Written by model/fit.py from the pump measured in this bench run (%s, out = 1.65 V).\n" % source)
        for k, up, dn, off in pump["codes"]:
            fh.write("%d %.6e %.6e %.6e\n" % (k, up, dn, off))


def read_params(path):
    """The params file as {name: value}: `name value  # reason` lines, comments and blank lines
    skipped.  The one reader of the format that write_params writes (model/sim.py and
    model/loop.py use it)."""
    out = {}
    for line in open(path):
        tok = line.split("#", 1)[0].split()
        if len(tok) >= 2:
            out[tok[0]] = float(tok[1])
    return out


def write_params(path, c, filt, pump, pump_loop, source="schematic"):
    ratio = float(np.mean([off / (0.5 * (up + dn)) for _, up, dn, off in pump["codes"]]))
    code = pump_loop["code"]
    _, up, dn, _ = pump["codes"][code]
    gain_ratio = pump_loop["slope"] / (0.5 * (up + dn))
    rows = [
        ("f_ref", 125e6, "reference frequency"),
        ("vdd", c.vdd, "3.3 V supply at the corner"),
        ("vddl", c.vddl, "1.2 V supply at the corner"),
        ("r1", filt["r1"], "filter, measured (AC probe, this run)"),
        ("c1", filt["c1"], "measured"),
        ("c2", filt["c2"], "measured: total at the pump node, the pump's output included"),
        ("r3", filt["r3"], "measured"),
        ("c3", filt["c3"], "measured: total at VCTRL, the ring's tuning input included"),
        ("t_rst", T_RST.get(c.name, T_RST["ss"]),
         "not measured here: the pfd's both-high time at this corner (Design failures, pfd)"),
        ("ioff_ratio", ratio, "measured: mean Ioff/Icp over the codes (cp file wins per code)"),
        ("cp_code_meas", code, "the code of the pump's measurement in the loop's conditions"),
        ("cp_slope", pump_loop["slope"],
         "measured: charge per second of lag at the balance (the loop's Icp), REF ahead of DIV"),
        ("cp_gain_ratio", gain_ratio, "cp_slope over that code's DC (up + down)/2, for every code"),
        ("cp_balance", pump_loop["balance"], "measured: the lag at which a period's charge is zero"),
        ("v_cp_lo", V_WIN[0], "pump compliance (Blocks and ports)"),
        ("v_cp_hi", V_WIN[1], ""),
        ("v_win_lo", V_WIN[0], "the ring's control window"),
        ("v_win_hi", V_WIN[1], ""),
        ("t_hold", T_HOLD, "hold settling bound (DR1)"),
        ("r_hold", R_HOLD, "not measured here: the hold buffer as the model's plan value"),
        ("t_div", T_DIV, "not measured here: a constant delay; moves the locked phase only"),
        ("div_width", DIV_WIDTH, "not measured here: DIV's width in oscillator periods (divider bench, tt)"),
        ("t_bias", T_BIAS, "not measured here: bias start-up bound (row bias_start_fast)"),
    ]
    with open(path, "w") as fh:
        fh.write("# Varsyn model parameters, corner %s: name value, SI units.\n" % c.name)
        fh.write("# Written by model/fit.py from this bench run's measurements (%s).\n" % source)
        for k, v, why in rows:
            fh.write("%-11s %-14.6g%s\n" % (k, v, ("# " + why) if why else ""))


def fit(c, folder, ring, pump, filt, pump_loop):
    """Write params.txt, vco.txt and cp.txt into `folder`; return their paths and the fit check."""
    vs, table, check = ring_table(ring)
    paths = {k: os.path.join(folder, k + ".txt") for k in ("params", "vco", "cp")}
    source = netlist_source(c.netlist)
    write_vco(paths["vco"], vs, table, c.name, check, bank_share(ring)[1], source)
    write_cp(paths["cp"], pump, c.name, source)
    write_params(paths["params"], c, filt, pump, pump_loop, source)
    return dict(paths, ring_fit_err=check, vctrl=vs, table=table)
