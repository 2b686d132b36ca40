#!/usr/bin/env python3
"""Python driver of Varsyn's real-number model (Icarus 13).

Two runs, as fixed in the block interfaces ("Model"):

run_coldstart(folder, params, vco, cp, n_int, frac, max_us=60)
    The whole IP (model/varsyn_model.sv: the logic of rtl/ wired to the analog models): reset
    released, the frequency word written, then bias, hold, band search, pump table, loop closed
    and lock qualified by the logic itself. Returns dict(lock_us, criterion_us, close_us,
    pull_in_us, band, code, vctrl_final, ok, log, errors, status): lock_us from the reset's
    release to the first rise of `locked`, criterion_us to the first time that the model's edges
    and VCTRL meet the loop bench's lock criterion, close_us to the last close of the loop before
    the lock, pull_in_us from that close to the last slip before the lock (each None where it
    never happened), vctrl_final the mean over the last 64 REF periods (the run stops 0.6 us
    after the lock), ok when the loop locked within max_us with no hard assertion error and vctrl inside
    the control window. Optional: script (register writes and kicks, block interfaces, "Runs"),
    after_lock_us (negative: run to max_us), trace (True: vctrl, band and the sequencer's state at
    every REF edge into a file, returned as `trace`).

run_step(folder, params, vco, cp, band, code, vctrl0, n_int, frac, phase0_s, t_stop_s)
    The loop closed at t = 0 from a given state (model/varsyn_step.sv; no sequencer, only the
    MASH): vctrl0 on C1, C2 and C3, the ring in `band`, the pump at `code`, the MASH on
    n_int + frac/2^20, the first DIV edge phase0_s after t_off past the first REF edge. Returns
    dict(t, vctrl, ref_edges, div_edges) as numpy arrays (vctrl every 0.5 ns; the edges at the
    PFD), with `moduli` (the count of each divider cycle, from each DIV edge), `t_ref0`, `t_off`
    and `log`. Optional: dt_sample (s), t_ref0_s (the first REF edge; default 2 ns, to match a
    transistor run's reference phase).

run_replay(folder, params, vco, cp, band, code, state, moduli)
    The loop bench's run B replayed in the model (model/varsyn_replay.sv): the filter's three
    node voltages, REF's first edge and the first DIV edge as run B had them at the replay's
    start, the divider's counts taken from run B's MASH sequence, and the model's own ring and
    divider from there. Returns dict(ref_edges, div_edges, moduli) relative to that start.

Each call compiles once into its folder (a compiled image already there and newer than every
source is reused) and runs vvp there. A failed compile or run, a missing summary line or, in
run_step, a hard assertion error raises ModelError.

Command line (for the self-check and by hand):
  python3 model/sim.py coldstart FOLDER PARAMS VCO CP N_INT FRAC [MAX_US]
  python3 model/sim.py step FOLDER PARAMS VCO CP BAND CODE VCTRL0 N_INT FRAC PHASE0_S T_STOP_S
"""
import glob
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
MODEL = os.path.join(ROOT, "model")
if MODEL not in sys.path:
    sys.path.append(MODEL)
from fit import read_params  # noqa: E402  (the params file's one reader)
RTL = os.path.join(ROOT, "rtl")

# the analog models, in the order they depend on each other
ANALOG = ["varsyn_model_pkg.sv", "ptat_model.sv", "pfd_model.sv", "cp_model.sv", "lf_model.sv",
          "vco_model.sv", "divider_model.sv", "varsyn_analog.sv"]


class ModelError(RuntimeError):
    pass


def _sources(top):
    srcs = [os.path.join(MODEL, f) for f in ANALOG]
    if top == "varsyn_step":
        srcs += [os.path.join(MODEL, "varsyn_step.sv"), os.path.join(RTL, "mash111.sv")]
    elif top == "varsyn_replay":
        srcs += [os.path.join(MODEL, "varsyn_replay.sv")]
    else:
        srcs += [os.path.join(MODEL, "varsyn_model.sv")]
        srcs += sorted(glob.glob(os.path.join(RTL, "*.sv")))
    return srcs


