import concurrent.futures as cf
import copy
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import spice  # noqa: E402
import measure  # noqa: E402
import fit  # noqa: E402
import model as modelbench  # noqa: E402  (benches/model.py, which loads model/loop.py)

linear = modelbench.loop

F_TOP = 3.5e9
T_REF = measure.LOOP_T_REF
T_OSC = 1.0 / F_TOP
LAGS = tuple(range(-4, 5))
UP_SCALE = 1.10
SETTLED = 8
READ = 4
GRID = 0.01
STEP_V = 0.1          # spacing of the direct gain points about the chosen voltage
CANDIDATES = 3        # bands measured directly: the fit reads a band's local gain up to 7 % low

# Mismatch moves the ripple and not the band, so the seeds measure the gain where the nominal tt
# run found the largest (`signoff sim signoff/varsyn.toml pump --corner tt,ss,ff --samples 0`,
# 2026-12-22 07:25 to 07:32 UTC, work tree on 7b50298: band 7 at 1.71 V, the steepest of the three
# bands measured).
SEED_POINT = (7, 1.71)

# Drawn block alone (signoff/pfdcp.toml, no ring there): the band and the gain that the pump bench
# used at each corner (`signoff sim signoff/varsyn.toml pump --corner tt,ss,ff --samples 0`,
# 2026-12-22 07:25 to 07:32 UTC, work tree on 7b50298); the table gives the band its code.
DRAWN = {"tt": (7, 563.61e6), "ss": (3, 428.73e6), "ff": (11, 583.06e6)}


def ring_run(c, folder, sweeps, workers):
    """measure.ring at these sweeps, and whether the sample's HBTs had to be nominal."""
    # with mismatch the continuation from 0 V stopped after 3 to 4 minutes of CPU (tt samples,
    # 21:25 UTC), where the guided operating points take half a minute
    try:
        return measure.ring(c, folder, workers=workers, sweeps=sweeps, continuation=not c.seed,
                            first_try_only=bool(c.seed)), False
    except spice.SimError as e:
        # The kit's HBT mismatch (each npn13G2's area drawn with 10 % sigma) sent the temperature
        # limiter NaN in the first Newton step at seeds 4 and 9, and every other route failed too
        # after 2.5 minutes each; there the ring is measured with the sample's MOS, resistor and
        # capacitor mismatch but nominal HBTs.
        if not c.seed:
            raise
        print("# ring: no operating point with this sample's HBT mismatch (%s); measured with nominal HBTs"
              % str(e).splitlines()[0][:120])
        text = open(c.header).read()
        if not re.search(r"hbt_\w+_mismatch", text):
            raise
        header = os.path.join(c.dir, "header_nominal_hbt.spice")
        with open(header, "w") as fh:
            fh.write(re.sub(r"(hbt_\w+)_mismatch", r"\1", text))
        c = copy.copy(c)
        c.header = header
        return measure.ring(c, folder + "_nominal_hbt", workers=workers, sweeps=sweeps, continuation=False), True


def serving_gain(c, folder, workers):
    """The model stage's ring sweep and fit of every band, run here: the largest local gain over
    the bands and control voltages that serve a channel, as the linear loop's operating points
    give it, and the fitted gain where the band nearest 3.5 GHz mid-window crosses it."""
    ring, _ = ring_run(c, folder, measure.RING_SWEEPS, workers)
    vs, table, check = fit.ring_table(ring)
    path = os.path.join(folder, "vco.txt")
    fit.write_vco(path, vs, table, c.name, check, fit.bank_share(ring)[1], fit.netlist_source(c.netlist))
    bands = linear.read_vco(path)
    ops = linear.operating_points(bands, 1.0 / T_REF)
    band, vctrl, f, kvco = max(ops, key=lambda o: o[3])
    steepest = {}
    for b, v, _, k in ops:
        if k > steepest.get(b, (0.0, 0.0))[1]:
            steepest[b] = (v, k)
    candidates = sorted(steepest.items(), key=lambda x: -x[1][1])[:CANDIDATES]
    top = min(range(32), key=lambda b: abs(np.interp(measure.V_MID, *bands[b]) - F_TOP))
    v, fb = bands[top]
    grid = np.arange(v[0], v[-1] + GRID / 2, GRID)
    fq, kq = linear.pchip_eval(v, fb, linear.pchip(v, fb), grid)
    if not fq[0] < F_TOP < fq[-1]:
        raise spice.SimError("ring: band %d spans %.4f to %.4f GHz, not the top channel"
                             % (top, fq[0] / 1e9, fq[-1] / 1e9))
    cross = float(np.interp(F_TOP, fq, grid))
    return {"band": band, "vctrl": vctrl, "f": f, "kvco": kvco, "top": top, "cross": cross,
            "candidates": [(b, v, k) for b, (v, k) in candidates],
            "kvco_cross": float(np.interp(cross, grid, kq)), "fit_err": check, "cost": ring.get("cost", {}),
            "rows": ring.get("points_per_transient", [])}


