"""Shared plumbing for Varsyn's command benches.

A command bench is started by `signoff` in the project's root with the corner in the environment
(SIGNOFF_CORNER, _VDD, _VDDL, _TEMP, _SEED, _DIR, _HEADER, _NETLIST). Each bench writes its own
ngspice decks into $SIGNOFF_DIR, includes the corner's model header and the cells' netlist that
signoff wrote, runs ngspice in batch mode (one thread a run), and prints its figures as
`name = number`. Any failed simulation raises, so the bench exits non-zero.
"""
import concurrent.futures as cf
import contextlib
import fcntl
import json
import os
import re
import resource
import subprocess
import sys
import threading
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


def deck_path(path):
    """A file built beside the deck, named from the deck's own folder: ngspice lowercases a
    d_cosim model's strings, so an absolute path with capitals (a clone in /work/ciJ) was not
    found and the co-simulation waited without end."""
    return "./" + os.path.basename(path)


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


def _core_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


_TICKETS = iter(range(1 << 62))


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def _first_waiting(queue, mine):
    """Whether `mine` heads the queue: the lowest priority number, then the earliest ticket. A
    ticket whose process has ended is removed (a bench killed while waiting)."""
    for name in sorted(os.listdir(queue)):
        if name == mine:
            return True
        if not _alive(int(name.split("-")[2])):
            with contextlib.suppress(FileNotFoundError):
                os.remove(os.path.join(queue, name))
            continue
        return False
    return False


@contextlib.contextmanager
def core_slot():
    """Hold one of the machine's ngspice slots, one lock file a core, while the block runs.

    Both configurations of `make test` and the faults' copies share the folder named by
    VARSYN_SLOTS, which the Makefile exports; a bench started alone uses the checkout's build/.
    Waiting runs queue by VARSYN_PRIORITY (0 first, default 5), then in order of arrival: the
    loop bench, the longest chain of runs, goes first so that it does not finish last."""
    folder = os.environ.get("VARSYN_SLOTS") or os.path.join(ROOT, "build", "slots")
    count = int(os.environ.get("VARSYN_CORES") or _core_count())
    priority = min(9, max(0, int(os.environ.get("VARSYN_PRIORITY", "5"))))
    queue = os.path.join(folder, "queue")
    os.makedirs(queue, exist_ok=True)
    mine = "%d-%020d-%d-%d" % (priority, time.time_ns(), os.getpid(), next(_TICKETS))
    open(os.path.join(queue, mine), "w").close()
    handle = None
    try:
        while handle is None:
            if _first_waiting(queue, mine):
                for i in range(count):
                    f = open(os.path.join(folder, "core%d.lock" % i), "a")
                    try:
                        fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        f.close()
                        continue
                    handle = f
                    break
            if handle is None:
                time.sleep(0.1)
    finally:
        with contextlib.suppress(FileNotFoundError):
            os.remove(os.path.join(queue, mine))
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def command(args, cwd, log_path=None, timeout_s=None):
    """Run one ngspice process (or any other) in a core slot: (return code, CPU seconds, text).

    Output goes to log_path, or is returned as the text when no path is given."""
    with core_slot():
        out = open(log_path, "w") if log_path else subprocess.PIPE
        try:
            proc = subprocess.Popen(args, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, text=True)
            timer = None
            if timeout_s:
                timer = threading.Timer(timeout_s, proc.kill)
                timer.start()
            text = proc.stdout.read() if out is subprocess.PIPE else None
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
            expired = timer is not None and not timer.is_alive() and proc.returncode < 0
            if timer:
                timer.cancel()
        finally:
            if log_path:
                out.close()
    if expired:
        raise subprocess.TimeoutExpired(args, timeout_s)
    return proc.returncode, usage.ru_utime + usage.ru_stime, text


# counts and safe-operating-area warnings
MAXWARNS = 1000000
COUNT_MARK = "varsyn-counts"
_RUSAGE = ["echo %s" % COUNT_MARK, "rusage totiter traniter tranpoints equations"]
_STAT = {"Total iterations": "iterations", "Transient iterations": "tran_iterations",
         "Transient timepoints": "points", "Circuit Equations": "equations"}
_STAT_LINE = re.compile(r"^(Total iterations|Transient iterations|Transient timepoints|Circuit Equations) = (\d+)\s*$",
                        re.M)
_SOA = re.compile(r"^Instance: (\S+) Model: (\S+) (?:Time: \S+ )?\|?(\w+)\|?=(\S+) has exceeded (\w+)=\S+",
                  re.M)
_UNCOUNTED = {"source", "remcirc", "setcirc", "circbyline"}

_ledger = []
_ledger_lock = threading.Lock()


def instrument(deck):
    """The deck as spice.run hands it to ngspice: SOA warnings on, counts printed.

    A control section prints ngspice's counters before every `reset` (which clears them), before
    `quit` and at its end; a deck without one gets `.options acct`, which prints them at exit."""
    lines = deck.rstrip("\n").split("\n")
    out = [lines[0], ".option warn=1 maxwarns=%d" % MAXWARNS]
    in_control = False
    has_control = False
    for line in lines[1:]:
        word = line.strip().split(None, 1)[0].lower() if line.strip() else ""
        if word == ".control":
            in_control = has_control = True
        elif in_control and word in _UNCOUNTED:
            raise SimError("deck uses `%s`, whose circuits spice.run can't count" % word)
        elif in_control and word in ("reset", "quit", "exit", ".endc"):
            out += _RUSAGE
            if word == ".endc":
                in_control = False
        out.append(line)
    if not has_control:
        out.insert(2, ".options acct")
    return "\n".join(out) + "\n"


