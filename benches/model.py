"""`model` bench: the blocks measured at the corner, the model fitted to them and run.

Run by signoff at each corner (signoff/varsyn.toml, bench `model`), in $SIGNOFF_DIR.

For the loop bench, the same stage in its own run (no results are shared between benches):

    model_stage(c, folder=None, coldstart=True, workers=None) -> dict
        c         spice.Corner() of the calling bench
        folder    where the measurements and the fitted files go (default: $SIGNOFF_DIR/model)
        coldstart False skips the Icarus cold starts (about 30 s of CPU)
        returns   dict(params=path, vco=path, cp=path,      the model's fitted files
                       figures={name: value},             what this bench prints as figures
                       loop=model/loop.py's summary, ring=, pump=, filter= (the measurements),
                       coldstart=[run_coldstart's dicts], table=[pump code of band 0..31])

Stages (model/measure.py, model/fit.py, model/loop.py, model/sim.py):
  1. measure, schematic, at this corner: the ring's f against VCTRL (bands 0 and 31 at five
     points across the control window, band 16 at three of them, bands 8 and 24 at 1.65 V, band 8
     at 2.3 V as a check of the fit; sixteen transients, each at one band and VCTRL, from one guided
     operating point), the pump's up, down and offset currents for every code, the filter's R and
     C with the pump and the ring's tuning input on its nodes;
  2. fit: params.txt, vco.txt (32 bands), cp.txt in the folder;
  3. the linear loop over every band and every channel it serves, with the pump table's code for
     the band (rtl/cp_table_reset.svh): bw_min_mhz, bw_max_mhz, pm_min_deg, and the largest local
     gain among the bands and control voltages that serve a channel (kvco_max_mhz_v, for the pump
     bench's spur);
  4. cold start of the Icarus model with the RTL (model/sim.py run_coldstart) on every integer
     channel 14..28 and one fractional channel, the one whose band (nearest at VDD/2) leaves VCTRL
     farthest from VDD/2 (DR4): lock_us is the worst channel's, inf if one does not lock.

Not measured here, with the reason, in the params file: the divider's delay (a constant delay
only moves the locked phase; a divider run clocked by the ring costs more than this bench's
budget), the PFD's reset time, the hold buffer and the bias start-up (their own benches' rows).

Prints figures (model) and `cpu_minutes`, `minutes`.  Exits non-zero if a simulation fails.
"""
import concurrent.futures as cf
import os
import resource
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import spice  # noqa: E402
import measure  # noqa: E402
import fit  # noqa: E402
import sim  # noqa: E402
import importlib.util  # noqa: E402

# model/loop.py under its own name: benches/loop.py (the loop bench) is `loop` on this path
_spec = importlib.util.spec_from_file_location("model_loop", os.path.join(ROOT, "model", "loop.py"))
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)
# fit_cp_table imports model/loop.py as `loop`: lend it this one, and put back whatever was there
_held = sys.modules.get("loop")
sys.modules["loop"] = loop
import fit_cp_table  # noqa: E402
if _held is None:
    del sys.modules["loop"]
else:
    sys.modules["loop"] = _held

F_REF = 125e6
N_INT = range(14, 29)           # every integer channel, 1.75 to 3.5 GHz
MAX_US = 60.0                   # a cold start that has not locked by then has failed


def _cpu():
    """CPU seconds of every child process that has ended (ngspice, iverilog, vvp)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def dr4_channel(vs, table, vdd):
    """(n_int, frac) of the fractional channel that leaves VCTRL farthest from VDD/2 once the band
    nearest to it at VDD/2 is chosen (the band search's end, DR4), and that distance (V).  Only
    channels between two bands' frequencies at VDD/2 count: beyond band 0's or band 31's the
    distance is the ring's range (the oscillator bench's rows), not the search's residual."""
    vmid = vdd / 2
    fmid = np.array([np.interp(vmid, vs, table[b]) for b in range(32)])
    best = None
    for f in np.arange(max(1.76e9, fmid[31]), min(3.49e9, fmid[0]), 1e6):
        b = int(np.argmin(np.abs(fmid - f)))
        fb = table[b]
        if not (fb[0] <= f <= fb[-1]):
            continue
        v = float(np.interp(f, fb, vs))
        n = f / F_REF
        ni = int(np.floor(n))
        fr = int(round((n - ni) * 2**20))
        if fr == 0 or fr >= 2**20 or ni < 14 or ni > 27:
            continue
        if best is None or abs(v - vmid) > best[2]:
            best = (ni, fr, abs(v - vmid))
    return best


