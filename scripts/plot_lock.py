#!/usr/bin/env python3
"""Generates docs/img/lock.png: the lock transient of the `loop` bench (two-run form).

    python3 scripts/plot_lock.py RUN_FOLDER OUT.png

RUN_FOLDER is the loop bench's folder of one corner (build/signoff/.../loop/tt). Panels:
  1. run A (settling: transistor PFD, pump, filter, bias and level shifters; the oscillator and
     the divider as their phases): VCTRL;
  2. run A: the divider's lag behind the reference less the pump's offset time, in oscillator
     periods, with the lock criterion's +-3 periods and its 64-period window shaded;
  3. the model against run A on the same step: VCTRL's mean over each reference period
     (benches/lib/stepcmp.py);
  4. run B (the whole IP on transistors, started in lock): VCTRL and C1.
"""
import os
import sys

import numpy as np

F_OUT = (27 + (1015808 + 0.5) / 2.0**20) * 125e6


def main(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    a = np.load(os.path.join(folder, "settle", "settle_summary.npz"))
    ref, div, t_off = a["ref"], a["div"], float(a["t_off"])
    idx = np.clip(np.searchsorted(ref, div), 1, len(ref) - 1)
    near = np.where(np.abs(div - ref[idx - 1]) <= np.abs(div - ref[idx]), idx - 1, idx)
    err = (div - ref[near] - t_off) * F_OUT
    fig, ax = plt.subplots(4, 1, figsize=(6.4, 8.0))
    ax[0].plot(a["t"] * 1e6, a["vctrl"], lw=0.4)
    ax[0].set_ylabel("VCTRL (V)")
    ax[0].set_title("Run A (settling): transistor PFD, offset pump, filter, bias; oscillator and "
                    "divider as phases", fontsize=8)
    ax[1].plot(div * 1e6, err, ".", ms=2)
    for lim in (-3, 3):
        ax[1].axhline(lim, color="r", lw=0.8)
    ax[1].set_ylabel("DIV lag - t_off\n(osc. periods)")
    for x in ax[:2]:
        x.axvspan(float(a["w0"]) * 1e6, float(a["w1"]) * 1e6, color="0.9", zorder=0)
        x.set_xlabel("time (us)")
    spath = os.path.join(folder, "step_compare.npz")
    if os.path.exists(spath):
        s = np.load(spath)
        k = np.arange(len(s["means_tr"]))
        ax[2].plot(k, s["means_tr"], lw=0.8, label="transistors (run A)")
        ax[2].plot(k, s["means_model"], lw=0.8, label="model")
        ax[2].legend(fontsize=7)
        ax[2].set_title("Same step: VCTRL's mean over each reference period", fontsize=8)
        ax[2].set_ylabel("V")
        ax[2].set_xlabel("reference period")
    bpath = os.path.join(folder, "transistors", "transistor_summary.npz")
    if os.path.exists(bpath):
        b = np.load(bpath)
        ax[3].plot(b["t"] * 1e9, b["vctrl"], lw=0.5, label="VCTRL")
        ax[3].plot(b["t"] * 1e9, b["vc1"], lw=0.8, label="C1")
        ax[3].legend(fontsize=7)
        ax[3].set_title("Run B: whole IP on transistors, started in lock", fontsize=8)
        ax[3].set_ylabel("V")
        ax[3].set_xlabel("time (ns)")
    fig.suptitle("Varsyn loop bench, %s (extracted PFD and pump, the rest schematic; model where marked), channel 27 + 31/32"
                 % os.path.basename(os.path.normpath(folder)), fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
