#!/usr/bin/env python3
"""Test of the MASH's co-simulation glue (benches/lib/mash.py) in a small ngspice deck.

Bench-only. DIVL from a pulse source (125 MHz, 1.2 V, 50 ohm, 100 ps edges) clocks the MASH
(rtl/mash111.sv by Icarus in d_cosim); the kit's sg13g2_buf_1 drive p0..p4, e0, e1 into 3 fF
each. For every DIVL period the program read back from the p/e voltages 4 ns after the edge must
equal the modulus that the MASH logged for that edge; the delay from the DIVL edge to the last
p/e crossing must lie inside the plan's 2 ns.

    python3 benches/behavioural/glue_test.py [--dir FOLDER] [--tstop 200e-9]

Prints `periods`, `decode_mismatches`, `distinct_moduli`, `pe_delay_min_ns`, `pe_delay_max_ns`,
`run_s`; exits non-zero on a failed simulation or a failed check.
"""
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, ROOT)
from benches.lib import spice, mash  # noqa: E402

MODELS = os.path.join(spice.KIT, "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
N_INT, FRAC = 27, 1015808
VDDL = 1.2


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "behavioural", "glue"))
    ap.add_argument("--tstop", type=float, default=200e-9)
    a = ap.parse_args()
    folder = os.path.abspath(a.dir)
    os.makedirs(folder, exist_ok=True)
    for f in ("glue.dat", "mash_modulus.log"):
        if os.path.exists(os.path.join(folder, f)):
            os.remove(os.path.join(folder, f))
    spice.write_spiceinit(folder)
    lines = mash.spice_lines(folder, N_INT, FRAC, divl="divl", vddl="vddl", vss="0",
                             vddl_value=VDDL)
    loads = "\n".join("C%s %s 0 3f  $ the chain's program input and wire, estimate" % (p, p)
                      for p in mash.PINS)
    deck = """MASH co-simulation glue: DIVL pulse source
.lib %s mos_tt
.include %s
Vddl vddl 0 %g
* DIVL: 125 MHz from a 50 ohm source, 100 ps edges
Vdivs divs 0 PULSE(0 %g 1n 100p 100p 3.9n 8n)
Rdivs divs divl 50
%s
%s
.control
tran 10p %g
wrdata glue.dat v(divl) %s
.endc
.end
""" % (MODELS, spice.STDCELL_SPICE, VDDL, VDDL, lines, loads, a.tstop,
       " ".join("v(%s)" % p for p in mash.PINS))
    text, wall = spice.run(deck, "glue", folder)

    t, y = spice.load_wrdata(os.path.join(folder, "glue.dat"))
    divl, pe = y[:, 0], y[:, 1:]
    lt, ln, ly, lr = mash.read_log(os.path.join(folder, "mash_modulus.log"))
    edges = spice.crossings(t, divl, VDDL / 2)
    if len(edges) < 3 or len(lt) < 3:
        raise spice.SimError("no DIVL edges or no MASH log in %s" % folder)
    bad, delays = 0, []
    cross = [spice.crossings(t, pe[:, c], VDDL / 2, r) for c in range(7) for r in (True, False)]
    for te in edges[:-1]:
        i = np.searchsorted(t, te + 4e-9)
        b = (pe[i] > VDDL / 2).astype(int)
        P = sum(int(b[j]) << j for j in range(5))
        E = int(b[5]) | (int(b[6]) << 1)
        N = {0: 8 + (P & 7), 1: 16 + (P & 15), 3: 32 + P}.get(E, -1)
        j = int(np.argmin(np.abs(lt - te)))
        if abs(lt[j] - te) > 1e-9 or N != ln[j]:
            bad += 1
        for cr in cross:
            c = cr[(cr > te) & (cr < te + 4e-9)]
            delays += list(c - te)
    print("run: glue test, tt, N_int %d frac %d, %g ns, folder %s" % (N_INT, FRAC, a.tstop * 1e9,
                                                                      folder))
    spice.emit("periods", len(edges) - 1, "%d")
    spice.emit("decode_mismatches", bad, "%d")
    spice.emit("distinct_moduli", len(set(ln.tolist())), "%d")
    spice.emit("pe_delay_min_ns", min(delays) * 1e9, "%.3f")
    spice.emit("pe_delay_max_ns", max(delays) * 1e9, "%.3f")
    spice.emit("run_s", wall, "%.1f")
    ok = bad == 0 and len(set(ln.tolist())) >= 3 and max(delays) < 2e-9
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
