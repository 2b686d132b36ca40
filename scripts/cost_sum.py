#!/usr/bin/env python3
"""CI's cost in ngspice's counts and in core-minutes, as the plan counts it ("Varsyn architecture",
"Benches and CI time").

Reads every command bench's log that `signoff run` left under build/signoff/ and the run ledger
beside it. A log without its cost lines is named, never taken as zero, and so is a bench whose rate
in benches/rates.csv is missing or stale (its heaviest deck's equation count changed).

usage: cost_sum.py [BUILD_DIR]     (default build/signoff)
"""
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rates  # noqa: E402

FIG = re.compile(r"^\s*(cpu_minutes|minutes|points|iterations|soa_warnings|ngspice_runs|uncounted_runs)"
                 r"\s*=\s*([-+0-9.eE]+)\s*$", re.M)
SHARES = [("vco", ["vco"], 5, "a corner"), ("model", ["model"], 3, "a corner"),
          ("loop", ["loop"], 14, "a corner"), ("logic", ["logic"], 2, "once"),
          ("pump", ["pump"], 1, "a run"), ("drawn", ["spur"], 8, "the drawn block's configuration"),
          ("review", ["divider", "divider_channels", "hold", "cp", "ptat", "obuf", "bank"], 6, "a corner, together"),
          ("cold_low", ["*"], 10, "every bench at cold_low"), ("faults", ["*"], 30, "all reruns")]
TOTAL = 200
WALL_CORES = 2
WALL_LIMIT = 100


def group_of(bench, corner, fault):
    if fault:
        return "faults"
    if corner == "cold_low":
        return "cold_low"
    for name, benches, _, _ in SHARES:
        if bench in benches:
            return name
    return "other"


def at_rate(vals, rate, ledger):
    """Core-minutes that the bench's counts stand for at its recorded rate, or the reason none."""
    if rate is None:
        return None, "no rate"
    if ledger is None:
        return None, "no run ledger"
    same = [e for e in ledger if e["name"] == rate["deck"] and e["equations"] is not None]
    if not same:
        return None, "stale rate (deck %s not run)" % rate["deck"]
    if any(e["equations"] != int(rate["equations"]) for e in same):
        return None, "stale rate (deck %s has %d equations, rate measured at %s)" % (
            rate["deck"], same[0]["equations"], rate["equations"])

    # a run's time a point or an iteration is taken to grow with its equation count, because the
    # heaviest deck's rate would price a bench's small decks at the large one's cost
    seconds = 0.0
    for e in ledger:
        if e["iterations"] is None:
            continue
        scale = e["equations"] / float(rate["equations"])
        iterations, op = e["iterations"], 0.0
        if rate.get("s_op_iteration") and e.get("tran_iterations") is not None:
            iterations = e["tran_iterations"]
            op = (e["iterations"] - iterations) * float(rate["s_op_iteration"]) * scale
        analysis = iterations * float(rate["s_iteration"]) * scale
        if rate["s_point"]:
            analysis = max(analysis, e["points"] * float(rate["s_point"]) * scale)
        seconds += float(rate["s_start"]) + op + analysis
    return seconds / 60.0, ""


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff")
    table = rates.read_rates()
    rows, missing = [], []
    for dirpath, _, files in os.walk(top):
        if "command.log" not in files:
            continue
        text = open(os.path.join(dirpath, "command.log"), errors="replace").read()
        vals = {k: float(v) for k, v in FIG.findall(text)}
        where = os.path.relpath(dirpath, top)
        parts = where.split(os.sep)
        if "cpu_minutes" not in vals or "points" not in vals:
            missing.append(where)
            continue
        ledger = None
        if os.path.exists(os.path.join(dirpath, "ngspice_runs.json")):
            ledger = json.load(open(os.path.join(dirpath, "ngspice_runs.json")))
        bench, corner = (parts[-2], parts[-1]) if len(parts) >= 2 else (parts[-1], "")
        fault = any(p.startswith("fault") for p in parts)
        if vals.get("ngspice_runs", 0) == 0:
            estimate, why = vals["cpu_minutes"], "no ngspice run: its CPU time"
        else:
            estimate, why = at_rate(vals, table.get(bench), ledger)
        rows.append((where, group_of(bench, corner, fault), vals, estimate, why))
    rows.sort()

    # every bench run
    for where, group, v, est, why in rows:
        print("cost: %-52s %7.2f core-min %6.2f min %9d points %10d iterations %6d soa  %s"
              % (where, v["cpu_minutes"], v.get("minutes", float("nan")), v["points"], v["iterations"],
                 v.get("soa_warnings", 0), ("%.2f core-min at rate" % est) if est is not None else why))
        if v.get("uncounted_runs"):
            print("cost: %-52s %d ngspice runs ended without counts (killed or crashed); their "
                  "points are not in the sum" % (where, v["uncounted_runs"]))
    for where in missing:
        print("cost: %-52s printed no cpu_minutes or points (a crash or an early exit)" % where)

    # shares of the plan
    print()
    for name, _, share, per in SHARES:
        mine = [r for r in rows if r[1] == name]
        if not mine:
            continue
        known = [r[3] for r in mine if r[3] is not None]
        corners = sorted({r[0].split(os.sep)[-1] for r in mine})
        budget = share * (len(corners) if per.startswith("a corner") else len(mine) if per == "a run" else 1)
        note = "" if len(known) == len(mine) else "; %d of %d runs without a current rate" % (
            len(mine) - len(known), len(mine))
        print("share: %-9s %7.2f core-min at rates, %7.2f measured, plan %g (%g %s%s)%s"
              % (name, sum(known), sum(r[2]["cpu_minutes"] for r in mine), budget, share, per,
                 ", %d corners" % len(corners) if per.startswith("a corner") else
                 ", %d runs" % len(mine) if per == "a run" else "",
                 note))
        rate = table.get(name) if name in ("vco", "model", "loop") else None
        if rate and rate["s_point"]:
            print("share: %-9s budget a corner in counts: %d points or %d iterations at its rate"
                  % (name, share * 60 / float(rate["s_point"]), share * 60 / float(rate["s_iteration"])))

    # sums
    known = [r[3] for r in rows if r[3] is not None]
    total = sum(known)
    print()
    print("points_sum = %d" % sum(r[2]["points"] for r in rows))
    print("iterations_sum = %d" % sum(r[2]["iterations"] for r in rows))
    print("soa_warnings_sum = %d" % sum(r[2].get("soa_warnings", 0) for r in rows))
    print("cost_core_minutes = %.1f  (measured CPU time; %d bench runs; %d without a cost line)"
          % (sum(r[2]["cpu_minutes"] for r in rows), len(rows), len(missing)))
    print("rate_core_minutes = %.1f  (the counts at the recorded rates; plan %d; %d bench runs without "
          "a current rate, not in the sum)" % (total, TOTAL, len(rows) - len(known)))
    print("rate_minutes_on_%d_cores = %.1f  (plan %d)" % (WALL_CORES, total / WALL_CORES, WALL_LIMIT))


if __name__ == "__main__":
    main()
