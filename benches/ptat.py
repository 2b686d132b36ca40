"""Bias bench (cell ptat): output currents, zero-TC drift (DR6), power, start-up, compliance.

Each output feeds a diode-connected load like its receiver's: ib_vco into an npn13G2 diode (the
ring's tail mirror), ib_cp into an hv NMOS diode (the pump's mirror), ib_div into two npn13G2
diodes in parallel (two div23cml cells share the net), ib_buf into an hv NMOS diode (obuf's input
mirror). The supply comes through 1 ohm, en through 1 kohm with 100 ns edges.

Runs, all at the corner's process and supply:
  dc     operating points at -40, 27, 125 C and at the corner's temperature: ztat_drift_pct,
         ib_*_ua and power_mw (the last two at the corner's temperature)
  start  transient from all nodes at 0 V: supply ramps 0 -> VDD in 5 us with en following it;
         at 30 us en falls, at 45 us it rises again; start_ok = 1 when all four outputs sit within
         2 % of their operating point at 28-30 us and again at 58-60 us; off_na is the largest
         output current with en low (43-45 us)
  fast   transient from all nodes at 0 V: supply and en ramp 0 -> VDD together in 1 ns (the loop
         bench's power-up), 200 ns; start_fast_ns is the time after the ramp's end from which every
         output stays within 2 % of its operating point (inf if that never holds to the run's end)
  comp   each output forced from 0 V to VDD - 0.6 V: compliance_pct, the largest change of any
         output against its value at 1.0 V
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
import numpy as np  # noqa: E402
import spice  # noqa: E402
from spice import Corner, emit, load_wrdata, run_many  # noqa: E402

OUTS = ["vco", "cp", "div", "buf"]

LOADS = """\
Vmvco ov lv 0
XLV lv lv vss vss npn13G2 Nx=1
Vmcp oc lc 0
XLC lc lc vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmdiv od ld 0
XLD1 ld ld vss vss npn13G2 Nx=1
XLD2 ld ld vss vss npn13G2 Nx=1
Vmbuf ob lb 0
XLB lb lb vss vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
"""


def dut(c):
    return ("Vss vss 0 0\n"
            "Rsup vdd vsup 1\n"
            "Ren en enx 1k\n"
            "Xdut en ov oc od ob vdd vss ptat\n")


def dc_deck(c, temps):
    lines = ["* ptat bench: operating points", c.includes(), dut(c), LOADS,
             "Vsup vsup 0 %g" % c.vdd, "Venx enx 0 %g" % c.vdd, ".control"]
    for k, t in enumerate(temps):
        lines += ["option temp=%g" % t, "op"]
        for o in OUTS:
            lines += ["let x = i(Vm%s)" % o, 'echo "i_%s_%d = $&x"' % (o, k)]
        lines += ["let x = -i(Vsup)", 'echo "isup_%d = $&x"' % k]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge(t0, v0, v1, span=100e-9, step=1e-9):
    """PWL points of a straight edge from (t0, v0) to (t0 + span, v1), one every `step`."""
    n = int(round(span / step))
    return ["%.6g %.6g" % (t0 + k * step, v0 + (v1 - v0) * k / n) for k in range(1, n + 1)]


def start_deck(c):
    v = c.vdd
    en = ["0 0", "5u %g" % v, "30u %g" % v] + edge(30e-6, v, 0) + ["45u 0"] + edge(45e-6, 0, v)
    return "\n".join([
        "* ptat bench: start-up from all-off, en off and on again", c.includes(), dut(c), LOADS,
        ".options temp=%g" % c.temp,
        "Vsup vsup 0 pwl(0 0 5u %g)" % v,
        "* en's two 100 ns edges are written as a point every 1 ns on the straight line: the points",
        "* change nothing in the stimulus, but each is a breakpoint, so the step stays at 1 ns while",
        "* en turns the near-idle npn13G2 loads on or off (5 ns steps there stalled at 45 us);",
        "* elsewhere steps of at most 5 ns (20 ns stalled on the same loads in the supply ramp at",
        "* ss and ff)",
        "Venx enx 0 pwl(%s)" % " ".join(en),
        ".control",
        "tran 5n 60u 0 5n uic",
        "wrdata start.txt i(Vmvco) i(Vmcp) i(Vmdiv) i(Vmbuf)",
        ".endc", ".end"]) + "\n"


FAST_RAMP = 1e-9
FAST_STOP = 200e-9


def fast_deck(c):
    v = c.vdd
    return "\n".join([
        "* ptat bench: start-up from all-off, supply and en ramp in 1 ns", c.includes(), dut(c), LOADS,
        ".options temp=%g" % c.temp,
        "Vsup vsup 0 pwl(0 0 %g %g)" % (FAST_RAMP, v),
        "Venx enx 0 pwl(0 0 %g %g)" % (FAST_RAMP, v),
        ".control",
        "tran 0.05n %g 0 0.1n uic" % FAST_STOP,
        "wrdata fast.txt i(Vmvco) i(Vmcp) i(Vmdiv) i(Vmbuf)",
        ".endc", ".end"]) + "\n"


def comp_deck(c):
    top = c.vdd - 0.6
    lines = ["* ptat bench: output compliance", c.includes(), dut(c),
             "Vsup vsup 0 %g" % c.vdd, "Venx enx 0 %g" % c.vdd, ".options temp=%g" % c.temp,
             "Vfvco ov vss 1", "Vfcp oc vss 1", "Vfdiv od vss 1", "Vfbuf ob vss 1", ".control"]
    for o in OUTS:
        lines += ["dc Vf%s 0 %g 0.05" % (o, top),
                  "let x = -i(Vf%s)" % o, "let x1 = x[20]",
                  "let dev = 100*vecmax(abs(x - x1))/abs(x1)", 'echo "comp_%s = $&dev"' % o,
                  "alter Vf%s dc = 1" % o]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    c = Corner()
    temps = [-40.0, 27.0, 125.0, c.temp]
    d = c.dir
    (dc_log, _), (st_log, _), (fs_log, _), (cp_log, _) = run_many(
        [(dc_deck(c, temps), "ptat_dc", os.path.join(d, "dc")),
         (start_deck(c), "ptat_start", os.path.join(d, "start")),
         (fast_deck(c), "ptat_fast", os.path.join(d, "fast")),
         (comp_deck(c), "ptat_comp", os.path.join(d, "comp"))])

    vals = {}
    for line in dc_log.splitlines():
        if "=" in line:
            k, _, v = line.partition("=")
            try:
                vals[k.strip()] = float(v)
            except ValueError:
                pass
    need = ["i_%s_%d" % (o, k) for o in OUTS for k in range(4)] + ["isup_%d" % k for k in range(4)]
    miss = [k for k in need if k not in vals]
    if miss:
        raise SystemExit("ptat bench: dc run printed no %s" % miss)

    # DR6: spread of each zero-TC output over -40, 27, 125 C in % of its 27 C value; the worse one.
    drift = max(100.0 * (max(vals["i_%s_%d" % (o, k)] for k in range(3))
                         - min(vals["i_%s_%d" % (o, k)] for k in range(3))) / vals["i_%s_1" % o]
                for o in ("vco", "cp"))
    emit("ztat_drift_pct", drift, "%.3f")
    emit("power_mw", 1e3 * c.vdd * vals["isup_3"], "%.4f")
    for o in OUTS:
        emit("ib_%s_ua" % o, 1e6 * vals["i_%s_3" % o], "%.3f")

    t, y = load_wrdata(os.path.join(d, "start", "start.txt"))
    ref = np.array([vals["i_%s_3" % o] for o in OUTS])

    def mean_in(a, b):
        m = (t >= a) & (t <= b)
        if m.sum() < 10:
            raise SystemExit("ptat bench: start-up run too short")
        return y[m].mean(axis=0)

    first = mean_in(28e-6, 30e-6)
    again = mean_in(58e-6, 60e-6)
    off = np.abs(y[(t >= 43e-6) & (t <= 45e-6)]).max()
    ok = bool(np.all(np.abs(first / ref - 1) < 0.02) and np.all(np.abs(again / ref - 1) < 0.02))
    emit("start_ok", 1 if ok else 0, "%d")
    emit("off_na", 1e9 * off, "%.4f")

    # fast ramp: the last sample outside 2 % of the operating point, for the slowest output
    t, y = load_wrdata(os.path.join(d, "fast", "fast.txt"))
    if t[-1] < 0.99 * FAST_STOP:
        raise SystemExit("ptat bench: fast start-up run stopped at %g s" % t[-1])
    out = np.where(np.abs(y / ref - 1).max(axis=1) >= 0.02)[0]
    if len(out) == 0:
        settle = 0.0
    elif out[-1] == len(t) - 1:
        settle = float("inf")
    else:
        settle = max(0.0, t[out[-1] + 1] - FAST_RAMP)
    emit("start_fast_ns", 1e9 * settle, "%.2f")

    comp = []
    for line in cp_log.splitlines():
        if line.startswith("comp_"):
            comp.append(float(line.partition("=")[2]))
    if len(comp) != 4:
        raise SystemExit("ptat bench: compliance run printed %d of 4 figures" % len(comp))
    emit("compliance_pct", max(comp), "%.3f")


if __name__ == "__main__":
    main()
    spice.cost()
