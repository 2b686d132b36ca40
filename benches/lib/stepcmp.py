"""The model's agreement with the transistors on a frequency step (`loop.step_err_pct`).

What is compared, in one sentence: the mean control voltage over each reference period, counted
from the first reference edge that the PFD compares, in the transistor settling run and in the
model started from the same state, as the largest difference over the run in % of the step (the
preset control voltage less the transistor run's settled mean over its last 32 periods).

The per-period mean averages out the pump's pulses within a period; the modulator's ripple on it
(10 to 20 mV a period) is in both runs, since both run rtl/mash111.sv from reset with the same
word, so it cancels as far as the two loops agree.

Inputs are plain arrays (times in s, volts), so the loop bench and the tests feed it alike.
"""
import numpy as np


def _mean_over(t, v, t0, t1):
    """Time average of a sampled waveform over [t0, t1] (trapezoids, ends interpolated)."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.trapezoid(vv, tt) / (t1 - t0))


def period_means(t, v, ref_edges):
    """The mean of v over each reference period [ref_k, ref_k+1]."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    r = np.asarray(ref_edges, float)
    r = r[(r >= t[0]) & (r <= t[-1])]
    return np.array([_mean_over(t, v, a, b) for a, b in zip(r[:-1], r[1:])])


def compare(tr, model, v0, n_settled=32):
    """Compare two runs of the same step.

    tr, model: dicts with t, vctrl (waveform) and ref (the REF edges from the first compared one
    on). v0: the preset control voltage. Returns dict(err_pct, worst_period, step_v, diffs_v,
    means_tr, means_model, periods, v_settled)."""
    a = period_means(tr["t"], tr["vctrl"], tr["ref"])
    b = period_means(model["t"], model["vctrl"], model["ref"])
    n = min(len(a), len(b))
    if n < n_settled + 8:
        raise ValueError("only %d whole reference periods in both runs" % n)
    a, b = a[:n], b[:n]
    v_settled = float(np.mean(a[-n_settled:]))
    step = v0 - v_settled
    if abs(step) < 1e-3:
        raise ValueError("the step is %.2f mV: nothing to compare" % (step * 1e3))
    d = b - a
    k = int(np.argmax(np.abs(d)))
    return dict(err_pct=100.0 * abs(d[k]) / abs(step), worst_period=k, step_v=step, diffs_v=d,
                means_tr=a, means_model=b, periods=n, v_settled=v_settled)
