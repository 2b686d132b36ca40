"""Logic bench (command, no corners): the RTL's reset test, then its self-checking bench with the
loops closed around the real-number model of the analog blocks.

  reset   tests/rtl/tb_reset.sv: every output of varsyn_ctrl known during and after reset, with
          the divider's clocks running and stopped: unknown_outputs
  main    tests/rtl/tb_logic.sv around model/*.sv with the plan's parameter files
          (tests/cases/model_plan/): cold starts on every kind of channel (integer, near-integer
          from both sides, the 15|16 and 31|32 boundaries, DR4's band-step edges, the bottom and
          top channels), word changes of 12 % and 2:1 with the final band and VCTRL checked, loss
          of lock and relock, the refused words and writes during a calibration, the pump table
  high    the same bench with the plan's ring table x0.65: the top channel out of reach
  low     x1.5: the bottom channel out of reach
Each case prints `case NAME: ok` or `case NAME: MISS (reasons)`. Figures: failures (the cases
missed, each listed by name; a suite that does not run to its end fails the bench),
unknown_outputs (the reset test's and the bench's), model_range_transients (the ring's excursions
outside the output range while the loop acquires: the model's assertion, printed, not a row), then
cpu_minutes and minutes. Fixed inputs, no randomness: the runs repeat exactly.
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

RTL = ["sync2", "mash111", "band_search", "cp_table", "lock_detect", "sequencer", "regs",
       "varsyn_ctrl"]
PLAN = os.path.join(ROOT, "tests", "cases", "model_plan")


class BenchError(RuntimeError):
    pass


def sh(cmd, log, cwd):
    """Run a command, its output into `log`; return the output. A non-zero exit raises."""
    with open(log, "w") as f:
        rc = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT).returncode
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
    suites = [("main", vco), ("miss_high", os.path.join(out, "vco_x0.65.txt")),
              ("miss_low", os.path.join(out, "vco_x1.5.txt"))]
    scale_vco.scale(vco, suites[1][1], 0.65)
    scale_vco.scale(vco, suites[2][1], 1.5)

    failures, missed, ranges, cases = 0, [], 0, 0
    for suite, table in suites:
        log = os.path.join(out, "logic_%s.log" % suite)
        text = sh(["vvp", "-n", "tb_logic.vvp", "+suite=" + suite, "+params=" + params,
                   "+vco=" + table, "+cp=" + cp], log, out)
        print("--- suite %s (log %s)" % (suite, log))
        for line in text.splitlines():
            if line.startswith("case ") or line.startswith("  ") or line.startswith("model_assertions"):
                print(line)
        n = figure(text, "failures", log)
        c = figure(text, "cases", log)
        if c == 0:
            raise BenchError("suite %s ran no case" % suite)
        cases += c
        failures += n
        unknown += figure(text, "unknown_outputs", log)
        ranges += figure(text, "model_range_transients", log)
        missed += re.findall(r"^case (\S+): MISS", text, re.M)
        if len(re.findall(r"^case (\S+): MISS", text, re.M)) != n:
            raise BenchError("suite %s: failures = %d but %d cases listed as missed"
                             % (suite, n, len(re.findall(r"^case (\S+): MISS", text, re.M))))

    print("cases run: %d; missed: %s" % (cases, ", ".join(missed) if missed else "none"))
    emit("failures", failures, "%d")
    emit("unknown_outputs", unknown, "%d")
    emit("model_range_transients", ranges, "%d")
    spice.cost()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as err:
        print("logic bench failed: %s" % err)
        spice.cost()
        sys.exit(1)
