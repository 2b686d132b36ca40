#!/usr/bin/env python3
"""The pump table trims a ring whose gain is 25 % above typical back inside the bandwidth rows.

The model files fitted at typical (tests/cases/model_tt/) are run through model/loop.py over every
band and channel three ways: as fitted with the reset table, with every band's gain against VCTRL
raised 25 % about its mid-window frequency and the reset table kept, and with that ring and a table
fitted to it by model/fit_cp_table.py. The last must meet bw_min, bw_max and phase_margin with
codes below the reset table's and above the DAC's floor.

Run: python3 tests/model/gain_trim_test.py [FOLDER]; prints `failures = N`.
"""
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402
import fit_cp_table  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_tt")
GAIN = 1.25
V_MID = 1.65
BW_MIN, BW_MAX, PM_MIN = 1.8, 3.5, 50.0


def raised(vco, gain):
    out = {}
    for band, (v, f) in vco.items():
        f_mid = float(np.interp(V_MID, v, f))
        out[band] = (v, f_mid + gain * (f - f_mid))
    return out


def main(argv):
    folder = os.path.abspath(argv[0] if argv else os.path.join(ROOT, "build", "gain_trim_test"))
    os.makedirs(folder, exist_ok=True)
    params = loop.read_params(os.path.join(CASE, "params.txt"))
    vco = loop.read_vco(os.path.join(CASE, "vco.txt"))
    cp = loop.read_cp(os.path.join(CASE, "cp.txt"))
    reset = loop.read_table()
    fast = raised(vco, GAIN)
    trimmed = [row[0] for row in fit_cp_table.fit_table(params, fast, cp)]
    failures = []

    for name, ring, table in (("typical", vco, reset), ("raised", fast, reset),
                              ("trimmed", fast, trimmed)):
        s = loop.summary(params, ring, cp, table)
        print("%s_bw_min_mhz = %.4f" % (name, s["bw_min_mhz"]))
        print("%s_bw_max_mhz = %.4f" % (name, s["bw_max_mhz"]))
        print("%s_pm_min_deg = %.2f" % (name, s["pm_min_deg"]))
        if name == "trimmed" and not (s["bw_min_mhz"] >= BW_MIN and s["bw_max_mhz"] <= BW_MAX
                                      and s["pm_min_deg"] >= PM_MIN):
            failures.append("the trimmed table leaves the rows: bw %.3f .. %.3f MHz, pm %.1f deg"
                            % (s["bw_min_mhz"], s["bw_max_mhz"], s["pm_min_deg"]))
    print("# reset codes (band 0..31): %s" % " ".join(str(k) for k in reset))
    print("# trimmed codes (band 0..31): %s" % " ".join(str(k) for k in trimmed))

    # trimmed down, never onto the floor
    if min(trimmed) < 1:
        failures.append("a trimmed code sits on the DAC's floor")
    if not all(t <= r for t, r in zip(trimmed, reset)) or sum(trimmed) >= sum(reset):
        failures.append("the trimmed table is not below the reset table")

    for f in failures:
        print("FAIL: %s" % f)
    print("failures = %d" % len(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as e:
        print(e, file=sys.stderr)
        sys.exit(1)
