"""Shared plumbing for Varsyn's command benches.

A command bench is started by `signoff` in the project's root with the corner in the environment
(SIGNOFF_CORNER, _VDD, _VDDL, _TEMP, _SEED, _DIR, _HEADER, _NETLIST). Each bench writes its own
ngspice decks into $SIGNOFF_DIR, includes the corner's model header and the cells' netlist that
signoff wrote, runs ngspice in batch mode (one thread a run), and prints its figures as
`name = number`. Any failed simulation raises, so the bench exits non-zero.
"""
import concurrent.futures as cf
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

_T0 = time.time()
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
STDCELL_SPICE = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimError(RuntimeError):
    pass


class Corner:
    """The corner that signoff asked for, read from the environment; nothing is defaulted."""

    def __init__(self, env=os.environ):
        need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [k for k in need if not env.get(k)]
        if missing:
            raise SimError("the bench was not started by signoff: %s unset" % ", ".join(missing))
        self.name = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.vddl = float(env["SIGNOFF_VDDL"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.seed = env.get("SIGNOFF_SEED") or ""
        self.dir = env["SIGNOFF_DIR"]
        self.header = env["SIGNOFF_HEADER"]
        self.netlist = env["SIGNOFF_NETLIST"]

    def includes(self, stdcells=False):
        """The lines every deck of this corner starts with (after its title)."""
        lines = [".include %s" % self.header, ".include %s" % self.netlist]
        if stdcells:
            lines.append(".include %s" % STDCELL_SPICE)
        return "\n".join(lines) + "\n"


def write_spiceinit(folder, extra=()):
    """ngspice reads .spiceinit from the folder it starts in: the kit's OSDI models, one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += ["osdi %s" % os.path.join(KIT, "libs.tech", "ngspice", "osdi", o) for o in OSDI]
    lines += list(extra)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


_ERR = re.compile(r"^(Error|ERROR)\b|fatal|doAnalyses: TRAN:|Timestep too small|singular matrix",
                  re.I | re.M)
# ngspice finds a hard operating point by a homotopy (gmin or source stepping) that may warn of a
# singular matrix on its way there. Such a warning passes only when it comes before a note that the
# homotopy completed; one after the last such note (in the transient, or in a search that gave up)
# fails the run like any other error line.
_SINGULAR = re.compile(r"singular matrix", re.I)
_OP_DONE = re.compile(r"^\s*Note: (Dynamic gmin|True gmin|Source) stepping completed", re.M)
_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def run(deck, name, folder, timeout_s=None, allow=()):
    """Write `deck` as NAME.sp in `folder`, run ngspice there, return (log text, wall seconds).

    Raises SimError on a non-zero exit or on any error line in the log (unless it matches one of
    the regular expressions in `allow`, or is a singular-matrix warning inside an operating-point
    search that reports itself completed)."""
    os.makedirs(folder, exist_ok=True)
    if not os.path.exists(os.path.join(folder, ".spiceinit")):
        write_spiceinit(folder)
    path = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(path, "w") as f:
        f.write(deck)
    t0 = time.time()
    with open(log, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=lf,
                            stderr=subprocess.STDOUT, timeout=timeout_s).returncode
    wall = time.time() - t0
    text = open(log, errors="replace").read()
    done = [m.start() for m in _OP_DONE.finditer(text)]
    last_done = max(done) if done else -1
    bad = [m.group(0) for m in _ERR.finditer(text)
           if not any(re.search(a, text[m.start():m.start() + 200]) for a in allow)
           and not (_SINGULAR.fullmatch(m.group(0)) and m.start() < last_done)]
    if rc != 0 or bad:
        tail = "\n".join(text.splitlines()[-15:])
        raise SimError("ngspice %s failed (exit %d, %s) in %s:\n%s" % (name, rc, bad[:3], folder, tail))
    return text, wall


def figures(text):
    """Every `name = number` line of a log, as a dict (the last value of a name wins)."""
    out = {}
    for k, v in _FIG.findall(text):
        out[k] = float(v)
    return out


def run_many(jobs, workers=None):
    """Run (deck, name, folder) jobs in parallel, one thread each; results in order."""
    workers = workers or int(os.environ.get("VARSYN_JOBS", "2"))
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(run, *j) for j in jobs]
        return [f.result() for f in futs]


def load_wrdata(path):
    """Columns written by ngspice's `wrdata` (x1 y1 x2 y2 ...): returns the x column and the ys."""
    a = np.loadtxt(path, ndmin=2)
    return a[:, 0], a[:, 1::2]


def crossings(t, v, level, rising=True):
    """Times where v crosses `level` (linear interpolation), rising or falling."""
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def emit(name, value, fmt="%.6g"):
    """Print a figure the way signoff reads it."""
    print(("%s = " + fmt) % (name, value))
    sys.stdout.flush()


def cost():
    """Print the bench's cost, as the plan counts CI's time: `cpu_minutes`, the CPU time of every
    child process that has ended (ngspice runs, Icarus and Verilator builds), and `minutes`, the
    bench's wall time since this module was loaded."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_minutes", (r.ru_utime + r.ru_stime) / 60.0, "%.3f")
    emit("minutes", (time.time() - _T0) / 60.0, "%.3f")
