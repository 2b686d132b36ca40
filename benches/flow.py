"""Flow bench: the sign-off stage of the logic's OpenROAD flow on the database that `make flow`
built. OpenSTA at the slow and fast Liberty corners with the flow's constraints (5% derate), the
route's DRC, antenna and connectivity checks. Prints `setup_slack_ns` and `hold_slack_ns`
(the worse corner) and `violations`."""
import concurrent.futures as cf
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "lib"))
import spice  # noqa: E402
from spice import ROOT, emit  # noqa: E402

PLATFORM = "ihp-sg13g2"
RESULTS = os.path.join(ROOT, "build", "flow", "results", PLATFORM, "varsyn_ctrl", "base")
LOGS = os.path.join(ROOT, "build", "flow", "logs", PLATFORM, "varsyn_ctrl", "base")
REPORTS = os.path.join(ROOT, "build", "flow", "reports", PLATFORM, "varsyn_ctrl", "base")
SDC = os.path.join(ROOT, "flow", "varsyn_ctrl.sdc")
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CLOCKS = ["ref", "divl", "divl_run", "div2"]
HANG_S = 600

# each session ends its report with these lines, so a report cut short fails the bench
STA_TCL = """read_db {odb}
read_liberty {lib}
read_sdc {sdc}
read_spef {spef}
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== paths"
foreach launch {{{clocks}}} {{
  foreach capture {{{clocks}}} {{
    foreach side {{max min}} {{
      set worst ""
      foreach path [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] -path_delay $side] {{
        if {{$worst eq "" || [$path slack] < $worst}} {{ set worst [$path slack] }}
      }}
      if {{$worst ne ""}} {{
        puts [format "pair %s %s %s %.4f" $launch $capture $side [sta::time_sta_ui $worst]]
      }}
    }}
  }}
}}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {{slew cap fanout}}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "slew_violations = %d" [sta::max_slew_violation_count]]
puts [format "capacitance_violations = %d" [sta::max_capacitance_violation_count]]
puts [format "fanout_violations = %d" [sta::max_fanout_violation_count]]
puts "== slack"
puts [format "setup_slack = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
"""

ROUTE_TCL = """read_db {odb}
puts "== antennas"
puts [format "antenna_nets = %d" [check_antennas -report_file {folder}/antenna.rpt]]
puts "== connectivity"
set unrouted 0
set checked 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] ni {{SIGNAL CLOCK}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  incr checked
  if {{[$net getWire] eq "NULL"}} {{
    incr unrouted
    puts "unrouted [$net getName]"
  }}
}}
puts [format "nets_checked = %d" $checked]
puts [format "unrouted_nets = %d" $unrouted]
"""


class BenchError(RuntimeError):
    pass


def run(cmd, log, cwd):
    """Run a tool, its output into `log`; a non-zero exit or a hang raises."""
    try:
        with open(log, "w") as f:
            rc = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                                timeout=HANG_S).returncode
    except subprocess.TimeoutExpired:
        raise BenchError("%s killed after %d s, log %s" % (cmd[0], HANG_S, log))
    text = open(log, errors="replace").read()
    if rc != 0:
        raise BenchError("%s failed (exit %d), log %s:\n%s"
                         % (cmd[0], rc, log, "\n".join(text.splitlines()[-20:])))
    if not text.strip():
        raise BenchError("%s wrote an empty report: %s" % (cmd[0], log))
    return text


def section(text, name, log):
    """The lines of one `== name` section; a missing section raises."""
    parts = re.split(r"^== (\S+)\n", text, flags=re.M)
    found = dict(zip(parts[1::2], parts[2::2]))
    if name not in found:
        raise BenchError("no `%s` section in %s: the report stopped short" % (name, log))
    return found[name]


def number(text, name, log, kind=float):
    m = re.findall(r"^%s = (\S+)\s*$" % re.escape(name), text, re.M)
    if len(m) != 1:
        raise BenchError("%d `%s` lines in %s, one expected" % (len(m), name, log))
    try:
        value = kind(m[0])
    except ValueError:
        raise BenchError("unparsed `%s = %s` in %s" % (name, m[0], log))
    if not math.isfinite(value):
        raise BenchError("`%s = %s` in %s: nothing was timed" % (name, m[0], log))
    return value


def openroad(script, log, folder):
    path = log[:-4] + ".tcl"
    with open(path, "w") as f:
        f.write(script)
    return run(["openroad", "-no_splash", "-no_init", "-exit", path], log, folder)


