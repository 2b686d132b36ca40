"""Output buffer bench (cells obuf, ptat): duty cycle at 1.75, 3.5 and 4.4 GHz, power, input capacitance.

The buffer's ib comes from a real ptat (its ib_buf output; the other three outputs into npn13G2
diodes like their receivers). The input is driven differentially at the ring's levels: common mode
VDD - 1.0 V, 0.3 V single-ended swing (the least the ring guarantees), trapezoids whose edges take
30 % of each half period, each side through 100 ohm (the emitter followers' output resistance and
the route). The output drives 100 fF. obuf's own supplies (vdd, vddl) are separate sources, so
power_mw counts obuf alone: its 50 uA bias is ptat's, counted in ptat's power.

Runs (at the corner's process, supply and temperature):
  f1, f2, f3  transient at 1.75, 3.5, 4.4 GHz: 10 ns of settling and then 17 cycles, 50 points
              a cycle at least (against 100: duty within 0.03 %, 0.2 ps of edge timing, scratch
              runs at tt); duty of `out` at VDDL/2 averaged over the last 16 cycles.
              duty_settle_pct: the largest change between the means of the last two groups of 8
              cycles, any frequency (shows it settled). Each input starts at the common mode and
              enters the trapezoid half-way up its first edge, so the operating point is the
              balanced pair's: every coupling capacitor starts at the average it holds while
              switching: at tt the duty settles within 0.05 % in about 5 ns (scratch run, 3.5 GHz:
              49.23 % after 6 ns, 49.21 % after 18 ns; from one input high it took about 9 ns);
              cold at low supply (cold_low) the stages' self-bias takes about 10 ns.
  cin         small-signal input admittance of inp at 3.5 GHz (inn held), as a capacitance, with
              the pair switched either way; the larger.
Printed: duty_min_pct, duty_max_pct (over the three frequencies), duty_<f>_pct for each,
power_mw (3.5 GHz, vdd and vddl), cin_ff, duty_settle_pct.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
import numpy as np  # noqa: E402
import spice  # noqa: E402
from spice import Corner, crossings, emit, load_wrdata, run_many  # noqa: E402

FREQS = [(1.75e9, "1g75"), (3.5e9, "3g5"), (4.4e9, "4g4")]
SETTLE = 10e-9  # before the 17 measured cycles
NMEAS = 17
AMP = 0.3      # single-ended peak-to-peak swing at each input
RS = 100.0     # source resistance of each input
CLOAD = "100f"


def common(c):
    cm = c.vdd - 1.0
    return ("Vss vss 0 0\n"
            "Vdd vdd 0 %g\n" % c.vdd +
            "Vddl vddl 0 %g\n" % c.vddl +
            "Vbias vb 0 %g\n" % c.vdd +                      # ptat's own supply
            "Xb vb o1 o2 o3 ibuf vb vss ptat\n"
            "XL1 o1 o1 vss vss npn13G2 Nx=1\n"
            "XL2 o2 o2 vss vss npn13G2 Nx=1\n"
            "XL3 o3 o3 vss vss npn13G2 Nx=1\n"
            "Rp sp inp %g\n" % RS +
            "Rn sn inn %g\n" % RS +
            "Xdut inp inn ibuf out vdd vddl vss obuf\n"
            "Cload out vss %s\n" % CLOAD), cm


def ncycles(f):
    return int(np.ceil(SETTLE * f)) + NMEAS


def trapezoid(lo, hi, cm, T, tr):
    """The input's clock: from the common mode half-way up its first edge, then trapezoids of
    period T with edges of tr, repeated (r=) from the end of that half edge."""
    pts = [(0, cm), (tr / 2, hi), (T / 2 - tr / 2, hi), (T / 2 + tr / 2, lo), (T - tr / 2, lo),
           (T + tr / 2, hi)]
    return "pwl(%s) r=%g" % (" ".join("%.6g %.6g" % p for p in pts), tr / 2)


def tran_deck(c, f, ncyc):
    body, cm = common(c)
    T = 1.0 / f
    tr = 0.3 * T / 2
    lo, hi = cm - AMP / 2, cm + AMP / 2
    return "\n".join([
        "* obuf bench: %.3g GHz" % (f / 1e9), c.includes(), body,
        ".options temp=%g" % c.temp,
        "Vp sp 0 %s" % trapezoid(lo, hi, cm, T, tr),
        "Vn sn 0 %s" % trapezoid(hi, lo, cm, T, tr),
        ".control",
        "* stop a quarter period past the last corner: a stop on a breakpoint stalled at ss",
        "tran %g %g 0 %g" % (T / 50, (ncyc + 0.25) * T, T / 50),
        "wrdata tran.txt v(out) i(Vdd) i(Vddl)",
        ".endc", ".end"]) + "\n"


def cin_deck(c):
    """Input capacitance at inp with the pair switched each way (inn held), the larger printed."""
    body, cm = common(c)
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


def main():
    c = Corner()
    d = c.dir
    jobs = [(tran_deck(c, f, ncycles(f)), "obuf_%s" % tag, os.path.join(d, tag))
            for f, tag in FREQS]
    jobs.append((cin_deck(c), "obuf_cin", os.path.join(d, "cin")))
    res = run_many(jobs)

    duties, settle, power = {}, 0.0, None
    for f, tag in FREQS:
        n = ncycles(f)
        t, y = load_wrdata(os.path.join(d, tag, "tran.txt"))
        v = y[:, 0]
        up = crossings(t, v, c.vddl / 2, True)
        dn = crossings(t, v, c.vddl / 2, False)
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
            m = t >= up[0]
            m &= t <= up[-1]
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


if __name__ == "__main__":
    main()
    spice.cost()
