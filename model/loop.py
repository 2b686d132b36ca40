"""The linear loop of Varsyn at one corner, over every band and every channel it serves.

    G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N e^(-s T/2)

  Icp    the pump's charge per second of lag at its balance, for the code that the pump table
         (rtl/cp_table_reset.svh) gives the band: that code's DC (up + down)/2 (cp file) times
         cp_gain_ratio, the slope over the DC current found in the loop's conditions (params)
  Z(s)   the filter's transimpedance from the pump node to VCTRL with the corner's R and C:
         Y_in = s C2 + s C1/(1 + s R1 C1) + s C3/(1 + s R3 C3),  Z = 1/(Y_in (1 + s R3 C3))
  Kvco   the ring's local gain df/dVCTRL at the band's operating point (Hz/V): the derivative of a
         monotone cubic (Fritsch-Carlson) through the band's measured or fitted points across the
         control window, so the S-shape of a current-steered tuning stage is seen, not a chord
  N      f / f_ref, the channel's division ratio
  T/2    the pump's sampling delay of half a reference period

A band serves a channel when the channel (1.75 to 3.5 GHz) lies inside the band's frequencies over
the control window (1.0 to 2.3 V) at the corner.  Each band is evaluated at VCTRL points every 10 mV
across the window whose frequency is a channel.

Bandwidth: the closed-loop -3 dB frequency of the phase transfer H = G/(1 + G) (reference to
output, over N): the highest frequency where |H| falls through 1/sqrt(2).  Phase margin: 180 deg
plus the phase of G at its unity-gain crossover.

Command line:  python3 model/loop.py PARAMS VCO CP [TABLE.svh]
"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
if HERE not in sys.path:
    sys.path.append(HERE)
from fit import read_params  # noqa: E402,F401  (the params file's one reader; callers use loop.read_params)
CP_TABLE = os.path.join(ROOT, "rtl", "cp_table_reset.svh")
F_CH = (1.75e9, 3.5e9)          # the output range: every channel lies here
V_WIN = (1.0, 2.3)
DV = 0.01                       # VCTRL step of the operating points within a band
FREQ = np.logspace(4, 8.7, 1400)  # Hz: 10 kHz to 500 MHz


def read_vco(path):
    rows = [l.split("#", 1)[0].split() for l in open(path)]
    rows = [(int(r[0]), float(r[1]), float(r[2])) for r in rows if len(r) == 3]
    bands = {}
    for b, v, f in rows:
        bands.setdefault(b, []).append((v, f))
    if sorted(bands) != list(range(32)):
        raise ValueError("vco file %s lacks bands" % path)
    return {b: (np.array([p[0] for p in sorted(x)]), np.array([p[1] for p in sorted(x)]))
            for b, x in bands.items()}


def read_cp(path):
    rows = [l.split("#", 1)[0].split() for l in open(path)]
    rows = [r for r in rows if len(r) == 4]
    cp = {int(r[0]): (float(r[1]), float(r[2]), float(r[3])) for r in rows}
    if sorted(cp) != list(range(16)):
        raise ValueError("cp file %s lacks codes" % path)
    return cp


def read_table(path=CP_TABLE):
    """The pump table's reset codes, band 0 first, from the RTL's include file."""
    text = open(path).read()
    m = re.search(r"CP_TABLE_RESET\s*=\s*(.*?);", text, re.S)
    if not m:
        raise ValueError("no CP_TABLE_RESET in %s" % path)
    body = m.group(1).strip()
    rep = re.fullmatch(r"\{\s*32\s*\{\s*4'd(\d+)\s*\}\s*\}", body)
    if rep:
        return [int(rep.group(1))] * 32
    codes = re.findall(r"4'd(\d+)|4'h([0-9a-fA-F])", body)
    vals = [int(d) if d else int(h, 16) for d, h in codes]
    if len(vals) != 32:
        raise ValueError("CP_TABLE_RESET in %s: %d codes, not 32" % (path, len(vals)))
    return vals[::-1]          # written band 31 first (the top nibble)


def pchip(x, y):
    """Derivatives at the nodes of the monotone cubic through (x, y) (Fritsch and Carlson)."""
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros_like(y)
    m[0], m[-1] = d[0], d[-1]
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] <= 0:
            m[k] = 0.0
        else:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    return m


def pchip_eval(x, y, m, xq):
    """Value and derivative of the cubic Hermite through (x, y, m) at xq."""
    k = np.clip(np.searchsorted(x, xq) - 1, 0, len(x) - 2)
    h = x[k + 1] - x[k]
    t = (xq - x[k]) / h
    h00, h10, h01, h11 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t, -2 * t**3 + 3 * t**2, t**3 - t**2
    val = h00 * y[k] + h10 * h * m[k] + h01 * y[k + 1] + h11 * h * m[k + 1]
    dh00, dh10, dh01, dh11 = 6 * t**2 - 6 * t, 3 * t**2 - 4 * t + 1, -6 * t**2 + 6 * t, 3 * t**2 - 2 * t
    der = (dh00 * y[k] + dh10 * h * m[k] + dh01 * y[k + 1] + dh11 * h * m[k + 1]) / h
    return val, der


def zfilter(s, p):
    r1, c1, c2, r3, c3 = p["r1"], p["c1"], p["c2"], p["r3"], p["c3"]
    yin = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return 1.0 / (yin * (1 + s * r3 * c3))


def bw_pm(icp, kvco, n, p, freq=FREQ):
    """Closed-loop -3 dB bandwidth (Hz) and phase margin (deg) for arrays icp, kvco, n."""
    s = 2j * np.pi * freq[None, :]
    t_ref = 1.0 / p["f_ref"]
    g = (icp[:, None] / (2 * np.pi)) * zfilter(s, p) * (2 * np.pi * kvco[:, None] / s) / n[:, None] \
        * np.exp(-s * t_ref / 2)
    mag = np.abs(g)
    h = np.abs(g / (1 + g))
    lf = np.log(freq)
    bw = np.full(len(icp), np.nan)
    pm = np.full(len(icp), np.nan)
    ph = np.unwrap(np.angle(g), axis=1)
    for i in range(len(icp)):
        above = np.where(h[i] >= 1 / np.sqrt(2))[0]
        if len(above) and above[-1] < len(freq) - 1:
            k = above[-1]
            y0, y1 = np.log(h[i, k]), np.log(h[i, k + 1])
            t = (np.log(1 / np.sqrt(2)) - y0) / (y1 - y0)
            bw[i] = np.exp(lf[k] + t * (lf[k + 1] - lf[k]))
        cross = np.where((mag[i, :-1] >= 1) & (mag[i, 1:] < 1))[0]
        if len(cross):
            k = cross[-1]
            t = (0 - np.log(mag[i, k])) / (np.log(mag[i, k + 1]) - np.log(mag[i, k]))
            phc = ph[i, k] + t * (ph[i, k + 1] - ph[i, k])
            pm[i] = 180.0 + np.degrees(phc)
    return bw, pm


def loop_icp(params, cp, code):
    """The loop's Icp (A) at a pump code: the DC current scaled by the gain found in the loop."""
    if "cp_gain_ratio" not in params:
        raise ValueError("the params file has no cp_gain_ratio (the pump's gain in the loop)")
    return params["cp_gain_ratio"] * 0.5 * (cp[code][0] + cp[code][1])


