#!/usr/bin/env python3
"""Generates docs/img/lock.png: the lock transient of the `loop` bench (two-run form).

    python3 scripts/plot_lock.py RUN_FOLDER OUT.png

RUN_FOLDER is the loop bench's folder of one corner (build/signoff/.../loop/tt). The top panels
are run A (settling: transistor PFD, pump, filter, bias and level shifters with the behavioural
oscillator and divider): the control voltage and the divider's lag behind the reference less the
pump's offset time, in oscillator periods, with the criterion's +-3 periods; the bottom panel is
run B (the whole IP on transistors, started in lock): the control voltage and C1's voltage.
"""
import os
import sys

import numpy as np


def main(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    a = np.load(os.path.join(folder, "settle", "settle_summary.npz"))
    ref, div, t_off = a["ref"], a["div"], float(a["t_off"])
    idx = np.clip(np.searchsorted(ref, div), 1, len(ref) - 1)
    near = np.where(np.abs(div - ref[idx - 1]) <= np.abs(div - ref[idx]), idx - 1, idx)
    t_vco = 1.0 / 3.49609375e9
    err = (div - ref[near] - t_off) / t_vco
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=False)
    ax[0].plot(a["t"] * 1e6, a["vctrl"], lw=0.5)
    ax[0].set_ylabel("VCTRL (V)")
    ax[0].set_title("Run A (settling): transistor PFD, offset pump, filter; behavioural ring "
                    "and divider", fontsize=8)
    ax[1].plot(div * 1e6, err, ".", ms=2)
    for lim in (-3, 3):
        ax[1].axhline(lim, color="r", lw=0.8)
    ax[1].set_ylabel("DIV lag - t_off\n(osc. periods)")
    ax[1].set_xlabel("time (us)")
    for x in ax[:2]:
        x.axvspan(float(a["w0"]) * 1e6, float(a["w1"]) * 1e6, color="0.9", zorder=0)
    bpath = os.path.join(folder, "transistors", "transistor_summary.npz")
    if os.path.exists(bpath):
        b = np.load(bpath)
        ax[2].plot(b["t"] * 1e9, b["vctrl"], lw=0.5, label="VCTRL")
        ax[2].plot(b["t"] * 1e9, b["vc1"], lw=0.8, label="C1")
        ax[2].legend(fontsize=7)
        ax[2].set_title("Run B: whole IP on transistors, started in lock", fontsize=8)
        ax[2].set_ylabel("V")
        ax[2].set_xlabel("time (ns)")
    fig.suptitle("Varsyn loop bench, %s (schematic), channel 27 + 31/32"
                 % os.path.basename(os.path.normpath(folder)), fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