def counts(text, has_control):
    """Points, Newton iterations (all, and the transient's alone) and the largest equation count
    of one run's log, or None."""
    if has_control:
        parts = text.split(COUNT_MARK + "\n")[1:]
        parts = [p.split(COUNT_MARK)[0] for p in parts]
    else:
        parts = [text]
    total = {"points": 0, "iterations": 0, "tran_iterations": 0, "equations": 0}
    seen = 0
    for part in parts:
        got = {}
        for key, value in _STAT_LINE.findall(part):
            got.setdefault(_STAT[key], int(value))
        if len(got) < 4:
            continue
        seen += 1
        total["points"] += got["points"]
        total["iterations"] += got["iterations"]
        total["tran_iterations"] += got["tran_iterations"]
        total["equations"] = max(total["equations"], got["equations"])
    return total if seen else None


def soa_warnings(text):
    """ngspice's safe-operating-area warnings in a log: {instance: {limit: count}} and
    {instance: {limit: the largest value seen}}."""
    found, worst = {}, {}
    for instance, _, _, value, limit in _SOA.findall(text):
        per = found.setdefault(instance, {})
        per[limit] = per.get(limit, 0) + 1
        try:
            high = worst.setdefault(instance, {})
            high[limit] = max(high.get(limit, 0.0), abs(float(value)))
        except ValueError:
            pass
    return found, worst


def run(deck, name, folder, timeout_s=None, allow=()):
    """Write `deck` as NAME.sp in `folder`, run ngspice there, return (log text, wall seconds).

    Raises SimError on a non-zero exit or on any error line in the log (unless it matches one of
    the regular expressions in `allow`, or is a singular-matrix warning inside an operating-point
    search that reports itself completed), and on a log whose counts can't be read. Every run,
    failed or not, goes in the bench's ledger (see cost)."""
    os.makedirs(folder, exist_ok=True)
    if not os.path.exists(os.path.join(folder, ".spiceinit")):
        write_spiceinit(folder)
    path = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    has_control = re.search(r"^\s*\.control\b", deck, re.M | re.I) is not None
    with open(path, "w") as f:
        f.write(instrument(deck))
    t0 = time.time()
    entry = {"name": name, "folder": folder, "cpu_s": None, "points": None, "iterations": None,
             "tran_iterations": None, "equations": None, "soa": {}, "soa_worst": {}, "ok": False}
    try:
        rc, cpu, _ = command(["ngspice", "-b", name + ".sp"], folder, log, timeout_s)
    except subprocess.TimeoutExpired:
        _record(entry)
        raise
    wall = time.time() - t0
    text = open(log, errors="replace").read()
    entry["cpu_s"] = cpu
    entry["soa"], entry["soa_worst"] = soa_warnings(text)
    found = counts(text, has_control)
    if found:
        entry.update(found)
    done = [m.start() for m in _OP_DONE.finditer(text)]
    last_done = max(done) if done else -1
    bad = [m.group(0) for m in _ERR.finditer(text)
           if not any(re.search(a, text[m.start():m.start() + 200]) for a in allow)
           and not (_SINGULAR.fullmatch(m.group(0)) and m.start() < last_done)]
    cut = [k for per in entry["soa"].values() for k, n in per.items() if n >= MAXWARNS]
    entry["ok"] = rc == 0 and not bad and found is not None and not cut
    _record(entry)
    if rc != 0 or bad:
        tail = "\n".join(text.splitlines()[-15:])
        raise SimError("ngspice %s failed (exit %d, %s) in %s:\n%s" % (name, rc, bad[:3], folder, tail))
    if found is None:
        raise SimError("ngspice %s in %s: no point or iteration counts in its log" % (name, folder))
    if cut:
        raise SimError("ngspice %s in %s: %d SOA warnings of one kind reached maxwarns"
                       % (name, folder, MAXWARNS))
    return text, wall


def _record(entry):
    with _ledger_lock:
        _ledger.append(entry)
        if os.environ.get("SIGNOFF_DIR"):
            with open(os.path.join(os.environ["SIGNOFF_DIR"], "ngspice_runs.json"), "w") as f:
                json.dump(_ledger, f, indent=1)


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
    """Print the bench's cost: `cpu_minutes`, the CPU time of every child process that has ended
    (ngspice runs, Icarus and Verilator builds), `minutes`, its wall time since this module was
    loaded, and from ngspice's own counters over all its runs `points` (transient time points),
    `iterations` (Newton iterations) and `soa_warnings`. A run that ended without readable
    counts (killed, or crashed early) is printed as `uncounted_runs`, never added as zero; the
    per-run ledger is ngspice_runs.json in the bench's folder."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_minutes", (r.ru_utime + r.ru_stime) / 60.0, "%.3f")
    emit("minutes", (time.time() - _T0) / 60.0, "%.3f")
    with _ledger_lock:
        runs = list(_ledger)
    counted = [e for e in runs if e["points"] is not None]
    emit("ngspice_runs", len(runs), "%d")
    emit("uncounted_runs", len(runs) - len(counted), "%d")
    emit("points", sum(e["points"] for e in counted), "%d")
    emit("iterations", sum(e["iterations"] for e in counted), "%d")
    emit("soa_warnings", sum(n for e in runs for per in e["soa"].values() for n in per.values()), "%d")
    devices = {}
    for e in runs:
        for instance, per in e["soa"].items():
            for limit, n in per.items():
                count, high = devices.get((instance, limit), (0, 0.0))
                devices[(instance, limit)] = (count + n, max(high, e["soa_worst"].get(instance, {}).get(limit, 0.0)))
    for (instance, limit), (n, high) in sorted(devices.items()):
        print("# soa: %s past %s %d times, at most %.4g" % (instance, limit, n, high))
