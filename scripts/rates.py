#!/usr/bin/env python3
"""Each bench's ngspice rates under CI's load, written to benches/rates.csv.

usage: rates.py [--simulate] [--fresh] [--points N] [--cores A,B] [BENCH...]
                (default every ngspice bench)

The slower of two copies of the bench's heaviest deck, run at once on two pinned cores and stopped
after N time points, gives core-seconds a time point and a Newton iteration of the transient, a
Newton iteration of the operating point before it, and a run's start-up. The deck's equation count
is kept beside them, so cost_sum.py can tell a stale rate.
"""
import argparse
import datetime
import glob
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import spice  # noqa: E402

RATES = os.path.join(ROOT, "benches", "rates.csv")
COLUMNS = ["bench", "corner", "deck", "equations", "s_point", "s_iteration", "s_op_iteration", "s_start", "points",
           "iterations", "cpu_s", "cores", "commit", "utc"]
CONFIG = {"vco": "signoff/varsyn.toml", "model": "signoff/varsyn.toml", "loop": "signoff/varsyn.toml",
          "divider": "signoff/review.toml", "divider_channels": "signoff/review.toml", "hold": "signoff/review.toml", "cp": "signoff/review.toml",
          "ptat": "signoff/review.toml", "obuf": "signoff/review.toml",
          "vco_cold": "signoff/review.toml", "bank": "signoff/review.toml", "pump": "signoff/varsyn.toml",
          "spur": "signoff/pfdcp.toml"}
CORNER = {"vco_cold": "cold_low"}
_TIME = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)", re.M)
_TRAN_TIME = re.compile(r"^Transient analysis time = ([-+0-9.eE]+)", re.M)
_TRAN_ITER = re.compile(r"^Transient iterations = (\d+)", re.M)
RUSAGE = "rusage time trantime traniter totiter tranpoints equations"


def last_run(bench):
    """The ledger of the bench's newest run outside the faults' copies, at its rate corner."""
    corner = CORNER.get(bench, "tt")
    found = [p for p in glob.glob(os.path.join(ROOT, "build", "signoff", "**", bench, corner,
                                               "ngspice_runs.json"), recursive=True)
             if "fault" not in os.path.relpath(p, ROOT)]
    return max(found, key=os.path.getmtime) if found else None


def simulate(bench):
    corner = CORNER.get(bench, "tt")
    env = dict(os.environ, VARSYN_JOBS="1")
    rc = subprocess.run(["signoff", "sim", CONFIG[bench], bench, "--corner", corner],
                        cwd=ROOT, env=env).returncode
    if rc != 0:
        raise SystemExit("signoff sim %s %s failed (exit %d)" % (bench, corner, rc))


def bounded(deck, points):
    """The instrumented deck stopped after `points` time points of its first transient, with the
    analysis time printed beside the counts."""
    lines = deck.rstrip("\n").split("\n")
    lines = [(RUSAGE if line.strip().startswith("rusage totiter") else line) for line in lines]
    words = [line.strip().split(None, 1)[0].lower() if line.strip() else "" for line in lines]
    if ".control" not in words:
        lines = [line for line in lines if line.strip() != ".options acct"]
        end = words.index(".end") if ".end" in words else len(lines)
        block = [".control", "stop after %d" % points, "run", "echo %s" % spice.COUNT_MARK, RUSAGE,
                 "quit", ".endc"]
        return "\n".join(lines[:end] + block + lines[end:]) + "\n"
    start = words.index(".control")
    out = lines[:start + 1] + ["stop after %d" % points]
    stopped = False
    for line, word in zip(lines[start + 1:], words[start + 1:]):
        out.append(line)
        if not stopped and word in ("tran", "run"):
            out += ["echo %s" % spice.COUNT_MARK, RUSAGE, "quit"]
            stopped = True
    return "\n".join(out) + "\n"


