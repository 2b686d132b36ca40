# Attempts: the oscillator bench at the slow, fast and cold, low-supply corners

Rows: `varsyn:spec:range_low`, `range_high`, `band_overlap` at tt, ss and ff;
`review:spec:range_low_cold`, `range_high_cold`, `band_overlap_cold` at cold_low, and
`review:spec:ramp_vs_op` at every corner. Bench: `vco` (and `vco_cold`), schematic. Each attempt
names its run.

1. First ring (three-stage npn13G2 CML, replica-set loads, one transient per operating point with
   stage 1 held apart by an .ic during the operating point). `signoff sim signoff/varsyn.toml vco
   --corner tt`: fmin 1.289, fmax 5.242 GHz, overlap 74.6 % (all met); ss: killed at the bench's
   20-minute limit after 125 of 133 points (from its data files, not bench output: fmin 1.024,
   fmax 3.866 GHz, overlap 72.4 %); ff: operating points failed (the .ic hold stops Newton).
2. Cascoded ring (Vce of every npn13G2 under 1.6 V), one transient per group of eight bands
   stepped through the level shifters, a 2 fF kick instead of the hold. tt (09:37 run): fmin
   1.209, fmax 4.601 GHz, overlap 73.59 %, all met; ss and ff: no operating point (Newton stops in
   the bias block's start-up after its 09:35 change). The whole-IP run at ss found band 0 reaching
   3.334 GHz at 2.3 V (range_high unmet there).
3. Same ring; the operating point guided by the bias block's own fix attempts: not converged at ss
   and ff (see "Bias start-up" in the failure notes).
4. Bank plates pulled to 0 V (rhigh), fixed collector capacitor 35 to 20 fF, Vsw 0.60 to 0.68 V
   with the tails 13 % up; the bench trimmed to the plan's sweep, its operating point guided by a
   power-up transient (every node, inner and thermal nodes too), source stepping where the
   corner's op needs it. Runs, schematic, 2026-12-20 (UTC):
   - tt, `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml vco --corner tt` (14:39 to 14:48): fmin
     1.2515, fmax 5.234 GHz, overlap 69.62 %, largest band step 6.62 %, Kvco/f 11.96 to 16.52 %/V,
     power 19.97 mW at 3.47 GHz, fabsmax 5.660 GHz, least swing 0.326 V, ramp_vs_op 0.028 %,
     cpu_minutes 8.27.
   - ff, `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml vco --corner ff --out build/signoff/vco_ff`
     (14:49 to 15:01, period table of this attempt, growth windows before their trim): fmin 1.6025,
     fmax 6.904 GHz, overlap 69.25 %, step 6.59 %, Kvco/f 12.44 to 16.73 %/V, power 28.75 mW at
     3.50 GHz, fabsmax 7.657 GHz, least swing 0.330 V, ramp_vs_op 0.017 %, cpu_minutes 11.45.
   - ss (14:39, one job): cut at the bench's 20-minute limit after 21 of 28 decks' sweeps: every
     sweep's operating point went through gmin and source stepping, about 30 s each.
5. Attempt 4's design with the bench's longer wait where b2 switches (final bench). Runs,
   schematic, 2026-12-20 (UTC), each `VARSYN_JOBS=2`:
   - ss, `signoff sim signoff/varsyn.toml vco --corner ss --out build/signoff/vco_ss` (15:13 to
     15:20): fmin 0.9727, fmax 3.8091 GHz, overlap 69.77 %, step 6.26 %, Kvco/f 10.64 to 16.02
     %/V, power 19.92 mW at 3.47 GHz, fabsmax 3.997 GHz, least swing 0.323 V, ramp_vs_op 0.027 %,
     cpu_minutes 11.49 (28 operating points by source stepping, about 10 s each).
   - cold_low, `signoff sim signoff/review.toml vco_cold --corner cold_low --out
     build/signoff/vco_cold` (15:20 to 15:28): fmin 1.0679, fmax 4.9488 GHz, overlap 66.27 %,
     step 7.23 %, Kvco/f 12.46 to 16.97 %/V, power 16.72 mW at 3.53 GHz, fabsmax 5.295 GHz, least
     swing 0.316 V, ramp_vs_op 0.058 %, cpu_minutes 12.71.
   - tt, `signoff sim signoff/varsyn.toml vco --corner tt --out build/signoff/vco_tt` (15:28 to
     15:33): fmin 1.2514, fmax 5.2357 GHz, overlap 68.81 %, step 6.62 %, Kvco/f 11.95 to 16.51
     %/V, power 19.97 mW at 3.47 GHz, fabsmax 5.661 GHz, least swing 0.328 V, ramp_vs_op 0.040 %,
     cpu_minutes 7.12.
   - ff, `signoff sim signoff/varsyn.toml vco --corner ff --out build/signoff/vco_ff` (15:39 to
     15:47): fmin 1.6026, fmax 6.905 GHz, overlap 68.23 %, step 6.69 %, Kvco/f 12.51 to 16.72 %/V,
     power 28.74 mW at 3.50 GHz, fabsmax 7.657 GHz, least swing 0.330 V, ramp_vs_op 0.012 %,
     cpu_minutes 11.14.

Every range, overlap and ramp row is met at the corners run. Not met: the plan's 5 core-minutes a
corner (7 to 13 here: the 64 ns power-up run at 50 steps a period and, at ss, the operating points
by source stepping), and Kvco/f 12 to 15 %/V in every band (band 0 runs 11 to 13, bands 15 and 31
15 to 17: the bank-off bands keep a share of delay that does not scale with current).

6. The oscillator bench's cost and the cold corner (the ring unchanged: blocks/vco.sp as in
   attempt 5). Runs, schematic, 2026-12-20 (UTC), each `VARSYN_JOBS=2`; the machine was fully
   loaded (load average 8 to 9 on 8 cores), so CPU minutes from different hours compare loosely:
   the time points, counted from the decks' logs, compare exactly.
   - Before, tt, `signoff sim signoff/varsyn.toml vco --corner tt --out build/signoff/tt0`
     (19:53 to 19:58): fmin 1.2514, fmax 5.2360 GHz, overlap 68.77 %, ramp_vs_op 0.0424 %,
     cpu_minutes 7.545; 37,262 sweep time points and 16,566 in the power-up run.
   - Before, cold_low, `signoff sim signoff/review.toml vco_cold --corner cold_low --out
     build/signoff/cold0` (19:46 to 19:52): stopped, "timestep too small" at the first point of
     its first sweep deck (vctrl 2.3 V, bands 16 to 23), after gmin and source stepping failed,
     in the divider's latch (xdiv.xl1.xqa). The bench was at fault, not the ring: the sweeps'
     operating points started from the corner's (band 0, 1.65 V) as .nodeset with the level
     shifters flipped. Scratch run of the same sweeps, each from its vctrl's DC state held but
     for the band's nodes (19:59 to 20:04): fmin 1.0679, fmax 4.9490 GHz, overlap 66.27 %, the
     earlier form's figures to the digit.
   - Tried: every control voltage's points in one transient, vctrl stepped by a PWL (scratch, tt):
     a 0.26 V step settles with a time constant near 1.5 ns (the bias mirror and the replica
     loop), 10 ns to 1e-4, longer than a point's own run; not used. A b3 or b4 step inside a
     transient needs about 4 ns to settle to 1e-4 (tt); sweeps keep b3 and b4 fixed.
   - Tried: the power-up run's first 48 ns at twice the step, the last 16 ns at the step from
     every node's voltage (.ic): 116 s at tt against 115 s for the run in one part (the coarse
     step took more Newton iterations a point), frequency 4.83778 against 4.83674 GHz; at three
     times the step it stopped at 9.5 ns (NaN in an HBT's temperature limiter). Dropped.
   - Tried: 35 and 25 steps a period (scratch, cold_low, bands 0 to 3 at 2.3 V): against 100 steps
     a period, 50 moves the frequency by -0.013 to -0.032 %, 35 by -0.017 to -0.074 %, 25 by up
     to -0.15 %. Not used: the bench keeps 50 steps a period ("Tools as they behave on these
     machines").
   - Kept: each sweep from its vctrl's DC state (a chain of operating points, vctrl = vdd still
     nodeset-guided), stage 1 held 0.3 V apart instead of the 2 fC kick (first window after 4
     periods instead of 4 to 7 plus 0.3 ns), the power-up run's twin counted from its twelfth
     period. Hold against kick, same sweeps at cold_low (scratch, 20:04 to 20:08): every point
     within 0.064 % (rms 0.018 %); fmin 1.0680, fmax 4.9508 GHz, overlap 66.21 %. ff (scratch
     sweeps on the corner's own power-up run, 20:23 to 20:27): fmin 1.6024, fmax 6.9102 GHz,
     overlap 68.19 % against attempt 5's 1.6026, 6.905, 68.23.
   - After, tt, `signoff sim signoff/varsyn.toml vco --corner tt --out build/signoff/tt1` (20:27 to
     20:33, with the two-part power-up run): fmin 1.2516, fmax 5.2379 GHz (+0.04 % against
     before), overlap 68.75 %, ramp_vs_op 0.0284 %, cpu_minutes 8.471; 34,974 sweep time points.
   - After, ss, `signoff sim signoff/varsyn.toml vco --corner ss --out build/signoff/ss1` (20:35 to
     20:47): fmin 0.9725, fmax 3.8115 GHz, overlap 69.99 %, ramp_vs_op 0.0048 %, cpu_minutes
     16.101: the chain's operating points took 30 s each through gmin stepping (fixed afterwards:
     straight to source stepping, 10 s), and every held operating point at ss still takes 10 to
     15 s (dynamic gmin stepping: the devices' inner nodes start at 0 V, and an HBT's
     temperature limiter gets NaN), as the nodeset-guided ones did.
   - After, cold_low, `signoff sim signoff/review.toml vco_cold --corner cold_low --out
     build/signoff/cold1` (20:51 to 20:58, commit 8fd0cdc): fmin 1.0680, fmax 4.9508 GHz, overlap
     66.21 %, band step 7.23 %, Kvco/f 12.44 to 16.99 %/V, power 16.72 mW at 3.53 GHz, fabsmax
     5.295 GHz, least swing 0.317 V, ramp_vs_op 0.022 %, cpu_minutes 9.38 (the plan's cold_low
     budget is 10); 36,120 sweep time points. range_low_cold, range_high_cold, band_overlap_cold
     and ramp_vs_op met. Again on commit 075dc18, `--out build/signoff/cold2` (21:39 to 21:46):
     the same figures (ramp_vs_op 0.0221 %), cpu_minutes 9.418.
   - After, ff, `signoff sim signoff/varsyn.toml vco --corner ff --out build/signoff/ff1` (21:06 to
     21:14, commit 1000ef3): fmin 1.6024, fmax 6.9102 GHz, overlap 68.19 %, band step 6.69 %,
     Kvco/f 12.50 to 16.72 %/V, power 28.75 mW at 3.50 GHz, fabsmax 7.658 GHz, least swing 0.329 V,
     ramp_vs_op 0.0119 %, cpu_minutes 11.225 (attempt 5: 11.14); 35,133 sweep time points.
   - After, ss, `signoff sim signoff/varsyn.toml vco --corner ss --out build/signoff/ss2` (21:14 to
     21:22, commit fff85c1: nodeset-guided operating points by source stepping, as before):
     fmin 0.9727, fmax 3.8097 GHz, overlap 69.76 %, band step 6.26 %, Kvco/f 10.64 to 16.02 %/V,
     power 19.91 mW at 3.47 GHz, fabsmax 3.998 GHz, least swing 0.323 V, ramp_vs_op 0.0269 %,
     cpu_minutes 11.968 (12.2 in the last CI); 37,419 sweep time points.
   - After, tt, `signoff sim signoff/varsyn.toml vco --corner tt --out build/signoff/tt2` (21:22 to
     21:29, commit fff85c1): fmin 1.2516, fmax 5.2379 GHz, overlap 68.75 %, band step 6.58 %,
     Kvco/f 11.98 to 16.50 %/V, power 19.97 mW at 3.47 GHz, fabsmax 5.662 GHz, least swing
     0.327 V, ramp_vs_op 0.0069 %, cpu_minutes 9.926 (load average 7 to 9); 34,974 sweep time
     points and the same power-up run. Against the run before (tt0): the 65 grid points within
     0.082 % (rms 0.021 %), the 18 slope points within 0.064 % (rms 0.033 %).
   - Paired, tt, the bench before (commit 2c92866) and after (commit fff85c1) run at the same
     time on clean clones, one job each, `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml vco
     --corner tt` (21:29 to 21:38): before cpu_minutes 7.912 (power-up run 144 s, sweeps 331 s,
     37,262 sweep points), after 8.672 (power-up run 138 s, continuation 7 s, sweeps 376 s, 34,974
     sweep points). The held start itself costs no more Newton iterations a point than a balanced
     start with the kick (scratch deck at 1.26 V: 3.9 a point either way); the sweeps' CPU a point
     differed by 20 % between the two runs, so the cost did not fall beyond this machine's noise.

Met: range_low_cold, range_high_cold, band_overlap_cold and ramp_vs_op at cold_low (cold1), and
range_low, range_high, band_overlap at tt, ss and ff. Not met: the plan's 5 core-minutes a corner.
The bench needs about 35,000 sweep time points at 50 steps a period (82 points of about 8 periods
each: the level shifter's delay, 2 settling periods and a counting window of 3.2 periods, or the
ring's start and 3 to 8 counted periods) plus the 64 ns power-up run (12,000 points at ss to
21,500 at ff); at 7 to 13 ms a point (tt to ff, on this machine under load) that is 7 to 11
core-minutes, and ss adds about 10 s of source stepping for each of its 28 operating points.
Five core-minutes hold 25,000 to 40,000 points: within them only with fewer steps a period (40
instead of 50 would take a fifth off; 35 moved frequencies by up to 0.074 % against 100 steps,
50 by up to 0.032 %), a shorter power-up run than the 64 ns the row names, or a smaller sweep,
each a change of a rule or of the plan that is not this bench's to make.

Planted fault band-bits-swapped, checked on a scratch copy (tests/faults/band-bits-swapped.patch
applied with patch -p1 to a clone of commit 1000ef3), `VARSYN_JOBS=2 signoff sim
signoff/varsyn.toml vco --corner tt` (20:59 to 21:06): overlap_pct -271.24 (band_overlap missed, as
it must be), band_step_max_pct 84.32, 14 points run again alone, cpu_minutes 10.645; range_low and
range_high still met. An earlier check on the bench of attempt 5 (15:49 to 15:55) gave -271.01.

7. The oscillator bench's cost (the ring unchanged). Runs, schematic, 2026-12-21 (UTC), on this
   machine shared by four sessions (load average 4 to 6 on 8 cores): CPU minutes of runs at
   different times compare loosely; the paired runs and the time points compare exactly.
   - Profile, before (commit 578e3aa), tt, `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml vco
     --corner tt` (01:36 to 01:41): cpu_minutes 7.599, minutes 4.736. The 64 ns power-up run
     (16,587 time points) ran alone for 102 s with the second worker idle; the operating point
     and the continuation 6 s; the sweeps (34,974 points in 10 decks) 175 s on two workers. In
     the power-up run ngspice spends 91 of 116 s loading devices, 14 factoring, 6 solving, 3.76
     Newton iterations a point. Every held operating point costs about 2.2 s (55 iterations at
     40 ms: the cost of an operating-point iteration grows with the 569 .ic nodes); each of the
     28 sweeps has one.
   - Power-up runs traced period by period, 64 ns, scratch decks of the bench's circuit at each
     corner (01:43 to 01:58): against the op-started twin, tt +0.036 % at 40 ns, +0.016 % at 48
     ns; ff +0.39 % at 18 ns, +0.040 % at 38 ns, +0.005 % at 50 ns; ss -0.15 % at 38 ns, -0.018 %
     at 50 ns, -0.002 % at 54 ns (the bias current still rising past 40 ns); cold_low +0.11 % at
     42 ns, +0.051 % at 54 ns, +0.034 % at 62 ns with its bias settled from 42 ns (the off
     plates' rhigh pull-downs, slowest at -40 C). A shorter run makes ramp_vs_op larger, never
     smaller, so ending where the ring has settled keeps what DR14 asks; at cold_low 64 ns stay.
   - Tried: 40 steps a period in the grid and slope sweeps (the power-up run and its twin at 50),
     tt (01:50 to 01:55): 20 % fewer sweep points, but the 65 grid points moved -0.069 % on
     average (rms 0.075 %, largest -0.127 %) and the 18 slope points -0.089 % (largest -0.165 %)
     against the run before; fmin 1.2516 to 1.2501 GHz. Beyond the bench's noise (rms 0.021 % when
     its start changed, attempt 6). Dropped.
   - Tried: held operating points without the devices' inner nodes (182 of 569 .ic nodes): 0.76
     s an operating point instead of 2.2 s (scratch deck, tt), but in the bench (tt, 02:01 to
     02:06) the thermal nodes settled at stage 1's held-apart dissipation: ramp_vs_op 0.1739 %,
     fmax 5.2236 GHz (-0.27 %), overlap 69.09 %. With the thermal nodes held too (411 nodes) band
     0 still moved -0.020 % for 0.4 s saved an operating point. Dropped.
   - Tried: KLU (refuses .ic on a node: "KLU mode cannot create a new element"); abstol 1e-10 or
     vntol 1e-5 (4.04 Newton iterations a point became 3.97 and 3.99). Neither gains.
   - Tried at ss, where every sweep's operating point takes source stepping (28 x about 9 s): a
     held operating point (every circuit node at the corner's state) by source stepping straight
     away fails; by the default path it takes dynamic gmin stepping, 10 s; source stepping without
     the nodeset fails. The corner's own operating point with gmin and source stepping switched
     off ran ngspice's transient operating point for 70 to 90 s before failing. All dropped.
   - Kept: the power-up run shares the workers (ngspice pauses it at 30 ns and writes the Newton
     guide, the operating point and the continuation run beside it, the sweeps take every free
     worker; its stored nodes cost 3 %: 110.8 against 107.5 s CPU, paired scratch runs at tt,
     01:55 to 01:58), and it ends per corner at 48 ns (tt, ff), 54 ns (ss), 64 ns (cold_low).
   Runs after, schematic, each `signoff sim` from the branch's clone:
   - tt, paired with the bench before, both at once on clean trees, one job each, `VARSYN_JOBS=1
     signoff sim signoff/varsyn.toml vco --corner tt` (02:32 to 02:41): before (578e3aa)
     cpu_minutes 8.130, minutes 8.17; after (8f8dbb7) cpu_minutes 7.554, minutes 7.59. Every
     figure the same to the printed digit (fmin 1.2516, fmax 5.2379 GHz, overlap 68.75 %, band
     step 6.577 %, Kvco/f 11.983 to 16.498 %/V, power 19.968 mW, fabsmax 5.6617 GHz, swing 0.327
     V) but ramp_vs_op, 0.0069 % at 64 ns before, 0.0095 % at 48 ns after. Time points: the same
     34,974 in the sweeps; the power-up run 12,426 instead of 16,587.
   - tt, two jobs, `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml vco --corner tt` (02:07 to
     02:11, commit 9a078f1, the same path at tt): the same figures, cpu_minutes 6.342, minutes
     3.94 (guide at 38 s, sweeps from 45 s); the profile run before: 7.599 and 4.74.
   - ss, two jobs (02:16 to 02:22, commit 2a4682d): fmin 0.9727, fmax 3.8097 GHz, overlap
     69.76 %, band step 6.257 %, Kvco/f 10.635 to 16.02 %/V, power 19.912 mW, fabsmax 3.9976 GHz,
     swing 0.323 V, ramp_vs_op 0.0009 % (54 ns), cpu_minutes 10.798, minutes 5.97. Before (578e3aa,
     02:22 to 02:28): the same figures but ramp_vs_op 0.0269 %, cpu_minutes 9.247, minutes 5.72:
     the same 37,419 sweep points and 28 source-stepped operating points; the after run's sweeps
     took 312 s of wall against 235 s (the machine's load), so the two compare only loosely.
     Paired as at tt, one job each at once (02:59 to 03:09, after on commit 94e59ee): before
     cpu_minutes 9.267, minutes 9.33; after 9.116 and 9.18; the same figures, ramp_vs_op 0.0269
     and 0.0009 %.
   - ff, two jobs (02:41 to 02:47, commit 8f8dbb7): fmin 1.6024, fmax 6.9102 GHz, overlap
     68.19 %, band step 6.686 %, Kvco/f 12.501 to 16.721 %/V, power 28.747 mW, fabsmax 7.6578 GHz,
     swing 0.329 V, ramp_vs_op 0.0058 % (48 ns; 0.0119 % at 64 ns in attempt 6), cpu_minutes
     9.743, minutes 5.47 (the last CI: 13.16 and 10.69 under a heavier load); the power-up run
     16,134 points instead of 21,513. Paired as at tt, one job each at once (03:09 to 03:19,
     after on commit 29909a7): before cpu_minutes 8.524, minutes 8.54; after 8.060 and 8.07; the
     same figures, ramp_vs_op 0.0119 and 0.0058 %.
   - cold_low, two jobs, `VARSYN_JOBS=2 signoff sim signoff/review.toml vco_cold --corner
     cold_low` (02:47 to 02:54, commit 8f8dbb7): fmin 1.0680, fmax 4.9508 GHz, overlap 66.21 %,
     band step 7.23 %, Kvco/f 12.443 to 16.987 %/V, power 16.721 mW, fabsmax 5.2954 GHz, swing
     0.317 V, ramp_vs_op 0.0242 % (64 ns as before; 0.0221 % in attempt 6, the pause at 30 ns
     moves the run's steps), cpu_minutes 7.266, minutes 4.26 (the last CI: 7.75 and 5.06).
     range_low_cold, range_high_cold, band_overlap_cold and ramp_vs_op met.
   - Planted fault band-bits-swapped on a scratch worktree of commit 2a4682d with the patch
     applied (patch -p1), `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml vco --corner tt` (02:54
     to 02:59): overlap_pct -271.24 %, band_overlap missed as it must be; 14 points run again
     alone; cpu_minutes 8.341, minutes 4.93 (10.645 in attempt 6).

   Met: range_low, range_high, band_overlap at tt, ss and ff; the four cold_low rows; the plan's
   10 core-minutes at cold_low (7.3). Not met: the plan's 5 core-minutes a corner at tt (6.3 to
   7.6 here), ss (9.1 to 10.8) and ff (8.1 to 9.7); the paired runs took 7 % (tt), 2 % (ss) and
   5 % (ff) off the bench before. What is left is time points at 50 steps a period
   (35,000 to 37,400 in the sweeps, 10,000 to 16,000 in the power-up run) at 7 to 9 ms a point,
   and at ss 28 operating points by source stepping (about 9 s each, some 40 % of its CPU).
   Within 5 only with fewer steps a period (moves the figures, above), a smaller sweep (the
   plan's) or an operating point at ss that Newton finds without a homotopy (not found: the
   devices' internal nodes start at 0 V, .ic ignores them as "non-existent", and an HBT's
   temperature limiter then gets NaN).
