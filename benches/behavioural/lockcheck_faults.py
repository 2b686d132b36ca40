#!/usr/bin/env python3
"""Self-check of the lock criterion (benches/lib/lockcheck.py) on a behavioural loop run.

Bench-only. Reads the waveforms and the MASH log that run_loop.py left in its folder, judges the
run as it is (it must pass), then plants one fault at a time in the data and judges again (each
must fail the part it breaks):
  latency 0 and 2     the commanded moduli one cycle off          -> counts
  a swallowed edge    one oscillator edge removed in the window   -> counts
  a missing DIV edge  one divider edge removed in the window      -> spacing and counts
  a missing log line  one MASH log entry removed in the window    -> counts
  one modulus         every commanded modulus the same            -> counts (modulator not acting)
  t_off 1 ns short    the pump's offset time misread              -> spacing
  vctrl drift         +20 mV/us added over the window (5 mV)      -> vctrl
  late divider        all divider edges and the log 0.9 ns later,
                      t_off 0.9 ns longer                         -> must still pass
Prints "N passed, N failed"; exits non-zero on a failure.

    python3 benches/behavioural/lockcheck_faults.py [--dir build/behavioural/loop]
"""
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
from benches.lib import spice, mash, lockcheck  # noqa: E402
import run_loop  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "behavioural", "loop"))
    ap.add_argument("--nint", type=int, default=run_loop.N_INT)
    ap.add_argument("--frac", type=int, default=run_loop.FRAC)
    a = ap.parse_args()
    run_loop.set_channel(a.nint, a.frac)
    t, y = spice.load_wrdata(os.path.join(a.dir, "loop.dat"))
    ref = spice.crossings(t, y[:, 0], run_loop.VDDL / 2)
    div = spice.crossings(t, y[:, 1], run_loop.VDDL / 2)
    vco = spice.crossings(t, y[:, 2], 0.5)
    vc = y[:, 3]
    ct, cn, _, _ = mash.read_log(os.path.join(a.dir, "mash_modulus.log"))
    t_off, t_vco = run_loop.T_OFF, 1 / run_loop.f_channel()

    def judge(**kw):
        args = dict(ref_edges=ref, div_edges=div, vco_edges=vco, vctrl_t=t, vctrl_v=vc,
                    t_off=t_off, t_vco=t_vco, cmd_t=ct, cmd_n=cn, latency=run_loop.DIV_LATENCY)
        args.update(kw)
        return lockcheck.check(**args)

    base = judge()
    w0, w1 = base["window_start_s"], base["window_end_s"]
    mid = 0.5 * (w0 + w1)
    cases = [
        ("as run", base, {"locked": 1}),
        ("latency 0", judge(latency=0), {"locked": 0, "count_ok": 0}),
        ("latency 2", judge(latency=2), {"locked": 0, "count_ok": 0}),
        ("swallowed oscillator edge",
         judge(vco_edges=np.delete(vco, np.searchsorted(vco, mid))),
         {"locked": 0, "count_ok": 0, "spacing_ok": 1}),
        ("missing divider edge",
         judge(div_edges=np.delete(div, np.searchsorted(div, mid))),
         {"locked": 0, "spacing_ok": 0, "count_ok": 0}),
        ("missing log entry",
         judge(cmd_t=np.delete(ct, np.searchsorted(ct, mid)),
               cmd_n=np.delete(cn, np.searchsorted(ct, mid))),
         {"locked": 0, "count_ok": 0}),
        ("one modulus", judge(cmd_n=np.full_like(cn, a.nint)), {"locked": 0, "count_ok": 0}),
        ("t_off 1 ns short", judge(t_off=t_off - 1e-9), {"locked": 0, "spacing_ok": 0}),
        ("vctrl drift", judge(vctrl_v=vc + np.clip(t - w0, 0, None) * 2e4),
         {"locked": 0, "vctrl_ok": 0}),
        ("late divider", judge(div_edges=div + 0.9e-9, cmd_t=ct + 0.9e-9, t_off=t_off + 0.9e-9),
         {"locked": 1}),
    ]
    passed = failed = 0
    for name, r, want in cases:
        bad = {k: r[k] for k, v in want.items() if r[k] != v}
        if bad:
            failed += 1
            print("FAIL: %s: %s (want %s)" % (name, bad, want))
        else:
            passed += 1
    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
