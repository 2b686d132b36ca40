# Attempts: lock at every corner (`lock_corners`, run B's corrections at ff)

Row (signoff/varsyn.toml, bench `loop`, schematic): `lock_corners`, `loop.locked` = 1 at tt, ss
and ff: run A meets the specification's lock criterion and run B (the whole IP on transistors,
ten reference cycles from a start in lock) gives right counts, phase errors within t_off +- 3
oscillator periods, the ring within 0.3 % of the channel at the enable and every pump
correction of the right sign. Each attempt names its run.

1. Run B as the plan states it: the PFD compares from the first REF edge (a REF falling edge
   half a period before it), the first compared DIV edge lagging by t_off + 0.25 ns at the
   PFD's inputs (REF's delay to the PFD read in the measuring run), the bias settled by a
   100 ns start-up. `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml loop --corner ff --out
   build/signoff/loop_ff`, from 21:00 UTC (commit 986bba4's bench): run A locked; run B right
   counts (10 of 10), phase errors -1.785 to +0.944 periods, ring +0.071 % at the enable, pump
   gain 54.6 uA (0.99 Icp), balance lag 371 ps, but 9 of 10 corrections on the side of the
   balance point: the period of +270 ps (101 ps short of the balance) took +10.1 fC where the
   regression gives -5.5 fC. Each period's charge scatters by about 15 to 20 fC about the
   regression (ff: the first period, +253 ps, took -25.7 fC against -6.4), which at 55 uA is
   about 300 ps of phase error, so a period within that of the balance point can fall on
   either side. The same run met at tt (20:42 UTC: 10 of 10, -1.527 to +1.769 periods) and ss
   (20:52 UTC: 10 of 10, -1.838 to +0.928 periods). The bench's earlier form met at ff
   (17:48 UTC, 10 of 10) with the first period uncompared and the start 0.22 ns early at the
   PFD, which put every error 0.3 to 1 ns below the balance point.

Not tried yet: the cause of the charge's scatter about the regression (the filter's charge is
read as the plan's capacitor totals at three nodes; the MIM's corner value and the pump's
output capacitance are not in it).

2. The pump's dummy mended ("Design failures", the pump's dummy waited at VDD/2). The scatter of
   attempt 1 was not noise: the residuals of its ten periods' charge about the regression rise
   steadily from -19.2 to +15.6 fC over the run (read from that run's waveforms: the same with the
   charge averaged over one or two oscillator periods before each sample), the first periods
   after the enable short of charge, as the old dummy's slow catch-up gives. `bash .ci/run` on a
   clean clone (2026-12-20 from 22:07 UTC, schematic), loop bench at ff: run B 10 of 10 counts and
   10 of 10 corrections right, phase errors -2.01 to +0.88 periods, the ring +0.075 % off the
   channel at the enable, pump gain 1.13 Icp, balance lag 65 ps; locked 1. At tt and ss in the
   same run: locked 1 (10 of 10 corrections each). `lock_corners` met at tt, ss and ff.

Run B's pre-roll shortened for the bench's cost (the row stays met; "Design failures", "The loop
bench's cost"): a 40 ns start-up instead of 100 ns, the pump and its bias line at their operating
point at each restart's filter voltage, the filter at the channel's voltage in the first measuring
run. `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml loop --corner C`, schematic: tt from 02:32 UTC
(run A there on 0.5 ns steps, since put back to 0.25 ns): locked 1, counts 10 of 10, corrections 9
of 9 (one period 6 ps from the balance point, not judged), phase errors -1.651 to +1.153 periods,
the ring -0.215 % at the enable, pump gain 0.907 Icp; ss from 03:35 UTC (the bench as committed):
locked 1, 10 of 10, 10 of 10, -2.143 to +0.876 periods, -0.096 %, 0.747 Icp; ff from 03:10 UTC (the
bench as committed): locked 1, 10 of 10, 10 of 10, -2.040 to +0.864 periods, +0.035 %, 1.134 Icp.
Against the 100 ns form (22:47 and 23:22 UTC runs): tt -1.803 to +0.901 periods, -0.187 %, 10 of 10
judged; ss -2.042 to +0.867, -0.013 %; ff -2.105 to +0.848, +0.077 %.
