"""The specification's lock criterion (`loop.locked`, "Rows and their benches"), as a function.

Over the last 64 reference periods of a run, with the modulator acting, the loop is locked when
  1. spacing: every reference-to-divider edge spacing lies within t_off +- 3 oscillator periods;
  2. counts:  the divider shows the count that the modulator asked for in every period (oscillator
              edges counted between divider edges, against the logged modulus of that cycle);
  3. vctrl:   the mean control voltage over the last 32 periods differs from the mean over the 32
              before by less than 2 mV.
It returns each part with its figure, and the settling time: the first reference edge from which
the spacing part holds to the end of the run.

Inputs are plain arrays, so any bench can feed it (edge times from `crossings` on `wrdata`
columns, the commanded moduli from benches.lib.mash.read_log).

Pairing rules:
  * each divider edge is paired with the nearest reference edge; spacing = t_div - t_ref (the
    divider lags the reference by t_off in lock);
  * oscillator edges are counted between window boundaries that sit half an oscillator period
    away from the divider's own delay phase (the circular mean of each divider edge's phase
    against the oscillator edges before it), so a fixed divider delay of any length and its
    small variations don't move an edge across a boundary;
  * the modulator's log has one entry a DIVL rising edge; the entry of divider period k is the
    one that falls between divider edges k and k+1 (from `guard` before edge k); the count
    expected in period k is the entry of period k - latency. The transistor chain
    (top/divider.sp) counts the modulus clocked at the DIVL edge after DIV edge k in the cycle
    from DIV edge k+1: latency 1. A period with no entry or two entries counts as an error.
"""
import numpy as np


