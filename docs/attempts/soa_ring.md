# Attempts: the ring's HBTs inside their ratings at power-up

At power-up the supply reaches its level in 1 ns, but the bias from `ptat` takes up to 10 ns to
start. Until it does, a collector resistor over a current sink drops almost nothing, so the sinks,
tails and followers of the ring saw up to 3.25 V Vce at ff (npn13G2's `vce_max` is 1.6 V). The
attempts below were made outside the tree, whose ring is unchanged; the block of attempt 5 stands
in the patch soa_ring_cascodes.patch beside them (against commit e6b2780). The commits named
below were on a working branch that the repository does not keep. The fix tried
puts every such HBT under an sg13_hv_nmos cascode whose gate is held by a resistor divider on vdd.
The collector then sits near 1 V in steady state and under vcg minus the cascode's threshold while
the bias starts.

## How the figures were made

Every figure below is schematic. The deck is the vco bench's power-up deck (the ring in band 0 at
vctrl 1.65 V, with ptat, the first divider cell and obuf as loads, every supply ramped from 0 V in
1 ns, uic), taken from a previous bench run's folder and rebuilt with this branch's blocks and the
corner's models. It runs to 15 ns with `.option warn=1 maxwarns=100000` (`ngspice -b ramp.sp`, one
process). Warnings are the lines with "has exceeded" whose instance is in the ring (`xvco`). The
divider's and the output buffer's own warnings are counted in their blocks' work and left out
here. The frequency is that of ckp minus ckn from 10 to 15 ns, where the off plates and the
cascode gates have not fully settled, so it only compares versions of the block at one corner.
The bench's own figures are in the last section.

| run | block | corner | UTC | ring warnings | worst Vce in the ring | frequency at 10 to 15 ns |
|---|---|---|---|---|---|---|
| baseline | a7e9c9f | ff | 10:41 | 31800 | 3.25 V (XQSW) | 6.277 GHz |
| baseline | a7e9c9f | tt | 10:48 | 40615 | 3.02 V (XQSW) | 4.234 GHz |

## Attempts

1. Cascodes on the ten bias devices, the six follower sinks (each keeping 1 kohm of its 4 kohm
   collector resistor, so the cascode's drain is kept off the ring's node), the two output sinks
   and the three ring tails, every gate on vcg at half of vdd from a 60 kohm divider. The helper
   follower XQTH on the same gate. Block uncommitted (on a7e9c9f), ff, 10:41 UTC. 19 warnings
   (XQR, the replica's pair device, 1.604 V). The ring fell to 4.10 GHz: XQTH's collector came
   within 10 mV of its emitter, so vbt and every tail current dropped.
2. XQTH's cascode on a second tap, vch, and XQR as npn13G2v (`vce_max` 2.2 V). Block uncommitted,
   ff and tt, 10:43 UTC. No warnings at either corner, 6.266 GHz at ff. At tt the cascodes'
   gate-source drop was 1.0 to 1.1 V and vcg had not settled (0.41 of vdd at 15 ns against 0.5),
   so every sink's collector sat at 0.25 to 0.4 V and the tails were saturated (Vbc 0.75 V).
3. The divider moved to vcg near 0.64 vdd and vch near 0.82 vdd, 30 kohm in all, 600 fF on vcg.
   Commit efbcb07. No warnings at ff (10:45), ss (10:48), tt and cold_low (10:49 UTC). At ff
   6.359 GHz (+1.3 % on the baseline), at tt 4.183 GHz (-1.2 %). vcg took about 8 ns to settle,
   so at ss it was still 1.62 V at 15 ns, and the tails' Vbc reached 0.43 V.
4. The divider at 15 kohm in all, so vcg settles in about 4 ns. Block uncommitted, ff and ss,
   10:50 UTC. No warnings, 6.345 GHz at ff. At ss the helper follower XQTH had Vbc 0.46 V.
5. XQTH's cascode widened from 4 um to 16 um. Commit 58dd7a8, ff and ss, 10:52 UTC. No warnings at
   either corner, 6.345 GHz at ff (+1.1 % on the baseline), XQTH's Vbc 0.24 V at ss. The largest
   Vce bounds in the ring at ff are 1.63 V in XQR (npn13G2v, 2.2 V rating), 1.28 V in XQTH and
   1.19 V at the follower and output sinks' collectors.

6. The bench at commit 58dd7a8 (`VARSYN_JOBS=2 signoff sim signoff/varsyn.toml vco --corner
   ff`, 10:54 to 11:06 UTC) stopped with "no operating point at ff": Newton from the power-up
   guide, and each of the bench's fallbacks, ran into its time-out, so range_low, range_high and
   band_overlap were not measured. The operating-point deck of that run was rerun by hand with the
   guide as nodeset (11:07 UTC, 120 s limit each): it fails with the block as committed, with XQR
   back on npn13G2, and with XQTH back on its 8 kohm resistor, and it converges with the three
   ring tails' cascodes (XM1T to XM3T) removed.
7. The ring tails back on their own collectors, every other change kept. Commit 221161d. The
   tails are the baseline's, so they are expected to reach 2.2 V Vce again while the bias starts
   (about 1030 warnings each at ff in the baseline). The power-up deck was not rerun on this
   version before the deadline.

## Status

The row is missed. Attempt 7 removes the warnings of every ring HBT in the scratch runs except
the three tails (XQ1T to XQ3T), which still need a cascode that leaves Newton a solution, or
another way to hold their collectors while the bias starts. The bench run of attempt 7 is in the
last section.

## Bench run

`VARSYN_JOBS=2 signoff sim signoff/varsyn.toml vco --corner ff` at commit 221161d, started at
11:09 UTC.
The operating point converged (13 s) and the power-up run ended. Its band 0 at vctrl 1.65 V
runs at 6.1789 GHz over the last 8 periods before 48 ns (ckp minus ckn in the run's own
`ramp_ck.txt`), against 6.3578 GHz in the same deck of a bench run on the block of a7e9c9f, so
the ring is 2.8 % slower at ff. Likely causes are the Early shifts of the mirrors whose Vce
fell from 1.3 to 1.5 V to about 0.7 V (XQFX sets Ifix, XQSW sets the swing), and the replica's
quarter tail, which is now cascoded while the ring's tails are not. Neither was trimmed before
the deadline, so this version does not meet "without moving the ring's frequency".

The bench ended normally (11:22 UTC, 758 s). Against the bench run on the block of a7e9c9f at ff:

| figure | a7e9c9f | 221161d |
|---|---|---|
| fmin_ghz | 1.6026 | 1.5928 |
| fmax_ghz | 6.9095 | 6.7075 |
| overlap_pct | 68.16 | 68.79 |
| power_mw | 28.748 | 29.652 |
| swing_min_v | 0.329 | 0.333 |
| ramp_vs_op_pct | 0.0031 | 0.0062 |

The block is returned to its version of a7e9c9f on this branch, because attempt 7 leaves the
tails over `vce_max` and slows the ring. Attempts 5 and 7 stay in the history as commits 58dd7a8
and 221161d.
