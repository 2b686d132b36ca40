#!/usr/bin/env python3
"""Self-check of Varsyn's real-number model with the plan's files (tests/cases/model_plan/).

0. Blocks alone (tests/model/tb_blocks.sv): each model against its equations (bias delay, PFD
   widths and enable, pump currents and compliance, the filter's charge and hold, the ring's
   phase at a fixed and a ramped vctrl, every modulus 11..32, DIV's width, div2, the count
   assertions).
1. Step run (model/sim.py run_step): channel 27 + 31/32 (3.496 GHz), band 8, code 6, the loop
   closed 50 mV below its lock voltage with 1 ns of phase error, 2 us. The model's run is
   rebuilt independently here from its own REF and DIV edges: the PFD's pulses from the edges,
   the pump's current from the cp file, the filter integrated by a generic matrix exponential
   (Taylor series with scaling and squaring, not the model's modal form) on a 10 ps grid split at
   every pump event, and the ring's phase by the trapezoid rule over f(band, vctrl) from the vco
   file. Passes when vctrl agrees within 10 uV and every DIV edge within 0.1 ps, and the
   specification's lock criterion holds over the last 64 REF periods (every REF-to-DIV spacing
   within t_off +- 3 oscillator periods, the mean vctrl of the last 32 periods within 2 mV of the
   32 before).
2. Cold start (model/sim.py run_coldstart, the logic of rtl/ acting), same channel: locks within
   the specification's 40 us with no hard assertion error and vctrl inside the control window,
   and the model's edges meet the loop bench's lock criterion before the logic flags lock.

Run: python3 tests/model/check_model.py [FOLDER]   (default build/model_check); prints
`failures = N` and exits non-zero on a failure.
"""
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import sim  # noqa: E402

PLAN = os.path.join(ROOT, "tests", "cases", "model_plan")
PARAMS, VCO, CP = (os.path.join(PLAN, f) for f in ("params.txt", "vco.txt", "cp.txt"))
N_INT, FRAC = 27, 1015808
BAND, CODE = 8, 6
V_LOCK = 1.754          # band 8 holds 3.496 GHz there (vco.txt)
GRID = 10e-12


def expm(m):
    """exp(m) by Taylor series with scaling and squaring."""
    s = max(0, int(np.ceil(np.log2(max(np.abs(m).sum(axis=1).max(), 1e-30) / 0.25))))
    a = m / 2.0 ** s
    out, term = np.eye(len(m)), np.eye(len(m))
    for k in range(1, 18):
        term = term @ a / k
        out = out + term
    for _ in range(s):
        out = out @ out
    return out


def rebuild(r, p, vco_rows, cp_rows):
    """vctrl on a grid and the DIV edges, from the model's REF and DIV edges alone."""
    t_rst, t_div = p["t_rst"], p["t_div"]
    iup, idn, ioff = cp_rows[CODE]
    r1, c1, c2, r3, c3 = p["r1"], p["c1"], p["c2"], p["r3"], p["c3"]
    a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0],
                  [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)],
                  [0, 1 / (r3 * c3), -1 / (r3 * c3)]])
    b = np.array([0, 1 / c2, 0])

    # PFD: up at REF, dn at DIV, both cleared t_rst after both are high
    ev = sorted([(t, "r") for t in r["ref_edges"]] + [(t, "d") for t in r["div_edges"]])
    up = dn = 0
    changes = []            # (time, current after it)
    t_end = r["t"][-1]
    i = 0
    pending = None
    while i < len(ev) or pending is not None:
        if pending is not None and (i >= len(ev) or pending <= ev[i][0]):
            up = dn = 0
            changes.append((pending, -ioff))
            pending = None
            continue
        t, k = ev[i]
        i += 1
        if k == "r":
            up = 1
        else:
            dn = 1
        changes.append((t, up * iup - dn * idn - ioff))
        if up and dn and pending is None:
            pending = t + t_rst
    # filter on a grid, split at the current's changes
    def step(x, cur, h):
        m = np.zeros((4, 4))
        m[:3, :3] = a * h
        m[:3, 3] = b * cur * h
        return (expm(m) @ np.append(x, 1.0))[:3]
    phi_g = expm(a * GRID)
    x = np.full(3, r["vctrl0"])
    cur = -ioff
    tg = np.arange(0.0, t_end + GRID / 2, GRID)
    vg = np.empty(len(tg))
    vg[0] = x[2]
    ci = 0
    tcur = 0.0
    gamma = {}
    for n in range(1, len(tg)):
        t1 = tg[n]
        while ci < len(changes) and changes[ci][0] <= t1:
            tc, newcur = changes[ci]
            x = step(x, cur, tc - tcur)
            tcur, cur = tc, newcur
            ci += 1
        h = t1 - tcur
        if abs(h - GRID) < 1e-18:
            if cur not in gamma:
                gamma[cur] = step(np.zeros(3), cur, GRID)
            x = phi_g @ x + gamma[cur]
        else:
            x = step(x, cur, h)
        tcur = t1
        vg[n] = x[2]
    # ring: phase by the trapezoid rule from the first DIV edge's oscillator edge
    vt = vco_rows[BAND][:, 0]
    ft = vco_rows[BAND][:, 1]
    fg = np.interp(vg, vt, ft)
    ph = np.concatenate(([0.0], np.cumsum(0.5 * (fg[1:] + fg[:-1]) * GRID)))
    t_osc0 = r["div_edges"][0] - t_div
    ph = ph - np.interp(t_osc0, tg, ph)
    goals = np.cumsum(np.concatenate(([0], r["moduli"][:-1])))
    t_edges = np.interp(goals, ph, tg) + t_div
    return tg, vg, t_edges


