#!/usr/bin/env python3
"""The loop bench's replay of run B in the model (`loop.replay_err_periods`) on the plan's files.

The model's own step run (model/sim.py run_step) stands in for run B: its state at t = 0, its
REF and DIV edges and its moduli go into run_replay, which must give the same DIV edges (within
1 ps over ten reference periods). The replay with each band's table 1 % fast must come out over
one oscillator period, the bar that the loop bench's figure is held to.

    python3 tests/model/replay_test.py [FOLDER]

Prints each case's figure; exits non-zero if a case comes out on the wrong side or a model run
fails. A few seconds of one core.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import sim  # noqa: E402

PLAN = os.path.join(ROOT, "tests", "cases", "model_plan")
N_INT, FRAC = 27, 1015808
F_OUT = (N_INT + (FRAC + 0.5) / 2.0**20) * 125e6
T_REF = 8e-9
CODE = 6
VCTRL0 = 1.65
PHASE0 = 0.25e-9
T_REF0 = 2e-9
CYCLES = 10
BAR_PERIODS = 1.0
SAME_PS = 1.0


def band_for(vco):
    rows = np.loadtxt(vco, comments="#")
    best = None
    for band in range(32):
        f = rows[rows[:, 0] == band]
        freq = np.interp(VCTRL0, f[:, 1], f[:, 2])
        if best is None or abs(freq - F_OUT) < best[0]:
            best = (abs(freq - F_OUT), band)
    return best[1]


def scaled_vco(src, dst, factor):
    with open(dst, "w") as out:
        for line in open(src):
            fields = line.split()
            if len(fields) == 3 and not line.startswith("#"):
                line = "%s %s %.6e\n" % (fields[0], fields[1], float(fields[2]) * factor)
            out.write(line)
    return dst


def main(folder):
    os.makedirs(folder, exist_ok=True)
    params, vco, cp = (os.path.join(PLAN, name) for name in ("params.txt", "vco.txt", "cp.txt"))
    band = band_for(vco)
    t_stop = T_REF0 + (CYCLES + 0.5) * T_REF
    step = sim.run_step(os.path.join(folder, "step"), params, vco, cp, band, CODE, VCTRL0, N_INT,
                        FRAC, PHASE0, t_stop, t_ref0_s=T_REF0)
    ref, div = step["ref_edges"], step["div_edges"]
    state = dict(v_c1=VCTRL0, v_in=VCTRL0, v_ctrl=VCTRL0, t_ref0=ref[0], t_div1=div[0],
                 t_stop=t_stop)

    failed = 0
    for name, factor, want_over in (("same table", 1.0, False), ("table 1 % fast", 1.01, True)):
        table = scaled_vco(vco, os.path.join(folder, "vco_%.2f.txt" % factor), factor)
        replay = sim.run_replay(os.path.join(folder, "replay_%.2f" % factor), params, table, cp,
                                band, CODE, state, step["moduli"])
        pairs = min(len(div), len(replay["div_edges"]), CYCLES)
        diff = np.max(np.abs(replay["div_edges"][:pairs] - div[:pairs]))
        periods = diff * F_OUT
        if want_over:
            ok = periods > BAR_PERIODS
        else:
            ok = diff * 1e12 < SAME_PS
        failed += not ok
        print("%-15s largest DIV edge difference %.3f ps (%.3f oscillator periods) over %d "
              "periods: %s" % (name, diff * 1e12, periods, pairs, "ok" if ok else "WRONG"))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build",
                                                                          "replay_test")))
    except sim.ModelError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