def coldstarts(folder, files, channels, workers):
    """run_coldstart on each (n_int, frac): compiled once, then run in parallel."""
    sim._compile(folder, "varsyn_model")

    def one(ch):
        return sim.run_coldstart(folder, files["params"], files["vco"], files["cp"], ch[0], ch[1],
                                 max_us=MAX_US)
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(one, channels))


def model_stage(c, folder=None, coldstart=True, workers=None):
    folder = folder or os.path.join(c.dir, "model")
    workers = workers or max(1, int(os.environ.get("VARSYN_JOBS", "2")))
    os.makedirs(folder, exist_ok=True)
    cost = {}
    t0, c0 = time.time(), _cpu()
    ring = measure.ring(c, os.path.join(folder, "ring"), workers=workers)
    t_ring = time.time() - t0
    cost["ring"] = _cpu() - c0
    c0 = _cpu()
    with cf.ThreadPoolExecutor(max_workers=min(2, workers)) as ex:
        dc = ex.submit(measure.pump, c, os.path.join(folder, "pump"))
        in_loop = ex.submit(measure.pump_loop, c, os.path.join(folder, "pump_loop"))
        pump, pump_loop = dc.result(), in_loop.result()
    cost["pump"] = _cpu() - c0
    c0 = _cpu()
    filt = measure.filter_rc(c, os.path.join(folder, "filter"))
    cost["filter"] = _cpu() - c0
    files = fit.fit(c, folder, ring, pump, filt, pump_loop)
    table = loop.read_table()
    summ = loop.summary(loop.read_params(files["params"]), loop.read_vco(files["vco"]),
                        loop.read_cp(files["cp"]), table)
    figs = {k: summ[k] for k in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "kvco_max_mhz_v",
                                 "kvco_f_min_pct_v", "kvco_f_max_pct_v")}
    vs, tab = files["vctrl"], files["table"]
    win = vs <= fit.V_WIN[1] + 1e-9
    figs["fmin_ghz"] = float(tab[:, win].min() / 1e9)
    figs["fmax_ghz"] = float(tab[:, win].max() / 1e9)
    if files["ring_fit_err"] is not None:
        figs["ring_fit_err_pct"] = 100 * files["ring_fit_err"]
    icp = {k: 0.5 * (u + d) for k, u, d, _ in pump["codes"]}
    figs["icp_nom_ua"] = icp[pump["nominal_code"]] * 1e6
    figs["pump_a_drift_pct"] = 100 * pump["a_drift"]
    params = loop.read_params(files["params"])
    figs["cp_slope_ua"] = params["cp_slope"] * 1e6
    figs["cp_gain_ratio"] = params["cp_gain_ratio"]
    figs["cp_balance_ns"] = params["cp_balance"] * 1e9
    fitted = fit_cp_table.fit_table(params, loop.read_vco(files["vco"]), loop.read_cp(files["cp"]))
    for k in ("r1", "c1", "c2", "r3", "c3"):
        figs["lf_%s" % k] = filt[k] * (1e-3 if k.startswith("r") else 1e12)
    cs = []
    if coldstart:
        ch = [(n, 0) for n in N_INT]
        d4 = dr4_channel(vs[win], tab[:, win], c.vdd)
        if d4:
            ch.append(d4[:2])
        c0 = _cpu()
        cs = coldstarts(os.path.join(folder, "icarus"), files, ch, workers)
        cost["coldstart"] = _cpu() - c0
        for (n, fr), r in zip(ch, cs):
            r["channel"] = (n, fr)
        bad = [r for r in cs if not r["ok"]]
        figs["lock_us"] = float("inf") if bad else max(r["lock_us"] for r in cs)
        figs["coldstart_failed"] = len(bad)
    return dict(files, figures=figs, loop=summ, ring=ring, pump=pump, pump_loop=pump_loop,
                fitted=[row[0] for row in fitted], filter=filt, coldstart=cs,
                table=table, t_ring=t_ring, dr4=(d4 if coldstart else None), cost=cost)


