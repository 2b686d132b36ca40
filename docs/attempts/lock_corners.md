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