def _compile(folder, top):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, top + ".vvp")
    srcs = _sources(top)
    missing = [s for s in srcs if not os.path.exists(s)]
    if missing:
        raise ModelError("model sources missing: %s" % ", ".join(missing))
    deps = srcs + glob.glob(os.path.join(RTL, "*.svh"))
    if os.path.exists(image) and os.path.getmtime(image) >= max(os.path.getmtime(s) for s in deps):
        return image
    cmd = ["iverilog", "-g2012", "-Wall", "-I", RTL, "-s", top, "-o", image] + srcs
    r = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(image):
        raise ModelError("iverilog failed for %s:\n%s%s" % (top, r.stdout[-3000:], r.stderr[-3000:]))
    return image


def _run(folder, image, args, name):
    folder = os.path.abspath(folder)
    log = os.path.join(folder, name + ".out")
    r = subprocess.run(["vvp", "-n", image] + args, cwd=folder, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(r.stdout)
        f.write(r.stderr)
    text = r.stdout + r.stderr
    if r.returncode != 0 or "FATAL" in text:
        raise ModelError("vvp failed (exit %d), see %s:\n%s" % (r.returncode, log, text[-3000:]))
    return text, log


def _files(params, vco, cp):
    return ["+params=%s" % os.path.abspath(params), "+vco=%s" % os.path.abspath(vco),
            "+cp=%s" % os.path.abspath(cp)]


def _assertions(text):
    m = re.search(r"^model_assertions (.*)$", text, re.M)
    if not m:
        return {}
    return {k: int(v) for k, v in (kv.split("=") for kv in m.group(1).split())}


def _check_done(text, out, tag, what):
    """Fail unless the run printed `TAG_done errors=0`."""
    m = re.search(r"^%s_done errors=(\d+)" % tag, text, re.M)
    if not m:
        raise ModelError("%s printed no summary, see %s" % (what, out))
    if int(m.group(1)) != 0:
        raise ModelError("%s asserted %s hard errors (%s), see %s"
                         % (what, m.group(1), _assertions(text), out))


def run_coldstart(folder, params, vco, cp, n_int, frac, max_us=60, script=None, after_lock_us=0.6,
                  trace=False):
    image = _compile(folder, "varsyn_model")
    ev = os.path.join(os.path.abspath(folder), "coldstart_%d_%d.log" % (n_int, frac))
    args = _files(params, vco, cp) + ["+n_int=%d" % n_int, "+frac=%d" % frac,
                                      "+max_us=%g" % max_us, "+after_lock_us=%g" % after_lock_us,
                                      "+log=%s" % ev]
    if script:
        args.append("+script=%s" % os.path.abspath(script))
    tr = os.path.join(os.path.abspath(folder), "coldstart_%d_%d.trace" % (n_int, frac))
    if trace:
        args.append("+trace=%s" % tr)
    text, out = _run(folder, image, args, "coldstart_%d_%d" % (n_int, frac))
    m_lock = re.search(r"^lock_us=(\S+)", text, re.M)
    times = {k: re.search(r"^%s=(\S+)" % k, text, re.M) for k in ("criterion_us", "close_us",
                                                                   "pull_in_us")}
    m_fin = re.search(r"^final t_us=(\S+) band=(\S+) code=(\S+) vctrl=(\S+) locked=(\S+) "
                      r"status=(\S+)", text, re.M)
    m_done = re.search(r"^model_done errors=(\d+)", text, re.M)
    if not (m_lock and m_fin and m_done and all(times.values())):
        raise ModelError("the cold start printed no summary, see %s" % out)
    times = {k: float(m.group(1)) for k, m in times.items()}
    times = {k: (None if v < 0 else v) for k, v in times.items()}
    lock_us = float(m_lock.group(1))
    lock_us = None if lock_us < 0 else lock_us

    def num(s):
        try:
            return int(s)
        except ValueError:
            return None          # x or z: unknown

    p = read_params(params)
    vctrl = float(m_fin.group(4))
    errors = int(m_done.group(1))
    ok = (lock_us is not None and lock_us <= max_us and errors == 0
          and p["v_win_lo"] <= vctrl <= p["v_win_hi"] and m_fin.group(5) == "1")
    return dict(lock_us=lock_us, criterion_us=times["criterion_us"], close_us=times["close_us"],
                pull_in_us=times["pull_in_us"], band=num(m_fin.group(2)), code=num(m_fin.group(3)),
                vctrl_final=vctrl, ok=bool(ok), log=ev, errors=errors, status=m_fin.group(6),
                assertions=_assertions(text), out=out, trace=tr if trace else None)


def run_step(folder, params, vco, cp, band, code, vctrl0, n_int, frac, phase0_s, t_stop_s,
             dt_sample=0.5e-9, t_ref0_s=None):
    image = _compile(folder, "varsyn_step")
    rec = os.path.join(os.path.abspath(folder), "step.txt")
    args = _files(params, vco, cp) + [
        "+band=%d" % band, "+code=%d" % code, "+vctrl0=%.9g" % vctrl0, "+n_int=%d" % n_int,
        "+frac=%d" % frac, "+phase0=%.9g" % phase0_s, "+t_stop=%.9g" % t_stop_s,
        "+dt_sample=%.9g" % dt_sample, "+out=%s" % rec]
    if t_ref0_s is not None:
        args.append("+t_ref0=%.9g" % t_ref0_s)
    text, out = _run(folder, image, args, "step")
    _check_done(text, out, "step", "the step run")
    t, v, r, d, n = [], [], [], [], []
    head = {}
    for line in open(rec):
        f = line.split()
        if not f:
            continue
        if f[0] == "#":
            head = dict(zip(f[2::2], f[3::2]))
        elif f[0] == "v":
            t.append(float(f[1]))
            v.append(float(f[2]))
        elif f[0] == "r":
            r.append(float(f[1]))
        elif f[0] == "d":
            d.append(float(f[1]))
        elif f[0] == "n":
            n.append(int(f[2]))
    if not d or not r:
        raise ModelError("the step run gave no REF or DIV edge, see %s" % rec)
    return dict(t=np.array(t), vctrl=np.array(v), ref_edges=np.array(r), div_edges=np.array(d),
                moduli=np.array(n), t_ref0=float(head.get("t_ref0", "nan")),
                t_off=float(head.get("t_off", "nan")), log=out,
                assertions=_assertions(text))


def run_replay(folder, params, vco, cp, band, code, state, moduli):
    """Run B's reference cycles in the model from run B's state. STATE holds the filter's node
    voltages (v_c1, v_in, v_ctrl), the first REF edge at the PFD (t_ref0), the first DIV edge
    (t_div1) and t_stop, all from the replay's start; MODULI the count of each divider cycle
    from that DIV edge on. Returns dict(ref_edges, div_edges, moduli) as arrays."""
    image = _compile(folder, "varsyn_replay")
    folder = os.path.abspath(folder)
    sequence = os.path.join(folder, "replay_moduli.txt")
    with open(sequence, "w") as f:
        f.write("\n".join(str(int(n)) for n in moduli) + "\n")
    record = os.path.join(folder, "replay.txt")
    args = _files(params, vco, cp) + ["+band=%d" % band, "+code=%d" % code,
                                      "+moduli=%s" % sequence, "+out=%s" % record]
    args += ["+%s=%.12g" % (k, state[k])
             for k in ("v_c1", "v_in", "v_ctrl", "t_ref0", "t_div1", "t_stop")]
    text, out = _run(folder, image, args, "replay")
    _check_done(text, out, "replay", "the replay")
    ref, div, counts = [], [], []
    for line in open(record):
        f = line.split()
        if f and f[0] == "r":
            ref.append(float(f[1]))
        elif f and f[0] == "d":
            div.append(float(f[1]))
            counts.append(int(f[2]))
    if not ref or not div:
        raise ModelError("the replay gave no REF or DIV edge, see %s" % record)
    return dict(ref_edges=np.array(ref), div_edges=np.array(div), moduli=np.array(counts),
                log=out, assertions=_assertions(text))


def main(argv):
    if len(argv) >= 7 and argv[0] == "coldstart":
        r = run_coldstart(argv[1], argv[2], argv[3], argv[4], int(argv[5]), int(argv[6]),
                          float(argv[7]) if len(argv) > 7 else 60)
        for k in ("lock_us", "criterion_us", "close_us", "pull_in_us", "band", "code", "vctrl_final",
                  "ok", "errors", "status", "assertions", "log"):
            print("%s = %s" % (k, r[k]))
        return 0 if r["ok"] else 1
    if len(argv) == 12 and argv[0] == "step":
        r = run_step(argv[1], argv[2], argv[3], argv[4], int(argv[5]), int(argv[6]),
                     float(argv[7]), int(argv[8]), int(argv[9]), float(argv[10]), float(argv[11]))
        print("ref_edges = %d, div_edges = %d, vctrl_last = %.5f" % (len(r["ref_edges"]),
              len(r["div_edges"]), r["vctrl"][-1]))
        return 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
