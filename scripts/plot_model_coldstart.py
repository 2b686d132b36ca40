#!/usr/bin/env python3
"""Plot of a cold start in the real-number model: docs/img/model_coldstart.png.

Runs the whole IP in Icarus (model/sim.py run_coldstart: the logic of rtl/ and the analog models)
with the plan's files (tests/cases/model_plan/, not fitted to a corner) on channel 27 + 31/32
(3.496 GHz), and draws the control voltage and the band from reset to 2 us after lock.

Run: python3 scripts/plot_model_coldstart.py [OUT.png]   (its run goes to build/model_plot/)
"""
import os
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import sim  # noqa: E402

PLAN = os.path.join(ROOT, "tests", "cases", "model_plan")
N_INT, FRAC = 27, 1015808
STATES = {1: "bias", 2: "hold", 3: "search", 5: "close", 6: "locked"}


def main(out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    r = sim.run_coldstart(os.path.join(ROOT, "build", "model_plot"),
                          os.path.join(PLAN, "params.txt"), os.path.join(PLAN, "vco.txt"),
                          os.path.join(PLAN, "cp.txt"), N_INT, FRAC, after_lock_us=2.0,
                          trace=True)
    if not r["ok"]:
        raise SystemExit("the cold start did not lock: %s" % r["out"])
    rows = [ln.split() for ln in open(r["trace"]) if not ln.startswith("#")]
    rows = [x for x in rows if "x" not in x[2] and "x" not in x[3]]
    t = np.array([float(x[0]) for x in rows]) * 1e6
    v = np.array([float(x[1]) for x in rows])
    band = np.array([int(x[2]) for x in rows])
    state = np.array([int(x[3]) for x in rows])
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())

    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.0))
    ax[0].plot(t, v, lw=0.7)
    ax[0].set_ylabel("VCTRL (V)")
    ax[0].set_title("Cold start, model (plan's files, not fitted), channel 27 + 31/32 = 3.496 GHz;\n"
                    "lock %.2f us after reset; %s" % (r["lock_us"], when), fontsize=8)
    for s, name in STATES.items():
        idx = np.nonzero(state == s)[0]
        if len(idx):
            ax[0].axvspan(t[idx[0]], t[idx[-1]], color="0.92" if s % 2 else "0.85", zorder=0)
            ax[0].text(0.5 * (t[idx[0]] + t[idx[-1]]), 0.1 if s in (1, 3, 5) else 0.45, name,
                       ha="center", fontsize=7)
    ax[1].step(t, band, where="post", lw=0.8)
    ax[1].set_ylabel("band")
    ax[1].invert_yaxis()
    z = t > r["lock_us"] - 2.0
    ax[2].plot(t[z], v[z], lw=0.7)
    ax[2].axvline(r["lock_us"], color="r", lw=0.8)
    ax[2].set_ylabel("VCTRL (V)")
    ax[2].set_xlabel("time from reset (us); red: lock indicated")
    for a in ax:
        a.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print("wrote %s (lock_us %.3f, band %d, vctrl %.4f)" % (out, r["lock_us"], r["band"],
                                                           r["vctrl_final"]))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "docs", "img",
                                                             "model_coldstart.png"))
