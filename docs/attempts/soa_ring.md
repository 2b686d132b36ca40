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

8. Attempt 5's block (every cascode, the tails' too, commit de2d6b3) with the oscillator bench's
   route through the nominal supply, which since attempt 7 solves the point at 3.3 V where the
   guided Newton fails at the corner's supply. At ff it fails at 3.3 V as well, so the bench was
   given a second route: the point at 3.3 V and 27 C, carried to -40 C in steps of at most 30 C,
   then the corner's supply (commits de2d6b3 and 6ac404e). In the bench the temperature steps
   converged and the step to 3.465 V did not, while a scratch chain from an equal point (within
   0.2 mV) converged at 3.465 V: the outcome rests on Newton's first iteration (last section).
   No operating point was found at ff by the bench, so nothing past the power-up run was
   measured and the other corners were not run.

## Status

The row is missed. Attempt 7 removes the warnings of every ring HBT in the scratch runs except
the three tails (XQ1T to XQ3T). Attempt 8 keeps the tails' cascodes and shows none of the ring's
HBTs past its rating in the bench's power-up run at ff, but Newton finds no operating point of
the bench at 3.465 V and -40 C with them, from any guide or route tried. The tails still need a
cascode, or another way to hold their collectors while the bias starts, that leaves Newton a
solution at ff. The bench runs of attempts 7 and 8 are in the last two sections.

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

## Attempt 8 runs

Every figure is schematic, at ff (3.465 V, -40 C), on the bench of commit 3b44dcc with the block
of attempt 5. The bench runs are `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml vco --corner ff`.
The scratch operating points are the bench's own operating-point deck (band 0, vctrl 1.65 V), one
ngspice process each, with its nodeset taken from the run named. A failure below is always the
same one: "The temperature limiting function received NaN" on Newton's first iteration, then
dynamic and true gmin stepping and source stepping failing in turn.

| run | UTC | what was solved | result |
|---|---|---|---|
| bench 1, block as de2d6b3, bench as 3b44dcc | 15:40 to 15:51 | every try of the bench | no operating point at ff (the supply sweep timed out at 120 s) |
| scratch, guide of bench 1 | 15:47 | 3.3 V, 27 C | 27 iterations |
| scratch | 15:48 to 15:51 | 3.3 V, -40 C from 27 C | failed, also with the HBTs' inner collector nodes in the nodeset |
| scratch | 15:49 to 15:51 | 3.3 V at -10 C, then -40 C, then 3.465 V | 17, 18 and 18 iterations |
| bench 2, commit de2d6b3 | 15:52 to 16:00 | 3.3 V at 27, 4.7 and -17.7 C | 27 and 16 iterations, then failed, stopped by hand |
| scratch, points of bench 2 | 16:00 to 16:02 | 3.3 V, -17.7 C, HBTs' thermal nodes out of the nodeset | 17 iterations (failed from 27 C directly) |
| scratch | 16:01 to 16:03 | 3.3 V, -40 C from that point, thermal nodes out | 18 iterations (failed from the guide directly) |
| bench 3, commit 6ac404e | 16:02 to 16:12 | 3.3 V at 27, 4.7, -17.7 and -40 C, then 3.465 V | 27, 16, 17 and 18 iterations, then failed, stopped by hand |
| scratch, point of bench 3 | 16:13 to 16:17 | 3.465 V from the -40 C point | failed with and without the thermal nodes, at 3.3825 V, with rshunt 1 Gohm and with pivrel 0.01 (KLU refuses the nodeset) |
| scratch, point of bench 3 | 16:14 | 3.3 V, -40 C, its own point | 11 iterations |
| scratch, guide of bench 2 | 16:16 to 16:18 | 3.465 V with ngspice's whole sequence, 420 s allowed | the transient operating point failed after 155 s (timestep too small in ptat's XQB) |

The -40 C points at 3.3 V of the scratch chain and of bench 3 agree within 0.2 mV at every node,
yet the step to 3.465 V converged from the first and failed from the second. A bench that rests
on that step would pass or fail by chance, so this route was not kept.

The power-up run of the bench (its own deck, every supply ramped in 1 ns, 48 ns, band 0 at vctrl
1.65 V) is the one part that ran. It was rerun by hand with the block of 3b44dcc in place of the
ring and nothing else changed (`ngspice -b ramp.sp`, 16:16 to 16:22 UTC). Frequencies are those of
ckp minus ckn over the last 8 periods before 48 ns.

| block | run | warnings | in the ring | worst Vce in the ring | frequency |
|---|---|---|---|---|---|
| 3b44dcc | by hand, 16:16 UTC | 36456 | 31777 (22 HBTs) | 3.25 V (XQSW) | 6.3589 GHz |
| attempt 8 | bench 3, 16:02 UTC | 4573 | 0 | under 1.6 V | 6.4269 GHz |

The rest of the warnings are the output buffer's pair (XQ1 and XQ2 of obuf, up to 2.08 V), which
is not the ring's. The ring is 1.07 % faster than on 3b44dcc in this run, so it would also need
the trims of the mirrors and the replica's tail before any row could be compared.

The block and the bench are returned to their versions of 3b44dcc on this branch. Attempt 8
stays in the history as commits de2d6b3 (the block and the temperature steps) and 6ac404e (the
steps' nodesets without the thermal nodes).