def load_tables():
    p = sim.read_params(PARAMS)
    rows = np.loadtxt(VCO, comments="#")
    vco_rows = {b: rows[rows[:, 0] == b][:, 1:] for b in range(32)}
    cp = np.loadtxt(CP, comments="#")
    cp_rows = {int(c[0]): (c[1], c[2], c[3]) for c in cp}
    return p, vco_rows, cp_rows


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "model_check")
    failures = []
    p, vco_rows, cp_rows = load_tables()

    # ---- 0. blocks alone ----
    bf = os.path.abspath(os.path.join(folder, "blocks"))
    os.makedirs(bf, exist_ok=True)
    srcs = [os.path.join(ROOT, "model", f) for f in sim.ANALOG]
    cmd = ["iverilog", "-g2012", "-Wall", "-s", "tb_blocks", "-o", os.path.join(bf, "tb_blocks.vvp")]
    cmd += srcs + [os.path.join(ROOT, "tests", "model", "tb_blocks.sv")]
    c = subprocess.run(cmd, cwd=bf, capture_output=True, text=True)
    if c.returncode != 0:
        print(c.stdout + c.stderr)
        failures.append("blocks: the bench did not compile")
    else:
        c = subprocess.run(["vvp", "-n", "tb_blocks.vvp"] + sim._files(PARAMS, VCO, CP), cwd=bf,
                           capture_output=True, text=True)
        open(os.path.join(bf, "tb_blocks.log"), "w").write(c.stdout + c.stderr)
        m = re.search(r"^failures = (\d+)", c.stdout, re.M)
        for line in c.stdout.splitlines():
            if line.startswith("FAIL"):
                print("blocks: " + line)
        print("blocks_failures = %s" % (m.group(1) if m else "none printed"))
        if c.returncode != 0 or not m or int(m.group(1)) != 0:
            failures.append("blocks: %s (see %s)" % (m.group(1) + " failed" if m else "no result",
                                                     os.path.join(bf, "tb_blocks.log")))

    # ---- 1. step run and its independent rebuild ----
    t0 = time.time()
    r = sim.run_step(os.path.join(folder, "step"), PARAMS, VCO, CP, BAND, CODE, V_LOCK - 0.05,
                     N_INT, FRAC, 1e-9, 2e-6)
    r["vctrl0"] = V_LOCK - 0.05
    tg, vg, t_edges = rebuild(r, p, vco_rows, cp_rows)
    dv = np.max(np.abs(np.interp(r["t"], tg, vg) - r["vctrl"]))
    n = min(len(t_edges), len(r["div_edges"]))
    dt = np.max(np.abs(t_edges[:n] - r["div_edges"][:n]))
    print("step_rebuild_dvctrl_mv = %.6f" % (dv * 1e3))
    print("step_rebuild_ddiv_ps = %.4f" % (dt * 1e12))
    if dv > 1e-5:
        failures.append("step: vctrl differs from the rebuild by %.3f mV" % (dv * 1e3))
    if dt > 0.1e-12:
        failures.append("step: a DIV edge differs from the rebuild by %.3f ps" % (dt * 1e12))
    ref, div = r["ref_edges"], r["div_edges"]
    m = min(len(ref), len(div))
    sp = div[m - 64:m] - ref[m - 64:m]
    t_osc = 1.0 / ((N_INT + (FRAC + 0.5) / 2 ** 20) * p["f_ref"])
    bad = np.sum(np.abs(sp - r["t_off"]) > 3 * t_osc)
    tr = 1.0 / p["f_ref"]
    vr = np.interp(ref[m - 64:m], r["t"], r["vctrl"])
    drift = abs(vr[32:].mean() - vr[:32].mean())
    print("step_spacing_outside = %d" % bad)
    print("step_vctrl_drift_mv = %.4f" % (drift * 1e3))
    print("step_wall_s = %.2f" % (time.time() - t0))
    if bad or drift > 2e-3:
        failures.append("step: not locked over the last 64 REF periods (%d spacings outside, "
                        "drift %.3f mV)" % (bad, drift * 1e3))
    if len(ref) * tr < 1.9e-6:
        failures.append("step: the run stopped early")

    # ---- 2. cold start with the logic ----
    c = sim.run_coldstart(os.path.join(folder, "coldstart"), PARAMS, VCO, CP, N_INT, FRAC, 60)
    print("cold_lock_us = %s" % c["lock_us"])
    print("cold_criterion_us = %s" % c["criterion_us"])
    print("cold_pull_in_us = %s" % c["pull_in_us"])
    print("cold_band = %s" % c["band"])
    print("cold_vctrl_final = %.4f" % c["vctrl_final"])
    print("cold_errors = %d" % c["errors"])
    if not c["ok"] or c["lock_us"] is None or c["lock_us"] > 40.0:
        failures.append("cold start: ok %s, lock_us %s, errors %d (%s)"
                        % (c["ok"], c["lock_us"], c["errors"], c["out"]))
    if c["criterion_us"] is None or c["lock_us"] is None or c["criterion_us"] > c["lock_us"]:
        failures.append("cold start: the loop criterion met at %s us, the lock flag at %s us"
                        % (c["criterion_us"], c["lock_us"]))
    for f in failures:
        print("FAIL: %s" % f)
    print("failures = %d" % len(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