def main():
    c = spice.Corner()
    r = model_stage(c)
    f = r["figures"]
    s = r["loop"]
    print("# model bench, corner %s (schematic measurements, model figures); folder %s"
          % (c.name, os.path.join(c.dir, "model")))
    rf = r["ring"]["f"]
    print("# ring: %d points measured (%.0f s wall); f at 1.0 / 2.3 V: band 0 %.4f / %.4f GHz, "
          "band 31 %.4f / %.4f GHz; check point (band, V) %s off the fit by %.3f %% in period"
          % (len(rf), r["t_ring"], rf[(0, 1.0)] / 1e9, rf[(0, 2.3)] / 1e9, rf[(31, 1.0)] / 1e9,
             rf[(31, 2.3)] / 1e9, ", ".join("(%d, %.2f)" % x for x in measure.RING_CHECK),
             f.get("ring_fit_err_pct", float("nan"))))
    print("# pump: Icp %.2f .. %.2f uA (codes 0, 15), Ioff/Icp %.4f .. %.4f, up/down %.3f %% worst"
          % (0.5e6 * sum(r["pump"]["codes"][0][1:3]), 0.5e6 * sum(r["pump"]["codes"][15][1:3]),
             min(o / (0.5 * (u + d)) for _, u, d, o in r["pump"]["codes"]),
             max(o / (0.5 * (u + d)) for _, u, d, o in r["pump"]["codes"]),
             100 * max(abs(u - d) / (0.5 * (u + d)) for _, u, d, _ in r["pump"]["codes"])))
    fl = r["filter"]
    print("# filter: R1 %.3f kohm, C1 %.2f pF, C2 %.4f pF, R3 %.3f kohm, C3 %.4f pF (fit residual %.2f %%)"
          % (fl["r1"] / 1e3, fl["c1"] * 1e12, fl["c2"] * 1e12, fl["r3"] / 1e3, fl["c3"] * 1e12,
             100 * fl["fit_err"]))
    pl = r["pump_loop"]
    print("# pump in the loop (PFD and pump into the filter, code %d): slope %.2f uA, %.4f of the DC "
          "Icp, balance %.4f ns; residual %.2f fC over lags %s ns"
          % (pl["code"], pl["slope"] * 1e6, f["cp_gain_ratio"], pl["balance"] * 1e9,
             pl["residual"] * 1e15, " ".join("%.3f" % (x * 1e9) for x in pl["lags"])))
    print("# pump table (band 0..31): %s" % " ".join(str(x) for x in r["table"]))
    print("# pump codes fitted at this corner (band 0..31): %s" % " ".join(str(x) for x in r["fitted"]))
    for k, w in s["where"].items():
        print("# loop: %s at %s" % (k, w))
    print("# loop: %d operating points in %d bands serve a channel" % (s["points"], s["bands"]))
    for cs in r["coldstart"]:
        print("# cold start %d + %d/2^20: lock %s us, band %s, code %s, VCTRL %.3f V, status %s%s"
              % (cs["channel"][0], cs["channel"][1],
                 "never" if cs["lock_us"] is None else "%.2f" % cs["lock_us"], cs["band"], cs["code"],
                 cs["vctrl_final"], cs["status"], "" if cs["ok"] else "  FAILED (%s)" % cs["out"]))
    if r["dr4"]:
        print("# DR4 channel: %d + %d/2^20, VCTRL %.3f V from VDD/2 on the nearest band"
              % r["dr4"])
    for k in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "lock_us", "kvco_max_mhz_v",
              "kvco_f_min_pct_v", "kvco_f_max_pct_v", "fmin_ghz", "fmax_ghz",
              "ring_fit_err_pct", "icp_nom_ua", "pump_a_drift_pct", "cp_slope_ua", "cp_gain_ratio",
              "cp_balance_ns", "lf_r1", "lf_c1", "lf_c2", "lf_r3", "lf_c3",
              "coldstart_failed"):
        if k in f:
            spice.emit(k, f[k], "%.4f" if k != "coldstart_failed" else "%d")
    print("# CPU by stage (s): %s" % ", ".join("%s %.1f" % kv for kv in r["cost"].items()))
    rows = r["ring"].get("points_per_transient", [])
    print("# ring's CPU (s): %s; %d transients, %d time points (%d to %d each)"
          % (", ".join("%s %.1f" % kv for kv in r["ring"].get("cost", {}).items()), len(rows),
             sum(rows), min(rows or [0]), max(rows or [0])))
    print("# kvco_max_mhz_v: band %d at VCTRL %.2f V, pump code %d (the pump bench's spur input)"
          % (s["kvco_max_band"], s["kvco_max_vctrl"], s["kvco_max_code"]))


if __name__ == "__main__":
    try:
        main()
        spice.cost()
    except (spice.SimError, sim.ModelError, ValueError) as e:
        print("model bench failed: %s" % e, file=sys.stderr)
        spice.cost()
        sys.exit(2)
