#!/usr/bin/env python3
"""The ring's frequency in the oscillator bench's circuit against the same circuit with the IP's
other loads, at one band and control voltage.

    python3 scripts/ring_loads.py RUN_FOLDER BAND VCTRL [VARIANT ...]

RUN_FOLDER is a folder of one corner that signoff wrote for the loop bench (its header.spice and
cells.spice are included). Variants: `bench` (benches/vco.py bench_lines as it is), `divider` (the
whole divider chain of top/divider.sp with P and E held at modulus 27 in place of cell 1 and its
load estimates), `pump` (the pump on ib_cp, enable low, in place of its diode stand-in) and
`divider_pump`. Each runs a power-up of 40 ns (supplies and enable in 1 ns, then the ring from
its kick) and prints the frequency over its last eight periods and the bias lines, VARSYN_JOBS
at once (2 by default).
"""
import concurrent.futures as cf
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
T_END = 40e-9
COUNTED = 8
WORD_27 = {"p0": 1, "p1": 1, "p2": 0, "p3": 1, "p4": 0, "e0": 1, "e1": 0}


def deck(c, vco, band, vctrl, variant):
    bits = ["%g" % (c.vddl if (band >> b) & 1 else 0.0) for b in range(5)]
    replaced = set()
    if "pump" in variant:
        replaced |= {"XQCP", "XRCP"}
    if "divider" in variant:
        replaced |= {"RP", "RMI", "XDIV", "CF1", "CF2", "XQD2", "XRD2"}
    lines = [line for line in vco.bench_lines(c, vctrl, bits, kick=5e-9, ramp=1e-9)
             if line.split()[0] not in replaced]

    # the pump's bias input, enable low
    if "pump" in variant:
        lines += ["Vpump_dn pump_dn 0 0", "Vpump_en pump_en 0 0", "Vpump_out pump_out 0 %g" % vctrl,
                  "Xcp pump_dn vdd pump_dn vdd pump_en pump_out vdd 0 0 0 ib_cp vdd 0 cp"]

    # the whole divider chain, modulus 27 held
    if "divider" in variant:
        for pin, level in WORD_27.items():
            lines.append("V%s %s 0 %s" % (pin, pin, "PWL(0 0 1n %g)" % c.vddl if level else "0"))
        lines += [".include %s" % os.path.join(ROOT, "top", "divider.sp"),
                  "Xdivider ckp ckn p0 p1 p2 p3 p4 e0 e1 ib_div div divl vdd vddl 0 divider",
                  "Cdiv div 0 10f", "Cdivl divl 0 5f"]

    period = vco.period_ns(band, c.name, vctrl) * 1e-9
    step = 0.93 * period / vco.STEPS_PER_PERIOD
    saved = "v(ckp) v(ckn) v(ib_vco) v(ib_cp) v(ib_div) v(ib_buf)"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + saved,
              "tran %.4g %.4g %.4g %.4g uic" % (step, T_END, T_END - (COUNTED + 6) * period, step),
              "wrdata ring.txt " + saved, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(c, vco, spice, band, vctrl, variant):
    folder = os.path.join(c.dir, "%s_band%d_%.4f" % (variant, band, vctrl))
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    spice.run(deck(c, vco, band, vctrl, variant), variant, folder, timeout_s=3600)
    data = np.loadtxt(os.path.join(folder, "ring.txt"), skiprows=1, ndmin=2)
    crossings = spice.crossings(data[:, 0], data[:, 1] - data[:, 2], 0.0, rising=True)
    if len(crossings) < COUNTED + 1:
        raise spice.SimError("%s: the ring does not run" % variant)
    last = crossings[-(COUNTED + 1):]
    return variant, COUNTED / (last[-1] - last[0]), data[-1, 3:7]


def main(argv):
    if len(argv) < 3:
        print(__doc__)
        return 2
    folder, band, vctrl = os.path.abspath(argv[0]), int(argv[1]), float(argv[2])
    variants = argv[3:] or ["bench", "divider", "pump", "divider_pump"]
    corner = os.path.basename(folder.rstrip("/"))
    values = {"tt": (3.3, 1.2, 27), "ss": (3.135, 1.14, 125), "ff": (3.465, 1.26, -40)}[corner]
    os.environ.update(SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(values[0]),
                      SIGNOFF_VDDL=str(values[1]), SIGNOFF_TEMP=str(values[2]),
                      SIGNOFF_DIR=os.path.join(ROOT, "build", "ring_loads", corner),
                      SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                      SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"))
    import spice
    import vco
    c = spice.Corner()
    with cf.ThreadPoolExecutor(max(1, int(os.environ.get("VARSYN_JOBS", "2")))) as pool:
        for variant, frequency, bias in pool.map(
                lambda v: run(c, vco, spice, band, vctrl, v), variants):
            print("%-13s band %d, VCTRL %.4f V: %.5f GHz; ib_vco %.4f, ib_cp %.4f, ib_div %.4f, "
                  "ib_buf %.4f V" % ((variant, band, vctrl, frequency / 1e9) + tuple(bias)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