def _mean_over(t, v, t0, t1):
    """Time average of a sampled waveform over [t0, t1] (trapezoids, ends interpolated)."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.trapezoid(vv, tt) / (t1 - t0)) if hasattr(np, "trapezoid") else \
        float(np.trapz(vv, tt) / (t1 - t0))


def check(ref_edges, div_edges, vco_edges, vctrl_t, vctrl_v, t_off, t_vco, cmd_t, cmd_n,
          n_periods=64, tol_periods=3.0, dv_max=2e-3, latency=1, guard=20e-12):
    """Apply the lock criterion. Times in seconds, voltages in volts.

    ref_edges, div_edges, vco_edges: rising-edge times (arrays); vctrl_t, vctrl_v: the control
    voltage's waveform; t_off: the pump's offset time; t_vco: the oscillator period (None: the
    median spacing of vco_edges in the window); cmd_t, cmd_n: the modulator's log (time of each
    DIVL edge, modulus programmed from it).

    latency: divider periods from a DIVL edge's log entry to the period that counts it (1 for
    the transistor chain and the behavioural divider); guard: how far a log entry may precede
    its divider edge (rounding of the log's times).

    Returns a dict: locked (0/1), spacing_ok, worst_spacing_err_s (largest |spacing - t_off|),
    worst_spacing_err_periods (the same in oscillator periods), missing_div_edges, count_ok,
    count_errors, counts_checked, distinct_moduli (count_ok needs at least two: the modulator
    acting), count_detail (the first mismatches: t_div, counted, asked), vctrl_ok,
    dvctrl_mean_v (last 32 periods' mean less the 32 before), settle_s (first reference edge
    from which the spacing part holds to the end), settle_vctrl_s (not in the criterion: from
    when the control voltage's 32-period running mean stays within dv_max of the last 32
    periods' mean), window_start_s, window_end_s, t_ref, t_vco; `reason` when it can't judge.
    """
    ref = np.asarray(ref_edges, float)
    div = np.asarray(div_edges, float)
    vco = np.asarray(vco_edges, float)
    vt = np.asarray(vctrl_t, float)
    vv = np.asarray(vctrl_v, float)
    ct = np.asarray(cmd_t, float)
    cn = np.asarray(cmd_n, int)
    out = {"locked": 0, "spacing_ok": 0, "count_ok": 0, "vctrl_ok": 0,
           "worst_spacing_err_s": float("nan"), "worst_spacing_err_periods": float("nan"),
           "count_errors": -1, "counts_checked": 0, "dvctrl_mean_v": float("nan"),
           "settle_s": float("nan"), "settle_vctrl_s": float("nan"),
           "window_start_s": float("nan"),
           "window_end_s": float("nan"), "t_ref": float("nan"), "t_vco": float("nan")}
    if len(ref) < n_periods + 2 or len(div) < n_periods + 2:
        out["reason"] = "fewer than %d reference or divider edges" % (n_periods + 2)
        return out

    t_ref = float(np.median(np.diff(ref)))
    # The window: the last n_periods whole reference periods that the divider also closed.
    last = len(ref) - 1
    while last > 0 and ref[last] > div[-1] + t_ref / 2:
        last -= 1
    first = last - n_periods
    if first < 0:
        out["reason"] = "run too short for the window"
        return out
    w0, w1 = ref[first], ref[last]
    out.update(window_start_s=w0, window_end_s=w1, t_ref=t_ref)

    in_w = vco[(vco >= w0 - t_ref) & (vco <= w1 + t_ref)]
    if t_vco is None:
        t_vco = float(np.median(np.diff(in_w)))
    out["t_vco"] = t_vco

    # ---- 1. spacing: every divider edge against its nearest reference edge ----
    idx = np.clip(np.searchsorted(ref, div), 1, len(ref) - 1)
    near = np.where(np.abs(div - ref[idx - 1]) <= np.abs(div - ref[idx]), idx - 1, idx)
    spacing = div - ref[near]
    err = np.abs(spacing - t_off)
    bad = err > tol_periods * t_vco
    # every reference edge in the window must have its divider edge (a swallowed edge fails)
    paired = np.zeros(len(ref), bool)
    paired[near] = True
    win_div = (div >= w0 - t_ref / 2) & (div < w1 + t_ref / 2)
    win_ref = np.arange(first, last + 1)
    missing = int(np.sum(~paired[win_ref]))
    out["worst_spacing_err_s"] = float(err[win_div].max())
    out["worst_spacing_err_periods"] = out["worst_spacing_err_s"] / t_vco
    out["spacing_ok"] = int(not bad[win_div].any() and missing == 0)
    out["missing_div_edges"] = missing

    # settling: the first reference edge after the last violation (spacing or an unpaired edge)
    viol_t = list(ref[near[bad]])
    unpaired = np.where(~paired)[0]
    unpaired = unpaired[(ref[unpaired] > div[0]) & (ref[unpaired] < div[-1])]
    viol_t += list(ref[unpaired])
    if viol_t:
        tl = max(viol_t)
        after = ref[ref > tl]
        out["settle_s"] = float(after[0]) if len(after) else float("nan")
    else:
        out["settle_s"] = float(ref[near[0]])

    # ---- 2. counts: oscillator edges between divider edges against the log ----
    k0 = int(np.searchsorted(div, w0 - t_ref / 2))
    k1 = int(np.searchsorted(div, w1 + t_ref / 2)) - 1  # last divider edge in the window
    # the log entry of each divider period: the DIVL edge between divider edges k and k+1
    entry = np.full(len(div), -1)
    lo = np.searchsorted(ct, div - guard)
    hi = np.append(lo[1:], np.searchsorted(ct, div[-1] + t_ref))
    one = (hi - lo) == 1
    entry[one] = lo[one]
    # the divider's delay phase, as the circular mean over the window
    prev = np.searchsorted(vco, div[k0:k1 + 1]) - 1
    ph = (div[k0:k1 + 1] - vco[np.clip(prev, 0, len(vco) - 1)]) / t_vco
    phase = float(np.angle(np.mean(np.exp(2j * np.pi * ph))) / (2 * np.pi)) % 1.0
    shift = (phase + 0.5) * t_vco  # window boundaries half a period from the delay phase
    errors = 0
    checked = 0
    detail = []
    for k in range(k0, k1):
        a, b = div[k] - shift, div[k + 1] - shift
        got = int(np.sum((vco > a) & (vco <= b)))
        j = entry[k - latency] if k - latency >= 0 else -1
        want = int(cn[j]) if j >= 0 else -1
        checked += 1
        if got != want:
            errors += 1
            if len(detail) < 5:
                detail.append((float(div[k]), got, want))
    # "with the modulator acting": the commanded moduli in the window are not all one value
    in_cmd = (ct >= w0 - t_ref / 2) & (ct <= w1 + t_ref / 2)
    out["distinct_moduli"] = int(len(set(cn[in_cmd].tolist())))
    out["count_errors"] = errors
    out["counts_checked"] = checked
    out["count_ok"] = int(errors == 0 and checked >= n_periods - 1
                          and out["distinct_moduli"] >= 2)
    out["count_detail"] = detail

    # ---- 3. control voltage: means of the last 32 periods and the 32 before ----
    half = n_periods // 2
    m_late = _mean_over(vt, vv, ref[last - half], ref[last])
    m_early = _mean_over(vt, vv, ref[first], ref[last - half])
    out["dvctrl_mean_v"] = m_late - m_early
    out["vctrl_ok"] = int(abs(m_late - m_early) < dv_max)

    # a second settling figure (not part of the criterion): the first reference edge from which
    # the control voltage's running mean over half the window stays within dv_max of its mean
    # over the window's last half
    run_mean = np.full(len(ref), np.nan)
    for i in range(half, last + 1):
        run_mean[i] = _mean_over(vt, vv, ref[i - half], ref[i])
    off = np.abs(run_mean[half:last + 1] - m_late) >= dv_max
    if off.any():
        i_last = half + int(np.where(off)[0][-1])
        out["settle_vctrl_s"] = float(ref[i_last + 1])
    else:
        out["settle_vctrl_s"] = float(ref[half])

    out["locked"] = int(out["spacing_ok"] and out["count_ok"] and out["vctrl_ok"])
    return out
