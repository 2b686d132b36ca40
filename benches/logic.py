"""Logic bench (command, no corners): the RTL's reset test, then its self-checking bench with the
loops closed around the real-number model of the analog blocks.

  reset   tests/rtl/tb_reset.sv: every output of varsyn_ctrl known during and after reset, with
          the divider's clocks running and stopped: unknown_outputs
  main    tests/rtl/tb_logic.sv around model/*.sv with the plan's parameter files
          (tests/cases/model_plan/): cold starts on every kind of channel (integer, near-integer
          from both sides, the 15|16 and 31|32 boundaries, DR4's band-step edges, the bottom and
          top channels), word changes of 12 % and 2:1 with the final band and VCTRL checked, loss
          of lock and relock, a lock time-out, the refused words and writes during a calibration,
          the pump table and recal
  timeout the loop closed on a ring disturbed by six bands: no lock, the time-out, a new search
  high    the same bench with the plan's ring table x0.65: the top channel out of reach
  low     x1.5: the bottom channel out of reach
The main suite takes under a minute of CPU, the others a few seconds. A small suite whose
simulation stops advancing (a model that loops at one instant) is stopped after HANG_S seconds of
wall time, a guard and not a limit of the run: its cases count as missed and are listed; the main
suite is left to the bench's own time limit, and fails the bench.
Each case prints `case NAME: ok` or `case NAME: MISS (reasons)`. Figures: failures (the cases
missed, each listed by name; a suite that does not run to its end fails the bench; an assertion of
the model during a case is a miss of that case, except where the case itself drives the ring off
its channel), unknown_outputs (the reset test's and the bench's), then cpu_minutes and minutes. Fixed inputs, no randomness: the runs repeat exactly.
"""
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
import spice  # noqa: E402
from spice import ROOT, emit  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "logic"))
import scale_vco  # noqa: E402

RTL = ["sync2", "gray_cross", "mash111", "band_search", "cp_table", "lock_detect", "sequencer",
       "regs", "varsyn_ctrl"]
PLAN = os.path.join(ROOT, "tests", "cases", "model_plan")
HANG_S = 120   # the small suites take about 5 s of CPU
SUITE_CASES = {"main": None, "timeout": ["lock_timeout"], "miss_high": ["unreachable_high_end"],
               "miss_low": ["unreachable_low_end"]}


class BenchError(RuntimeError):
    pass


def sh(cmd, log, cwd, hang_s=None):
    """Run a command, its output into `log`; return the output. A non-zero exit raises;
    past hang_s seconds of wall time the command is killed and subprocess.TimeoutExpired raised."""
    with open(log, "w") as f:
        rc = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                            timeout=hang_s).returncode
    text = open(log, errors="replace").read()
    if rc != 0:
        raise BenchError("%s failed (exit %d), log %s:\n%s"
                         % (" ".join(cmd[:2]), rc, log, "\n".join(text.splitlines()[-20:])))
    return text


def figure(text, name, log):
    m = re.findall(r"^%s = (\d+)\s*$" % re.escape(name), text, re.M)
    if not m:
        raise BenchError("no `%s` line in %s: the run did not reach its end" % (name, log))
    return int(m[-1])


def model_sources():
    """The model's files, the package first; each must exist (a missing model fails the bench)."""
    pkg = os.path.join(ROOT, "model", "varsyn_model_pkg.sv")
    top = os.path.join(ROOT, "model", "varsyn_analog.sv")
    for f in (pkg, top):
        if not os.path.exists(f):
            raise BenchError("the model is missing: %s" % f)
    rest = sorted(f for f in glob.glob(os.path.join(ROOT, "model", "*.sv")) if f != pkg)
    return [pkg] + rest


def main():
    out = os.environ.get("SIGNOFF_DIR")
    if not out:
        raise BenchError("the bench was not started by signoff: SIGNOFF_DIR unset")
    os.makedirs(out, exist_ok=True)
    rtl = [os.path.join(ROOT, "rtl", m + ".sv") for m in RTL]
    inc = ["-I", os.path.join(ROOT, "rtl"), "-I", os.path.join(ROOT, "tests", "rtl")]

    # reset test
    sh(["iverilog", "-g2012", "-Wall"] + inc + ["-s", "tb_reset", "-o", "tb_reset.vvp"] + rtl
       + [os.path.join(ROOT, "tests", "rtl", "tb_reset.sv")], os.path.join(out, "reset.build.log"), out)
    text = sh(["vvp", "-n", "tb_reset.vvp"], os.path.join(out, "reset.log"), out)
    unknown = figure(text, "unknown_outputs", "reset.log")

    # the bench around the model
    sh(["iverilog", "-g2012", "-DVARSYN_MODEL"] + inc + ["-s", "tb_logic", "-o", "tb_logic.vvp"]
       + model_sources() + rtl + [os.path.join(ROOT, "tests", "rtl", "tb_logic.sv")],
       os.path.join(out, "logic.build.log"), out)
    params = os.path.join(PLAN, "params.txt")
    cp = os.path.join(PLAN, "cp.txt")
    vco = os.path.join(PLAN, "vco.txt")
    for f in (params, cp, vco):
        if not os.path.exists(f):
            raise BenchError("a parameter file of the plan is missing: %s" % f)
    slow, fast = os.path.join(out, "vco_x0.65.txt"), os.path.join(out, "vco_x1.5.txt")
    scale_vco.scale(vco, slow, 0.65)
    scale_vco.scale(vco, fast, 1.5)
    suites = [("main", vco), ("timeout", vco), ("miss_high", slow), ("miss_low", fast)]

    failures, missed, cases = 0, [], 0
    for suite, table in suites:
        log = os.path.join(out, "logic_%s.log" % suite)
        print("--- suite %s (log %s)" % (suite, log))
        try:
            text = sh(["vvp", "-n", "tb_logic.vvp", "+suite=" + suite, "+params=" + params,
                       "+vco=" + table, "+cp=" + cp], log, out,
                      hang_s=None if SUITE_CASES[suite] is None else HANG_S)
        except subprocess.TimeoutExpired:
            if SUITE_CASES[suite] is None:
                raise BenchError("suite %s stopped advancing (killed after %d s)" % (suite, HANG_S))
            for name in SUITE_CASES[suite]:
                print("case %s: MISS (the simulation stopped advancing: killed after %d s)"
                      % (name, HANG_S))
            cases += len(SUITE_CASES[suite])
            failures += len(SUITE_CASES[suite])
            missed += SUITE_CASES[suite]
            continue
        for line in text.splitlines():
            if (line.startswith("case ") or line.startswith("model_assertions")
                    or (line.startswith("  ") and "Time:" not in line)):
                print(line)
        n = figure(text, "failures", log)
        c = figure(text, "cases", log)
        if c == 0:
            raise BenchError("suite %s ran no case" % suite)
        cases += c
        failures += n
        unknown += figure(text, "unknown_outputs", log)
        missed += re.findall(r"^case (\S+): MISS", text, re.M)
        if len(re.findall(r"^case (\S+): MISS", text, re.M)) != n:
            raise BenchError("suite %s: failures = %d but %d cases listed as missed"
                             % (suite, n, len(re.findall(r"^case (\S+): MISS", text, re.M))))

    print("cases run: %d; missed: %s" % (cases, ", ".join(missed) if missed else "none"))
    emit("failures", failures, "%d")
    emit("unknown_outputs", unknown, "%d")
    spice.cost()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as err:
        print("logic bench failed: %s" % err)
        spice.cost()
        sys.exit(1)
