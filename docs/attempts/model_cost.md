# Attempts: the model stage's cost

Budget: a corner of the `model` bench within 3 core-minutes ("Varsyn architecture", "Benches and
CI time"); the same stage opens every `loop` run. Figure: the bench's `cpu_minutes` (its ngspice
and Icarus children's CPU). All runs are `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml model
--corner C` (schematic, the model's figures from it) unless named otherwise; the CPU of one run
moves by tens of % with the machine's load (the Icarus cold starts, whose work does not change,
took 10.6 to 20.9 s of CPU at tt), so each attempt also counts time points.

1. Before (commit 578e3aa; 2026-12-21 01:36, 01:39 and 01:45 UTC): cpu_minutes 2.15 (tt), 6.51 (ss),
   4.62 (ff); ring 96, 354 and 242 s of CPU, pump 15 to 20 s, filter 3 s, cold starts 13 to 15 s.
   tt: continuation from 0 V (4 s), nineteen points from their held DC states, 9,208 time points. ss
   and ff: the continuation stopped (100 and 120 s), then the power-up guide and the corner's
   operating point, and eighteen guided points (at ss each by source stepping, about 7 s), 450 to
   590 time points each.

2. Guided points at every corner, stage 1 and the bias block held in each operating point (tt, 01:59
   UTC, the branch's working tree): every operating point at tt went into gmin stepping (3 to 10 s),
   ring 292 s of CPU. Without the stage-1 hold, from the corner's guide (02:03 UTC): 14 of 16
   operating points still took gmin stepping, ring 237 s. Holding every node of the VCTRL point's DC
   state but the band's (a chain of four Newton operating points from the corner's, 02:06 UTC): no
   stepping, ring 99 s with the guide and the corner's point (about 20 s) that the continuation does
   not need at tt.

3. Band 31 after band 24 in one transient (b0..b2 switched on) at 1.65 V, as before: at band 24's
   step (62 a period) band 31 ran 8.3e-4 (tt) and 9.1e-4 (ff) faster than in a transient of its own
   at 50 a period; bw_max moved +0.033 MHz at tt. Each point now has its own transient.

4. Fewer operating points at ss, all tried at ss and dropped: a VCTRL step inside a transient
   settles to 5e-4 only after 15 ns (band 31, 1.0 to 1.325 V: about 800 time points, more than an
   operating point); a b4 step inside a transient (band 0 to 16 at 1.0 V) still creeps 0.1 % a
   period 9 ns after the bits change; `uic` from the corner's stored state fails at the first time
   point (the devices' inner nodes start at 0 V; .ic and .nodeset cannot name them); a held DC state
   takes dynamic gmin stepping (11 s) with every node held and source stepping 10 s; plain Newton
   from the solution's own node voltages hits the HBTs' temperature limiter (NaN) at the first
   iteration; spice3 gmin or source stepping with a fixed ladder (3 to 20 steps) fails; a
   continuation with gmin and source stepping off fails at its first point and ngspice's transient
   operating point then spends 58 to 81 s.

5. Now (commit 03b207e; 03:07, 03:09 and 03:11 UTC, load average 2.7 to 4.6): continuation only at
   tt (2 s), held DC states by a Newton chain at ff, guided points by source stepping at ss; sixteen
   points (band 16 at three VCTRL points, band 0 at vdd dropped), each about 410 time points; the
   guide a 24 ns power-up (Newton from 20 and 26 ns guides reached the ff operating point of a 36 ns
   one within 0.2 mV; source stepping at ss the same from 24 ns); pump at a 1 ns largest step (23 %
   fewer points). cpu_minutes 1.79 (tt), 3.24 (ss), 2.20 (ff); ring 74, 167 and 99 s, of which the
   guide and the corner's operating point 18 s (ss) and 17 s (ff). Under heavier load (02:59 to
   03:06 UTC, load average 3.6 to 4.6, the commit before, same decks): 2.17, 5.10 and 2.23. Before
   and after (commit 02eaab3, its guide 36 ns) at once, one job each, the same load (02:40 and 02:46
   UTC): 5.92 against 3.10 (ss), 4.84 against 3.12 (ff); the 1.65 V deck at tt run alone before and
   after, one after the other (02:28 UTC): 31.3 s of CPU for 2,421 time points against 25.3 s for
   2,038. Figures against attempt 1: tt bw_min 2.3416 / 2.3341, bw_max 2.7446 / 2.7534, pm 65.36 /
   65.33 deg, fit check 0.462 / 0.473 %; ss 2.1443 / 2.1592, 2.6931 / 2.6845, 64.02 / 64.06, 0.363 /
   0.340; ff 2.5108 / 2.5130, 2.7869 / 2.8468, 66.28 / 66.14, 0.515 / 0.461. lock_us 28.588
   everywhere. Noise: every counting window one period later moved bw_min by +0.016 and bw_max by
   -0.012 MHz (tt, the model stage run by hand with RING_GROWTH 5, 02:19 UTC, against the run of
   02:22 UTC); the ff bw_max change is attempt 1's band 31 at 1.65 V (its step): attempt 1's points
   with that one taken 8.5e-4 slower give 2.785 MHz at ff and 2.697 at ss.

Not met: ss at 3.1 to 5.1 core-minutes with the machine's load (its sixteen source-stepping
operating points, 5 to 9 s each); tt and ff at 1.8 to 2.2 at moderate load.