def operating_points(vco, f_ref):
    """Every (band, vctrl, f, local Kvco) with vctrl on a 10 mV grid across the window and f a
    channel frequency."""
    out = []
    vq = np.arange(V_WIN[0], V_WIN[1] + 1e-9, DV)
    for b in range(32):
        v, f = vco[b]
        m = (v >= V_WIN[0] - 1e-9) & (v <= V_WIN[1] + 1e-9)
        x, y = v[m], f[m]
        if len(x) < 4:
            raise ValueError("band %d has %d points in the control window (4 or more needed)" % (b, len(x)))
        fq, kq = pchip_eval(x, y, pchip(x, y), vq)
        for vv, ff, kk in zip(vq, fq, kq):
            if F_CH[0] <= ff <= F_CH[1]:
                out.append((b, float(vv), float(ff), float(kk)))
    return out


def analyse(params, vco, cp, table):
    """Every operating point's bandwidth and margin; returns (points, bw, pm, icp, kvco)."""
    ops = operating_points(vco, params["f_ref"])
    if not ops:
        raise ValueError("no band serves a channel")
    icp = np.array([loop_icp(params, cp, table[b]) for b, _, _, _ in ops])
    kvco = np.array([o[3] for o in ops])
    n = np.array([o[2] / params["f_ref"] for o in ops])
    bw, pm = bw_pm(icp, kvco, n, params)
    if np.isnan(bw).any() or np.isnan(pm).any():
        raise ValueError("the loop's bandwidth or crossover lies outside %.0f Hz .. %.0f MHz at %d points"
                         % (FREQ[0], FREQ[-1] / 1e6, int(np.isnan(bw).sum() + np.isnan(pm).sum())))
    return ops, bw, pm, icp, kvco


def summary(params, vco, cp, table):
    """The figures the model bench prints, with where each extreme lies."""
    ops, bw, pm, icp, kvco = analyse(params, vco, cp, table)
    i0, i1, i2, i3 = int(np.argmin(bw)), int(np.argmax(bw)), int(np.argmin(pm)), int(np.argmax(kvco))
    where = lambda i: "band %d, VCTRL %.2f V, %.4f GHz, code %d" % (ops[i][0], ops[i][1], ops[i][2] / 1e9,
                                                                  table[ops[i][0]])
    kf = kvco / np.array([o[2] for o in ops])
    return {
        "bw_min_mhz": float(bw[i0] / 1e6), "bw_max_mhz": float(bw[i1] / 1e6),
        "pm_min_deg": float(pm[i2]), "kvco_max_mhz_v": float(kvco[i3] / 1e6),
        "kvco_max_band": ops[i3][0], "kvco_max_vctrl": ops[i3][1], "kvco_max_code": table[ops[i3][0]],
        "kvco_f_min_pct_v": float(100 * kf.min()), "kvco_f_max_pct_v": float(100 * kf.max()),
        "points": len(ops), "bands": len({o[0] for o in ops}),
        "where": {"bw_min": where(i0), "bw_max": where(i1), "pm_min": where(i2), "kvco_max": where(i3)},
    }


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__)
        return 2
    p, v, c = read_params(argv[0]), read_vco(argv[1]), read_cp(argv[2])
    t = read_table(argv[3]) if len(argv) == 4 else read_table()
    s = summary(p, v, c, t)
    for k in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "kvco_max_mhz_v", "kvco_f_min_pct_v",
              "kvco_f_max_pct_v"):
        print("%s = %.4g" % (k, s[k]))
    for k, w in s["where"].items():
        print("# %s at %s" % (k, w))
    print("# %d operating points in %d bands" % (s["points"], s["bands"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
