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
import vco  # noqa: E402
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

# The largest serving gain sits near the top channel: Kvco/f moves by 15 % across the control
# window while f spans two to one over the channels (model stage, 2026-12-21 20:42 UTC, tt). So the
# band that serves 3.5 GHz mid-window is measured across the window, and its steepest Kvco/f,
# taken at 3.5 GHz, stands for the largest gain. It lies above the model's largest serving gain at
# tt and ff, but 5 % under it at ss, where the slower bands tune steeper (whole CI run of 23:21 UTC).

# Drawn block alone (signoff/pfdcp.toml, no ring there): the band and the gain that the pump bench
# found at each corner (`signoff sim signoff/varsyn.toml pump`, 2026-12-21 21:14 to 21:21 UTC,
# commit 716b985's tree); the table gives the band its code.
DRAWN = {"tt": (7, 566.39e6), "ss": (0, 406.97e6), "ff": (12, 582.46e6)}


def top_band(c):
    return min(range(32), key=lambda b: abs(1e9 / vco.period_ns(b, c.name, measure.V_MID) - F_TOP))


def ring_gain(c, folder):
    band = top_band(c)
    sweeps = tuple((v, (band,)) for v in measure.RING_V)
    # with mismatch the continuation from 0 V stopped after 3 to 4 minutes of CPU (tt samples,
    # 21:25 UTC), where the guided operating points take half a minute
    try:
        r = measure.ring(c, folder, sweeps=sweeps, continuation=not c.seed, first_try_only=bool(c.seed))
        nominal_hbt = False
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
        r = measure.ring(c, folder + "_nominal_hbt", sweeps=sweeps, continuation=False)
        nominal_hbt = True
    v = np.array(measure.RING_V)
    f = np.array([r["f"][(band, round(x, 4))] for x in v])
    if not f[0] < F_TOP < f[-1]:
        raise spice.SimError("ring: band %d spans %.4f to %.4f GHz, not the top channel"
                             % (band, f[0] / 1e9, f[-1] / 1e9))
    grid = np.arange(v[0], v[-1] + GRID / 2, GRID)
    fq, kq = linear.pchip_eval(v, f, linear.pchip(v, f), grid)
    share = kq / fq
    i = int(np.argmax(share))
    cross = float(np.interp(F_TOP, fq, grid))
    with open(os.path.join(folder, "ring_gain.csv"), "w") as fh:
        fh.write("vctrl_v,f_hz,kvco_hz_v\n")
        for row in zip(grid, fq, kq):
            fh.write("%.3f,%.6e,%.6e\n" % row)
    return {"band": band, "vctrl": float(grid[i]), "share": float(share[i]), "kvco": F_TOP * float(share[i]),
            "cross": cross, "kvco_cross": float(np.interp(cross, grid, kq)), "f": f, "nominal_hbt": nominal_hbt}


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
    jobs = {}
    # the drawn block's configuration lists only pfd and cp: the blocks around them from their schematics
    incs = [os.path.join(ROOT, "blocks", b + ".sp") for b in ("ptat", "ls", "lf")] if drawn else []
    with cf.ThreadPoolExecutor(max_workers=3) as ex:
        if drawn:
            if c.name not in DRAWN:
                raise spice.SimError("no stated gain for corner %s" % c.name)
            band, kvco = DRAWN[c.name]
            gain = {"band": band, "kvco": kvco}
        else:
            band = top_band(c)
            jobs["ring"] = ex.submit(ring_gain, c, os.path.join(folder, "ring"))
        code = table[band]
        cap = measure.pump_cap(c, os.path.join(folder, "sweep"), code, incs)
        jobs["sweep"] = ex.submit(sweep, c, os.path.join(folder, "sweep"), code, incs, cap)
        if not c.seed and not drawn:
            sub = os.path.join(folder, "sweep_up")
            os.makedirs(sub, exist_ok=True)
            jobs["sweep_up"] = ex.submit(sweep, c, sub, code, incs, cap, up_variant(c, sub))
        base = jobs["sweep"].result()
        ripple = settled(c, os.path.join(folder, "settled"), code, base["balance"], incs)
        res = {k: f.result() for k, f in jobs.items()}
    if not drawn:
        gain = res["ring"]
    spur = spur_dbc(gain["kvco"], ripple["v1"])
    with open(os.path.join(folder, "charge.csv"), "w") as fh:
        cols = [k for k in ("sweep", "sweep_up") if k in res]
        fh.write("periods,lag_s," + ",".join("%s_c" % k for k in cols) + "\n")
        for j, n in enumerate(LAGS):
            fh.write("%d,%.6e,%s\n" % (n, base["lag"][j], ",".join("%.6e" % res[k]["charge"][j] for k in cols)))

    spice.emit("spur_dbc", spur)
    spice.emit("kvco_mhz_v", gain["kvco"] / 1e6)
    spice.emit("band", band, "%d")
    spice.emit("code", code, "%d")
    if not drawn:
        spice.emit("kvco_f_pct_v", 100 * gain["share"])
        spice.emit("kvco_vctrl", gain["vctrl"])
        spice.emit("band_kvco_mhz_v", gain["kvco_cross"] / 1e6)
        spice.emit("band_vctrl", gain["cross"])
        spice.emit("ring_nominal_hbt", int(gain["nominal_hbt"]), "%d")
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