def timing(corner, folder, files):
    lib = os.path.join(os.environ["FLOW_HOME"], "platforms", PLATFORM, "lib", LIBERTY[corner])
    log = os.path.join(folder, "sta_%s.log" % corner)
    text = openroad(STA_TCL.format(odb=files["odb"], lib=lib, sdc=SDC, spef=files["spef"],
                                   clocks=" ".join(CLOCKS)), log, folder)

    # check_setup prints nothing when every endpoint is clocked and constrained
    issues = [line.strip() for line in section(text, "check_setup", log).splitlines() if line.strip()]
    if issues:
        raise BenchError("check_setup at %s: %s (log %s)" % (corner, "; ".join(issues[:5]), log))

    pairs = []
    for line in section(text, "paths", log).splitlines():
        if not line.startswith("pair "):
            continue
        m = re.match(r"^pair (\S+) (\S+) (max|min) (-?\d+\.\d+)$", line)
        if not m:
            raise BenchError("unparsed line in %s: %s" % (log, line))
        pairs.append((m.group(1), m.group(2), m.group(3), float(m.group(4))))
    if not pairs:
        raise BenchError("no timed path between clocks in %s" % log)

    slack = section(text, "slack", log)
    electrical = section(text, "electrical", log)
    return dict(setup=number(slack, "setup_slack", log), hold=number(slack, "hold_slack", log),
                electrical={k: number(electrical, k, log, int)
                            for k in ("slew_violations", "capacitance_violations",
                                      "fanout_violations")},
                pairs=pairs, log=log)


def route_checks(folder, files):
    log = os.path.join(folder, "route.log")
    text = openroad(ROUTE_TCL.format(odb=files["odb"], folder=folder), log, folder)
    antenna = number(section(text, "antennas", log), "antenna_nets", log, int)
    connectivity = section(text, "connectivity", log)
    if number(connectivity, "nets_checked", log, int) == 0:
        raise BenchError("no signal net found in %s" % files["odb"])
    return antenna, number(connectivity, "unrouted_nets", log, int)


def router_drc(files):
    """The detailed router's count after its last iteration, which its own report must match
    (the report lists each violation and is empty when there is none)."""
    text = open(files["route_log"], errors="replace").read()
    m = re.findall(r"Number of violations = (\d+)\.", text)
    if not m:
        raise BenchError("no violation count in the router's log %s" % files["route_log"])
    listed = len(re.findall(r"^\s*violation type:", open(files["route_drc"], errors="replace").read(),
                            re.M))
    if listed != int(m[-1]):
        raise BenchError("the router counted %s violations but its report %s lists %d"
                         % (m[-1], files["route_drc"], listed))
    return int(m[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("the bench was not started by signoff: SIGNOFF_DIR unset")
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME unset: the kit's flow is not installed")
    os.makedirs(folder, exist_ok=True)
    files = dict(odb=os.path.join(RESULTS, "6_final.odb"), spef=os.path.join(RESULTS, "6_final.spef"),
                 route_log=os.path.join(LOGS, "5_2_route.log"),
                 route_drc=os.path.join(REPORTS, "5_route_drc.rpt"))
    for name, path in files.items():
        if not os.path.exists(path):
            raise BenchError("the flow's %s is missing (%s): run `make flow` first" % (name, path))

    with cf.ThreadPoolExecutor(max_workers=3) as ex:
        sta = {c: ex.submit(timing, c, folder, files) for c in LIBERTY}
        route = ex.submit(route_checks, folder, files)
        sta = {c: f.result() for c, f in sta.items()}
        antenna, unrouted = route.result()
    routed = router_drc(files)

    for corner, r in sta.items():
        print("# %s: setup %.3f ns, hold %.3f ns (log %s)" % (corner, r["setup"], r["hold"], r["log"]))
        for launch, capture, side, slack in r["pairs"]:
            print("#   %s -> %s %s %.3f ns" % (launch, capture, "setup" if side == "max" else "hold",
                                              slack))
        for name, n in r["electrical"].items():
            emit("%s_%s" % (name, corner), n, "%d")
        emit("setup_slack_%s_ns" % corner, r["setup"], "%.3f")
        emit("hold_slack_%s_ns" % corner, r["hold"], "%.3f")
    print("# violations: router %d, antenna nets %d, unrouted nets %d" % (routed, antenna, unrouted))
    emit("route_drc", routed, "%d")
    emit("antenna_nets", antenna, "%d")
    emit("unrouted_nets", unrouted, "%d")
    emit("setup_slack_ns", min(r["setup"] for r in sta.values()), "%.3f")
    emit("hold_slack_ns", min(r["hold"] for r in sta.values()), "%.3f")
    emit("violations", routed + antenna + unrouted, "%d")


if __name__ == "__main__":
    try:
        main()
        spice.cost()
    except (BenchError, OSError) as err:
        print("flow bench failed: %s" % err)
        spice.cost()
        sys.exit(1)