def local_gains(c, folder, points, workers):
    """df/dVCTRL at each (band, vctrl) of `points`, from three transients STEP_V apart about it
    (kept inside the control window) and the parabola through them; one operating point serves
    them all."""
    lo, hi = linear.V_WIN
    grids = []
    for band, vctrl in points:
        mid = min(max(vctrl, lo + STEP_V), hi - STEP_V)
        grids.append([round(mid + k * STEP_V, 4) for k in (-1, 0, 1)])
    sweeps = tuple((v, (band,)) for (band, _), vs in zip(points, grids) for v in vs)
    ring, nominal_hbt = ring_run(c, folder, sweeps, workers)
    out = []
    with open(os.path.join(folder, "local_gain.csv"), "w") as fh:
        fh.write("band,vctrl_v,f_hz\n")
        for (band, vctrl), vs in zip(points, grids):
            f = np.array([ring["f"][(band, v)] for v in vs])
            for v, x in zip(vs, f):
                fh.write("%d,%.4f,%.6e\n" % (band, v, x))
            parabola = np.polyfit(vs, f, 2)
            kvco = np.polyval(np.polyder(parabola), vctrl)
            if kvco <= 0:
                raise spice.SimError("ring: band %d does not rise with VCTRL about %.2f V (%s GHz)"
                                     % (band, vctrl, " ".join("%.4f" % (x / 1e9) for x in f)))
            out.append({"band": band, "kvco": float(kvco), "f": float(np.polyval(parabola, vctrl)),
                        "nominal_hbt": nominal_hbt, "vctrl": vs, "freqs": f})
    return out


