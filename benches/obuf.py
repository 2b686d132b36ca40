"""Output buffer bench (cells obuf, ptat): duty, power, input capacitance and CLKOUT's gate."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
import numpy as np  # noqa: E402
import spice  # noqa: E402
from spice import Corner, crossings, emit, load_wrdata, run_many  # noqa: E402

FREQS = [(1.75e9, "1g75"), (3.5e9, "3g5"), (4.4e9, "4g4")]
GATED = ("1g75", "3g5", "4g4")
SETTLE = 10e-9
NMEAS = 17
AMP = 0.3
RS = 100.0
CLOAD = "100f"
GATE_RS = 1e3
GATE_EDGE = 50e-12

# after the duty window the gate closes and opens three times, a whole number of periods plus 0.37
# apart, so its six edges meet six phases of the clock
GATE_TOGGLES = 6
GATE_LATENCY_NS = 2.0
MIN_PULSE = 0.45


def common(c, gate):
    cm = c.vdd - 1.0
    return ("Vss vss 0 0\n"
            "Vdd vdd 0 %g\n" % c.vdd +
            "Vddl vddl 0 %g\n" % c.vddl +
            "Vbias vb 0 %g\n" % c.vdd +
            "Xb vb o1 o2 o3 ibuf vb vss ptat\n"
            "XL1 o1 o1 vss vss npn13G2 Nx=1\n"
            "XL2 o2 o2 vss vss npn13G2 Nx=1\n"
            "XL3 o3 o3 vss vss npn13G2 Nx=1\n"
            "Rp sp inp %g\n" % RS +
            "Rn sn inn %g\n" % RS +
            "Vg gs 0 %s\n" % gate +
            "Rg gs gate %g\n" % GATE_RS +
            "Xdut inp inn ibuf gate out vdd vddl vss obuf\n"
            "Cload out vss %s\n" % CLOAD), cm


def ncycles(f):
    return int(np.ceil(SETTLE * f)) + NMEAS


def latency(f):
    """Periods allowed for the gate to take effect: the synchronizer needs up to four at 1.75 GHz
    and skips cycles at 4.4 GHz at ss, where its flip-flops settle in more than a half period."""
    return max(4.0, GATE_LATENCY_NS * 1e-9 * f)


def spacing(f):
    return np.ceil(latency(f) + 4.0) + 0.37


def gate_times(f):
    start = (ncycles(f) + 1) / f
    return [start + k * spacing(f) / f for k in range(GATE_TOGGLES)]


def stop_cycles(f, tag):
    if tag in GATED:
        return int(np.ceil(gate_times(f)[-1] * f + spacing(f)))
    return ncycles(f)


def gate_wave(c, f, tag):
    """The gate, open through the duty window, then closed and opened again at eight phases."""
    if tag not in GATED:
        return "%g" % c.vddl
    pts = ["0 %g" % c.vddl]
    level = c.vddl
    for t in gate_times(f):
        new = c.vddl - level
        pts += ["%.6g %.6g" % (t, level), "%.6g %.6g" % (t + GATE_EDGE, new)]
        level = new
    return "pwl(%s)" % " ".join(pts)


def trapezoid(lo, hi, cm, T, tr):
    """Clock from the common mode half-way up its first edge, then trapezoids of period T."""
    pts = [(0, cm), (tr / 2, hi), (T / 2 - tr / 2, hi), (T / 2 + tr / 2, lo), (T - tr / 2, lo),
           (T + tr / 2, hi)]
    return "pwl(%s) r=%g" % (" ".join("%.6g %.6g" % p for p in pts), tr / 2)


def tran_deck(c, f, stop, gate):
    body, cm = common(c, gate)
    T = 1.0 / f
    tr = 0.3 * T / 2
    lo, hi = cm - AMP / 2, cm + AMP / 2
    return "\n".join([
        "* obuf bench: %.3g GHz" % (f / 1e9), c.includes(), body,
        ".options temp=%g" % c.temp,
        "Vp sp 0 %s" % trapezoid(lo, hi, cm, T, tr),
        "Vn sn 0 %s" % trapezoid(hi, lo, cm, T, tr),
        ".control",
        "* a stop on a breakpoint stalled at ss, so the run ends a quarter period past one",
        "tran %g %g 0 %g" % (T / 50, (stop + 0.25) * T, T / 50),
        "wrdata tran.txt v(out) i(Vdd) i(Vddl) v(gate)",
        ".endc", ".end"]) + "\n"


def cin_deck(c):
    body, cm = common(c, "%g" % c.vddl)
    lo, hi = cm - AMP / 2, cm + AMP / 2
    return "\n".join([
        "* obuf bench: input capacitance", c.includes(), body,
        ".options temp=%g" % c.temp,
        "Vp sp 0 dc %g ac 1" % lo, "Vn sn 0 dc %g" % hi,
        ".control",
        "ac lin 1 3.5e9 3.5e9",
        "let cx = imag(-i(Vp)/v(inp))/(2*pi*3.5e9)*1e15",
        'echo "cin_ff = $&cx"',
        "alter Vp dc = %g" % hi, "alter Vn dc = %g" % lo,
        "ac lin 1 3.5e9 3.5e9",
        "let cx = imag(-i(Vp)/v(inp))/(2*pi*3.5e9)*1e15",
        'echo "cin_ff = $&cx"',
        ".endc", ".end"]) + "\n"


def check_gate(c, f, tag, t, v):
    """Pulses of `out` from the duty window on: (shortest pulse in periods, runts, edges while
    closed, openings that gave no pulse, opening latency in periods)."""
    T = 1.0 / f
    lat = latency(f) * T
    low, mid, high = 0.1 * c.vddl, 0.5 * c.vddl, 0.9 * c.vddl
    m = t >= SETTLE
    t, v = t[m], v[m]
    toggles = gate_times(f)
    closes = toggles[0::2]
    opens = toggles[1::2]

    # every excursion above 10 % of vddl must reach 90 %
    starts = crossings(t, v, low, True)
    ends = crossings(t, v, low, False)
    ends = ends[ends > starts[0]]
    starts = starts[:len(ends)]
    runts = sum(1 for a, b in zip(starts, ends) if v[(t >= a) & (t <= b)].max() < high)

    # widths at vddl/2 from the duty window to the end, closed spans left out
    ups = crossings(t, v, mid, True)
    dns = crossings(t, v, mid, False)
    spans = [(t[0], closes[0] + lat)]
    spans += [(a, b + lat) for a, b in zip(opens, closes[1:])]
    spans.append((opens[-1], t[-1]))
    shortest, slowest, missed = np.inf, 0.0, 0
    for a, b in spans:
        u = ups[(ups > a) & (ups < b)]
        if len(u) < 2:
            missed += 1
            continue
        if a in opens:
            slowest = max(slowest, (u[0] - a) / T)
        d = dns[(dns > u[0]) & (dns < b + T)]
        n = min(len(u), len(d))
        highs = d[:n] - u[:n]
        lows = u[1:n] - d[:n - 1]
        shortest = min(shortest, highs.min() / T, lows.min() / T if len(lows) else np.inf)

    # nothing may pass while the gate is closed, once the closing has had its latency
    edges = 0
    for a, b in zip(closes, opens):
        w = (t >= a + lat) & (t <= b)
        if w.sum() < 2:
            raise SystemExit("obuf bench: %s closed window at %.4g s is empty" % (tag, a))
        edges += int(np.count_nonzero((v[w][:-1] < low) & (v[w][1:] >= low))) + int(v[w][0] >= low)
    return shortest, runts, edges, missed, slowest


def main():
    c = Corner()
    d = c.dir
    jobs = [(tran_deck(c, f, stop_cycles(f, tag), gate_wave(c, f, tag)), "obuf_%s" % tag,
             os.path.join(d, tag)) for f, tag in FREQS]
    jobs.append((cin_deck(c), "obuf_cin", os.path.join(d, "cin")))
    res = run_many(jobs)

    # duty and power with the gate open
    duties, settle, power, runs = {}, 0.0, None, {}
    for f, tag in FREQS:
        n = ncycles(f)
        t, y = load_wrdata(os.path.join(d, tag, "tran.txt"))
        runs[tag] = (t, y)
        v = y[:, 0]
        up = crossings(t, v, c.vddl / 2, True)
        dn = crossings(t, v, c.vddl / 2, False)
        up = up[up < n / f]
        if len(up) < 20:
            raise SystemExit("obuf bench: %s shows %d rising edges in %d cycles" % (tag, len(up), n))
        up = up[-17:]
        dn = dn[dn > up[0]]
        if len(dn) < 16:
            raise SystemExit("obuf bench: %s shows too few falling edges" % tag)
        per = np.diff(up)
        if np.any(np.abs(per * f - 1) > 0.05):
            raise SystemExit("obuf bench: %s output does not follow the input" % tag)
        duty = 100.0 * (dn[:16] - up[:16]) / per
        duties[tag] = duty.mean()
        settle = max(settle, abs(duty[8:].mean() - duty[:8].mean()))
        if tag == "3g5":
            m = (t >= up[0]) & (t <= up[-1])
            tm = t[m]
            p = -(np.trapezoid(y[m, 1], tm) * c.vdd + np.trapezoid(y[m, 2], tm) * c.vddl) / (tm[-1] - tm[0])
            power = 1e3 * p
    emit("duty_min_pct", min(duties.values()), "%.3f")
    emit("duty_max_pct", max(duties.values()), "%.3f")
    for _, tag in FREQS:
        emit("duty_%s_pct" % tag, duties[tag], "%.3f")
    emit("power_mw", power, "%.4f")
    cin = [float(l.partition("=")[2]) for l in res[-1][0].splitlines() if l.startswith("cin_ff")]
    if len(cin) != 2:
        raise SystemExit("obuf bench: the input-capacitance run printed %d of 2 values" % len(cin))
    emit("cin_ff", max(cin), "%.2f")
    emit("duty_settle_pct", settle, "%.3f")

    # the gate closed and opened at eight phases of the clock
    shortest, runts, edges, missed = np.inf, 0, 0, 0
    for f, tag in FREQS:
        if tag not in GATED:
            continue
        t, y = runs[tag]
        if t[-1] < gate_times(f)[-1] + latency(f) / f:
            raise SystemExit("obuf bench: %s stopped at %.4g s" % (tag, t[-1]))
        s, r, e, m, lat = check_gate(c, f, tag, t, y[:, 0])
        emit("gate_%s_min_pulse_pct" % tag, 100.0 * s, "%.3f")
        emit("gate_%s_open_periods" % tag, lat, "%.2f")
        shortest, runts, edges, missed = min(shortest, s), runts + r, edges + e, missed + m
    emit("gate_min_pulse_pct", 100.0 * shortest, "%.3f")
    emit("gate_runts", runts, "%d")
    emit("gate_closed_edges", edges, "%d")
    emit("gate_missed_openings", missed, "%d")
    emit("gate_ok", 1 if (shortest >= MIN_PULSE and runts == 0 and edges == 0 and missed == 0) else 0, "%d")


if __name__ == "__main__":
    main()
    spice.cost()
