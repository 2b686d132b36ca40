"""Logic bench: the reset test, then the self-checking bench with the logic's loops closed around
the real-number model (Icarus, the plan's parameter files, fixed inputs). Prints each case as
`case NAME: ok` or `case NAME: MISS (reasons)`, then failures and unknown_outputs."""
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
import spice  # noqa: E402
from spice import ROOT, emit  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "logic"))
import ring_tables  # noqa: E402

RTL = ["sync2", "gray_cross", "mash111", "band_search", "cp_table", "lock_detect", "sequencer",
       "regs", "varsyn_ctrl"]
PLAN = os.path.join(ROOT, "tests", "cases", "model_plan")
HANG_S = 120   # a guard on the one-case runs, which take a few seconds of CPU
RESET_CASES = ["stopped", "running", "search", "lock"]

# label, suite, ring table (kind and arguments for ring_tables, None for the plan's), plusargs
RUNS = [
    ("main", "main", None, []),
    ("lock_timeout", "timeout", None, []),
    ("unreachable_high_end", "miss_high", ("scale", 0.65), []),
    ("unreachable_low_end", "miss_low", ("scale", 1.5), []),
    ("settles_plus_0p2", "off_channel", ("settle", 31, 1.04, 14, 1.65, 0.002), ["+n=14"]),
    ("settles_plus_0p7", "off_channel", ("settle", 31, 1.04, 14, 1.65, 0.007), ["+n=14"]),
    ("settles_minus_0p7", "off_channel", ("settle", 0, 0.96, 28, 1.65, -0.007), ["+n=28"]),
    ("settles_plus_1p0", "off_channel", ("settle", 31, 1.04, 14, 1.65, 0.01), ["+n=14"]),
    ("window_end_short", "off_channel", ("weak", 31, 1.05, 1.02, 14, 1.65, 1.0), ["+n=14"]),
    ("end_band_1p055", "reach", ("place", 31, 1.055, 14, 1.65), ["+n=14", "+outcome=lock"]),
    ("end_band_1p055_reach_6", "reach", ("place", 31, 1.055, 14, 1.65),
     ["+n=14", "+reach=6", "+outcome=low"]),
    ("end_band_1p07", "reach", ("place", 31, 1.07, 14, 1.65), ["+n=14", "+outcome=low"]),
    ("end_band_1p07_reach_10", "reach", ("place", 31, 1.07, 14, 1.65),
     ["+n=14", "+reach=10", "+outcome=lock"]),
    ("top_band_0p945", "reach", ("place", 0, 0.945, 28, 1.65), ["+n=28", "+outcome=lock"]),
    ("top_band_0p945_reach_6", "reach", ("place", 0, 0.945, 28, 1.65),
     ["+n=28", "+reach=6", "+outcome=high"]),
    ("top_band_0p93", "reach", ("place", 0, 0.93, 28, 1.65), ["+n=28", "+outcome=high"]),
    ("top_band_0p93_reach_10", "reach", ("place", 0, 0.93, 28, 1.65),
     ["+n=28", "+reach=10", "+outcome=lock"]),
    ("clkout_gate", "gate", None, ["+clkout"]),
]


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
    stub = os.path.join(ROOT, "tests", "rtl", "stub_analog.sv")
    inc = ["-I", os.path.join(ROOT, "rtl"), "-I", os.path.join(ROOT, "tests", "rtl")]

    # reset test, each case in its own run
    sh(["iverilog", "-g2012", "-Wall"] + inc + ["-s", "tb_reset", "-o", "tb_reset.vvp"] + rtl
       + [stub, os.path.join(ROOT, "tests", "rtl", "tb_reset.sv")],
       os.path.join(out, "reset.build.log"), out)
    unknown, failures, missed, cases = 0, 0, [], 0
    for case in RESET_CASES:
        log = os.path.join(out, "reset_%s.log" % case)
        text = sh(["vvp", "-n", "tb_reset.vvp", "+case=" + case], log, out)
        print("\n".join(line for line in text.splitlines()
                        if "$finish" not in line and not re.match(r"^\w+ = ", line)))
        unknown += figure(text, "unknown_outputs", log)
        cases += 1
        if figure(text, "reset_misses", log):
            failures += 1
            missed.append("reset_" + case)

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

    for label, suite, kind, args in RUNS:
        table = vco
        if kind:
            table = os.path.join(out, "vco_%s.txt" % label)
            ring_tables.make(kind[0], vco, table, [str(x) for x in kind[1:]])
        log = os.path.join(out, "logic_%s.log" % label)
        print("--- %s (suite %s, log %s)" % (label, suite, log))
        try:
            text = sh(["vvp", "-n", "tb_logic.vvp", "+suite=" + suite, "+label=" + label,
                       "+params=" + params, "+vco=" + table, "+cp=" + cp] + args, log, out,
                      hang_s=None if suite == "main" else HANG_S)
        except subprocess.TimeoutExpired:
            print("case %s: MISS (the simulation stopped advancing: killed after %d s)"
                  % (label, HANG_S))
            cases += 1
            failures += 1
            missed.append(label)
            continue
        for line in text.splitlines():
            if (line.startswith("case ") or line.startswith("model_assertions")
                    or (line.startswith("  ") and "Time:" not in line)):
                print(line)
        n = figure(text, "failures", log)
        c = figure(text, "cases", log)
        if c == 0:
            raise BenchError("run %s ran no case" % label)
        listed = re.findall(r"^case (\S+): MISS", text, re.M)
        if len(listed) != n:
            raise BenchError("run %s: failures = %d but %d cases listed as missed"
                             % (label, n, len(listed)))
        cases += c
        failures += n
        unknown += figure(text, "unknown_outputs", log)
        missed += listed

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
