"""Generates docs/img/tuning.png: the ring's tuning curves, all 32 bands at one corner.

Usage: python3 scripts/plot_tuning.py build/signoff/.../tuning.csv [docs/img/tuning.png] [title]

Reads the tuning.csv that benches/vco.py writes in its run folder (band, vctrl_v, f_ghz, power_mw:
the schematic with its bias, level shifters and loads; every band at both ends of the control
window) and the local.csv beside it (bands 0, 15 and 31 at six control voltages), and draws
frequency against the control voltage, one line a band, with the control window and the 1.75 to
3.5 GHz output range marked.
"""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    src = sys.argv[1]
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
    dst = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "docs", "img", "tuning.png")
    title = sys.argv[3] if len(sys.argv) > 3 else "vco tuning, schematic"
    bands = {}
    with open(src) as f:
        for row in csv.DictReader(f):
            bands.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
    # the slope bands' six points across the window (local.csv beside tuning.csv), where present
    local = os.path.join(os.path.dirname(src), "local.csv")
    if os.path.exists(local):
        with open(local) as f:
            for row in csv.DictReader(f):
                pts = bands.setdefault(int(row["band"]), [])
                v = float(row["vctrl_v"])
                if all(abs(p[0] - v) > 1e-6 for p in pts):
                    pts.append((v, float(row["f_ghz"])))
    fig, ax = plt.subplots(figsize=(5.2, 4.0), dpi=100)
    cmap = plt.get_cmap("viridis")
    for b in sorted(bands):
        pts = sorted(p for p in bands[b] if 1.0 - 1e-6 <= p[0] <= 2.3 + 1e-6)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "-", lw=0.9, color=cmap(b / 31.0))
    ax.axhspan(1.75, 3.5, color="0.9", zorder=0, label="output range 1.75-3.5 GHz")
    ax.axvline(1.0, color="0.5", lw=0.6, ls=":")
    ax.axvline(2.3, color="0.5", lw=0.6, ls=":")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_yscale("log")
    ax.set_yticks([1, 1.5, 2, 3, 4, 5, 6])
    ax.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.set_title(title, fontsize=9)
    ax.text(2.28, ax.get_ylim()[0] * 1.03, "band 31 (bottom) to band 0 (top)", fontsize=7, ha="right")
    ax.legend(loc="upper left", fontsize=7)
    fig.tight_layout()
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    fig.savefig(dst, dpi=100)
    print("wrote %s (%d bytes)" % (dst, os.path.getsize(dst)))


if __name__ == "__main__":
    main()