def parse(text):
    """Counts and clocked times of a rate run: the whole analysis, and the transient after its
    operating point (ngspice's transient time and iterations leave the operating point out)."""
    parts = [p.split(spice.COUNT_MARK)[0] for p in text.split(spice.COUNT_MARK + "\n")[1:]]
    total = {"points": 0, "iterations": 0, "equations": 0, "analysis_s": 0.0, "tran_s": 0.0,
             "tran_iterations": 0}
    for part in parts:
        got = spice.counts(spice.COUNT_MARK + "\n" + part, True)
        seconds, tran, tran_iter = _TIME.search(part), _TRAN_TIME.search(part), _TRAN_ITER.search(part)
        if not got or not seconds or not tran or not tran_iter:
            continue
        total["points"] += got["points"]
        total["iterations"] += got["iterations"]
        total["equations"] = max(total["equations"], got["equations"])
        total["analysis_s"] += float(seconds.group(1))
        total["tran_s"] += float(tran.group(1))
        total["tran_iterations"] += int(tran_iter.group(1))
    if not total["iterations"]:
        raise SystemExit("no counts or analysis time in the rate run's log")
    return total


def measure(bench, ledger_path, points, cores):
    runs = [e for e in json.load(open(ledger_path)) if e["ok"] and e["cpu_s"] is not None]
    if not runs:
        raise SystemExit("%s: no completed ngspice run in %s" % (bench, ledger_path))
    heaviest = max(runs, key=lambda e: e["cpu_s"])
    name, source = heaviest["name"], heaviest["folder"]
    deck = open(os.path.join(source, name + ".sp")).read()
    work = os.path.join(ROOT, "build", "rates", bench)
    shutil.rmtree(work, ignore_errors=True)
    for core in cores:
        folder = os.path.join(work, "core%d" % core)
        shutil.copytree(source, folder, ignore=shutil.ignore_patterns("*.log"))
        with open(os.path.join(folder, "rate.sp"), "w") as f:
            f.write(bounded(deck, points))
    procs = {}
    start = time.time()
    for core in cores:
        folder = os.path.join(work, "core%d" % core)
        log = open(os.path.join(folder, "rate.log"), "w")
        proc = subprocess.Popen(["taskset", "-c", str(core), "ngspice", "-b", "rate.sp"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        procs[proc.pid] = (proc, folder, log)
    results = []
    while len(results) < len(procs):
        pid, status, usage = os.wait4(-1, 0)
        if pid not in procs:
            continue
        proc, folder, log = procs[pid]
        proc.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        if proc.returncode != 0:
            raise SystemExit("%s: rate run in %s failed (exit %d)" % (bench, folder, proc.returncode))
        got = parse(open(os.path.join(folder, "rate.log"), errors="replace").read())
        got["cpu_s"] = usage.ru_utime + usage.ru_stime
        got["wall_s"] = time.time() - start

        # ngspice times its analyses by the clock, so a part's share of the wall time is taken
        # as its share of the CPU time. The rates are the transient's after its operating point
        # (the whole analysis where there is no transient), because a bounded run's operating
        # point would weigh far more than in the whole deck. Start-up is the time outside every
        # analysis (reading the deck and the models).
        if got["points"]:
            part, count, iterations = got["tran_s"], got["points"], got["tran_iterations"]
        else:
            part, count, iterations = got["analysis_s"], 0, got["iterations"]
        cpu = got["cpu_s"] * min(1.0, part / got["wall_s"])
        got["s_point"] = cpu / count if count else None
        got["s_iteration"] = cpu / iterations
        got["s_start"] = got["cpu_s"] * max(0.0, 1.0 - got["analysis_s"] / got["wall_s"])
        op_iterations = got["iterations"] - got["tran_iterations"]
        op_s = got["analysis_s"] - got["tran_s"]
        got["s_op_iteration"] = (got["cpu_s"] * min(1.0, op_s / got["wall_s"]) / op_iterations
                                 if got["points"] and op_iterations > 0 else None)
        results.append(got)
    slowest = max(results, key=lambda r: r["s_iteration"])
    if slowest["equations"] != heaviest["equations"]:
        raise SystemExit("%s: the rate run has %d equations, the bench's deck %d"
                         % (bench, slowest["equations"], heaviest["equations"]))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    return {"bench": bench, "corner": CORNER.get(bench, "tt"), "deck": name,
            "equations": slowest["equations"],
            "s_point": "%.6g" % slowest["s_point"] if slowest["s_point"] else "",
            "s_iteration": "%.6g" % slowest["s_iteration"],
            "s_op_iteration": "%.6g" % slowest["s_op_iteration"] if slowest["s_op_iteration"] else "",
            "s_start": "%.4g" % slowest["s_start"],
            "points": slowest["points"], "iterations": slowest["iterations"],
            "cpu_s": "%.2f" % slowest["cpu_s"], "cores": "+".join(str(c) for c in cores),
            "commit": commit, "utc": datetime.datetime.utcnow().strftime("%Y-%m-%d %H:%M")}


def read_rates(path=RATES):
    """{bench: row} from the rates file; an absent file gives no rates."""
    rows = {}
    if not os.path.exists(path):
        return rows
    lines = [line for line in open(path) if line.strip() and not line.startswith("#")]
    if not lines:
        return rows
    head = lines[0].strip().split(",")
    for line in lines[1:]:
        row = dict(zip(head, line.strip().split(",")))
        rows[row["bench"]] = row
    return rows


def write_rates(rows, path=RATES):
    with open(path, "w") as f:
        f.write("# generated by scripts/rates.py (make rates), one row a bench; rates in core-seconds "
                "under two ngspice processes pinned to two cores, the slower kept\n")
        f.write(",".join(COLUMNS) + "\n")
        for bench in sorted(rows):
            f.write(",".join(str(rows[bench].get(k, "")) for k in COLUMNS) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("benches", nargs="*")
    ap.add_argument("--points", type=int, default=1000)
    ap.add_argument("--cores", default=None)
    ap.add_argument("--fresh", action="store_true",
                    help="replace a recorded rate even where it is slower on the same deck")
    ap.add_argument("--simulate", action="store_true",
                    help="run the bench at its rate corner first where build/signoff has no run of it")
    a = ap.parse_args()
    if a.cores:
        cores = [int(c) for c in a.cores.split(",")]
    else:
        cores = sorted(os.sched_getaffinity(0))[-2:]
    if len(cores) != 2:
        raise SystemExit("two cores are needed for the rate runs")
    rows = read_rates()
    for bench in a.benches or sorted(CONFIG):
        ledger = last_run(bench)
        if ledger is None and a.simulate:
            simulate(bench)
            ledger = last_run(bench)
        if ledger is None:
            raise SystemExit("%s: no run under build/signoff (run it, or give --simulate)" % bench)
        row = measure(bench, ledger, a.points, cores)
        old = rows.get(bench)

        # the slowest seen is kept while the deck stays the same
        if (not a.fresh and old and old["deck"] == row["deck"] and int(old["equations"]) == row["equations"]
                and float(old["s_iteration"]) > float(row["s_iteration"]) and old.get("s_op_iteration")):
            print("rate: %-9s this run %s s an iteration, the recorded %s kept (slower, same deck)"
                  % (bench, row["s_iteration"], old["s_iteration"]))
            continue
        rows[bench] = row
        write_rates(rows)
        print("rate: %-9s deck %-14s %6d equations  %s s a point  %s s an iteration  %s s start-up  "
              "(%s points, %s iterations; %s)" % (bench, row["deck"], row["equations"], row["s_point"] or "-",
                                                  row["s_iteration"], row["s_start"], row["points"],
                                                  row["iterations"], os.path.relpath(ledger, ROOT)))


if __name__ == "__main__":
    main()