def up_variant(c, folder):
    """The pump with its up source UP_SCALE wider, as cp_up in folder/cp_up.sp."""
    text = open(c.netlist).read()
    m = re.search(r"^\.subckt\s+cp\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not m:
        raise spice.SimError("no subcircuit cp in %s" % c.netlist)
    found = []

    def widen(line):
        tok = line.split()
        if len(tok) < 6 or not tok[0].upper().startswith("X") or tok[5] != "sg13_hv_pmos":
            return line
        if tok[2] != "pb" or "ups" not in (tok[1], tok[3]):
            return line
        w = re.search(r"\bw=([0-9.]+)u\b", line)
        found.append(float(w.group(1)))
        return line[:w.start(1)] + "%.6g" % (float(w.group(1)) * UP_SCALE) + line[w.end(1):]
    body = "\n".join(widen(l) for l in m.group(0).splitlines())
    if not found:
        raise spice.SimError("no up-source device (gate pb, terminal ups) in cp")
    body = re.sub(r"^(\.subckt\s+)cp\b", r"\1cp_up", body, flags=re.I | re.M)
    path = os.path.join(folder, "cp_up.sp")
    with open(path, "w") as fh:
        fh.write(body + "\n")
    return path


def sweep(c, folder, code, incs, cap, variant=None):
    """Charge of each period against DIV's lag at the PFD, t_off + LAGS oscillator periods."""
    delays = [measure.LOOP_T_OFF + n * T_OSC for n in LAGS]
    cell, files = ("cp_up", incs + [variant]) if variant else ("cp", incs)
    text, delays = measure.pump_loop_deck(c, code, delays, cell, files, "sweep")
    spice.run(text, "sweep", folder)
    t, ys, lag, charge = measure.period_charges(c, os.path.join(folder, "sweep.dat"), len(delays), cap)
    widths = {}
    for name, col in (("up", 5), ("dn", 6)):
        rise, fall = spice.crossings(t, ys[:, col], c.vdd / 2), spice.crossings(t, ys[:, col], c.vdd / 2, False)
        k = measure.LOOP_WARM + LAGS.index(0)
        start = measure.LOOP_T_REF0 + k * T_REF
        r = rise[(rise > start) & (rise < start + T_REF)]
        if len(r) != 1:
            raise spice.SimError("pump: %d %s pulses in the period at t_off" % (len(r), name))
        widths[name] = float(fall[fall > r[0]][0] - r[0])
    lag, charge = np.array(lag[measure.LOOP_WARM:]), np.array(charge[measure.LOOP_WARM:])
    slope, icpt = np.polyfit(lag[3:6], charge[3:6], 1)
    if slope <= 0:
        raise spice.SimError("pump: charge does not rise with the lag at t_off (%.3g A)" % slope)
    return {"lag": lag, "charge": charge, "slope": float(slope), "balance": float(-icpt / slope), "cap": cap,
            "up": widths["up"], "dn": widths["dn"]}


def settled(c, folder, code, lag, incs):
    """Ripple of VCTRL at the reference frequency with DIV held at `lag`: the amplitude of its
    fundamental over the last READ periods, the drift of a small residual charge taken out."""
    text, delays = measure.pump_loop_deck(c, code, [lag] * SETTLED, incs=incs, name="settled")
    spice.run(text, "settled", folder)
    t, ys = spice.load_wrdata(os.path.join(folder, "settled.dat"))
    vctrl = ys[:, 4]
    t1 = measure.LOOP_T_REF0 + len(delays) * T_REF - measure.LOOP_WINDOW
    t0 = t1 - READ * T_REF
    if t[-1] < t1 - 1e-12:
        raise spice.SimError("pump: the settled run ends at %.3f ns, before %.3f ns" % (t[-1] * 1e9, t1 * 1e9))
    u = t0 + (t1 - t0) * np.arange(READ * 2000) / (READ * 2000)
    x = np.interp(u, t, vctrl)
    x = x - np.polyval(np.polyfit(u, x, 1), u)
    v1 = 2.0 * abs(np.mean(x * np.exp(-2j * np.pi * (u - t0) / T_REF)))
    drift = np.interp(t1, t, vctrl) - np.interp(t0, t, vctrl)
    with open(os.path.join(folder, "ripple.csv"), "w") as fh:
        fh.write("t_s,vctrl_ripple_v\n")
        for a, b in zip(u[::20], x[::20]):
            fh.write("%.6e,%.6e\n" % (a, b))
    return {"v1": float(v1), "ptp": float(np.ptp(x)), "drift": float(drift)}


def spur_dbc(kvco, v1):
    return 20.0 * np.log10(kvco * v1 / (2.0 / T_REF))


def main(drawn):
    c = spice.Corner()
    folder = c.dir
    table = linear.read_table()
    workers = max(1, int(os.environ.get("VARSYN_JOBS", "2")))
    jobs = {}
    # the drawn block's configuration lists only pfd and cp: the blocks around them from their schematics
    incs = [os.path.join(ROOT, "blocks", b + ".sp") for b in ("ptat", "ls", "lf")] if drawn else []
    if drawn:
        if c.name not in DRAWN:
            raise spice.SimError("no stated gain for corner %s" % c.name)
        band, kvco = DRAWN[c.name]
    elif c.seed:
        band, vctrl = SEED_POINT
    else:
        # the fit's steepest bands measured directly, and the largest gain of either kind taken
        search = serving_gain(c, os.path.join(folder, "ring"), workers)
        points = [(b, v) for b, v, _ in search["candidates"]]
        measured = local_gains(c, os.path.join(folder, "gain"), points, workers)
        for (b, v, k), m in zip(search["candidates"], measured):
            print("# band %d at VCTRL %.2f V: fitted %.2f MHz/V, measured %.2f MHz/V (points %s V, %s GHz)"
                  % (b, v, k / 1e6, m["kvco"] / 1e6, " ".join("%.2f" % x for x in m["vctrl"]),
                     " ".join("%.4f" % (x / 1e9) for x in m["freqs"])))
        j = max(range(len(points)), key=lambda i: max(measured[i]["kvco"], search["candidates"][i][2]))
        band, vctrl = points[j]
        fitted, direct = search["candidates"][j][2], measured[j]
    code = table[band]
    with cf.ThreadPoolExecutor(max_workers=3) as ex:
        if c.seed:
            jobs["gain"] = ex.submit(local_gains, c, os.path.join(folder, "gain"), [(band, vctrl)],
                                     max(1, workers - 1))
        cap = measure.pump_cap(c, os.path.join(folder, "sweep"), code, incs)
        jobs["sweep"] = ex.submit(sweep, c, os.path.join(folder, "sweep"), code, incs, cap)
        if not c.seed and not drawn:
            sub = os.path.join(folder, "sweep_up")
            os.makedirs(sub, exist_ok=True)
            jobs["sweep_up"] = ex.submit(sweep, c, sub, code, incs, cap, up_variant(c, sub))
        base = jobs["sweep"].result()
        ripple = settled(c, os.path.join(folder, "settled"), code, base["balance"], incs)
        res = {k: f.result() for k, f in jobs.items()}
    if c.seed:
        direct = res["gain"][0]
        kvco = direct["kvco"]
    elif not drawn:
        kvco = max(direct["kvco"], fitted)
        print("# gain used: band %d at VCTRL %.2f V, the larger of fitted and measured" % (band, vctrl))
        print("# ring sweep CPU (s): %s; %d transients, %d time points"
              % (", ".join("%s %.1f" % kv for kv in search["cost"].items()), len(search["rows"]),
                 sum(search["rows"])))
    spur = spur_dbc(kvco, ripple["v1"])
    with open(os.path.join(folder, "charge.csv"), "w") as fh:
        cols = [k for k in ("sweep", "sweep_up") if k in res]
        fh.write("periods,lag_s," + ",".join("%s_c" % k for k in cols) + "\n")
        for j, n in enumerate(LAGS):
            fh.write("%d,%.6e,%s\n" % (n, base["lag"][j], ",".join("%.6e" % res[k]["charge"][j] for k in cols)))

    spice.emit("spur_dbc", spur)
    spice.emit("kvco_mhz_v", kvco / 1e6)
    spice.emit("band", band, "%d")
    spice.emit("code", code, "%d")
    if not drawn:
        spice.emit("kvco_band", band, "%d")
        spice.emit("kvco_vctrl", vctrl)
        spice.emit("kvco_direct_mhz_v", direct["kvco"] / 1e6)
        spice.emit("kvco_f_pct_v", 100 * kvco / direct["f"])
        spice.emit("ring_nominal_hbt", int(direct["nominal_hbt"]), "%d")
    if not drawn and not c.seed:
        spice.emit("kvco_fit_mhz_v", fitted / 1e6)
        spice.emit("band_kvco_mhz_v", search["kvco_cross"] / 1e6)
        spice.emit("band_vctrl", search["cross"])
        spice.emit("top_band", search["top"], "%d")
        if search["fit_err"] is not None:
            spice.emit("ring_fit_err_pct", 100 * search["fit_err"])
    spice.emit("ripple_mv", 1e3 * ripple["v1"])
    spice.emit("ripple_ptp_mv", 1e3 * ripple["ptp"])
    spice.emit("drift_mv", 1e3 * ripple["drift"])
    spice.emit("balance_ns", 1e9 * base["balance"])
    spice.emit("up_width_ns", 1e9 * base["up"])
    spice.emit("reset_ns", 1e9 * base["dn"])
    spice.emit("icp_ua", 1e6 * base["slope"])
    for k, tag in (("sweep", ""), ("sweep_up", "_up")):
        if k in res:
            for j, n in enumerate(LAGS):
                spice.emit("q%s_%s%d_fc" % (tag, "m" if n < 0 else "p", abs(n)), 1e15 * res[k]["charge"][j])
    if "sweep_up" in res:
        spice.emit("balance_up_ns", 1e9 * res["sweep_up"]["balance"])
        spice.emit("icp_up_ua", 1e6 * res["sweep_up"]["slope"])


if __name__ == "__main__":
    try:
        main(sys.argv[1:] == ["drawn"])
        spice.cost()
    except (spice.SimError, ValueError) as e:
        print("pump bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
