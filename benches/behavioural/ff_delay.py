#!/usr/bin/env python3
"""Clock-to-output delay of the kit flip-flop that the MASH's outputs come from (bench-only).

The co-simulation glue (benches/lib/mash.py) stands in for the MASH's output flip-flops with the
d_cosim output delay; this deck measures the delay it stands for: sg13g2_dfrbpq_1 clocked from a
50 ohm source with 100 ps edges, its Q loaded by a sg13g2_buf_1 and 3 fF of wire, typical corner,
1.2 V, 27 C. Prints tq_rise_ps, tq_fall_ps (clock at 0.6 V to Q at 0.6 V).

    python3 benches/behavioural/ff_delay.py [--dir FOLDER]
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, ROOT)
from benches.lib import spice  # noqa: E402

MODELS = os.path.join(spice.KIT, "libs.tech", "ngspice", "models", "cornerMOSlv.lib")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "behavioural", "ff_delay"))
    folder = os.path.abspath(ap.parse_args().dir)
    deck = """clock-to-output of sg13g2_dfrbpq_1 into a sg13g2_buf_1, tt, 1.2 V
.lib %s mos_tt
.include %s
Vdd vdd 0 1.2
Vck cks 0 PULSE(0 1.2 2n 100p 100p 3.9n 8n)
Rck cks ck 50
Vd ds 0 PULSE(0 1.2 5n 100p 100p 7.9n 16n)
Rd ds d 50
Xff q ck d vdd vdd 0 sg13g2_dfrbpq_1
Cq q 0 3f  $ wire estimate
Xb o q vdd 0 sg13g2_buf_1
Co o 0 3f  $ wire estimate
.control
tran 2p 40n
meas tran tq_rise TRIG v(ck) VAL=0.6 RISE=2 TARG v(q) VAL=0.6 RISE=1
meas tran tq_fall TRIG v(ck) VAL=0.6 RISE=3 TARG v(q) VAL=0.6 FALL=1
.endc
.end
""" % (MODELS, spice.STDCELL_SPICE)
    text, wall = spice.run(deck, "ff_delay", folder)
    fig = {}
    for line in text.splitlines():
        p = line.split()
        if len(p) >= 3 and p[0] in ("tq_rise", "tq_fall") and p[1] == "=":
            fig[p[0]] = float(p[2])
    if len(fig) != 2:
        raise spice.SimError("a measurement failed in %s" % folder)
    print("run: ff_delay, tt, 1.2 V, 27 C, folder %s" % folder)
    spice.emit("tq_rise_ps", fig["tq_rise"] * 1e12, "%.1f")
    spice.emit("tq_fall_ps", fig["tq_fall"] * 1e12, "%.1f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
