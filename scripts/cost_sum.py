#!/usr/bin/env python3
"""CI's cost in core-minutes, as the plan counts it ("Varsyn architecture", "Benches and CI time").

Reads every command bench's log that `signoff run` left under build/signoff/ (the configurations'
benches at each corner and sample, and the faults' reruns where signoff keeps them there) and adds
up the `cpu_minutes` and `minutes` that each bench printed. A log without `cpu_minutes` is counted
as a bench that printed no cost and named; it is never taken as zero.

usage: cost_sum.py [BUILD_DIR]     (default build/signoff)
"""
import os
import re
import sys

FIG = re.compile(r"^\s*(cpu_minutes|minutes)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff")
    rows, missing = [], []
    for dirpath, _, files in os.walk(top):
        if "command.log" not in files:
            continue
        text = open(os.path.join(dirpath, "command.log"), errors="replace").read()
        vals = dict(FIG.findall(text))
        where = os.path.relpath(dirpath, top)
        if "cpu_minutes" not in vals:
            missing.append(where)
            continue
        rows.append((where, float(vals["cpu_minutes"]), float(vals.get("minutes", "nan"))))
    rows.sort()
    for where, cpu, wall in rows:
        print("cost: %-60s %8.2f core-min %7.2f min" % (where, cpu, wall))
    for where in missing:
        print("cost: %-60s printed no cpu_minutes (a crash or an early exit)" % where)
    total = sum(r[1] for r in rows)
    print("cost_core_minutes = %.1f  (%d bench runs; %d without a cost line; plan budget 200)"
          % (total, len(rows), len(missing)))


if __name__ == "__main__":
    main()
