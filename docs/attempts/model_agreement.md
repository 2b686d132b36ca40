# Attempts: the model's agreement with the transistors on a frequency step

Row: `varsyn:spec:model_agreement` (`loop.step_err_pct` at most 20 %). Bench: `loop`
(signoff/varsyn.toml). What is compared: the mean control voltage over each reference period,
counted from the first reference edge that the PFD compares, in run A (transistor PFD, pump,
filter, bias and level shifters; the oscillator and the divider as their phases on the model's
table) and in the model started from the same state (model/sim.py, run_step), as the largest
difference over the run in % of the step (benches/lib/stepcmp.py). Each attempt names its run.

1. Step +0.5 % (VCTRL preset 1.8576 V against 1.8239 V for the channel 27 + 31/32, band 7, pump
   code 2 from the logic's reset table), tt, model files fitted by the model stage of the loop
   bench run `signoff sim signoff/varsyn.toml loop --corner tt` (15:02 UTC); run A and the model
   step run again from that folder by the bench's own functions (dev script, tt, 15:12 to
   15:18 UTC; run A locked, 13,741 points). step_err_pct 53.6: the largest difference 18.3 mV in
   reference period 9 against a 34.2 mV step. The model's per-period mean runs 7 to 9 mV above
   the transistors' in periods 0 to 3 and 10 to 18 mV below them in periods 5 to 20, within
   +-5 mV after period 30: the model settles in about 8 periods, the transistors in about 25.
   Both start with the same preset on C1, C2 and C3, the same first phase error (0.458 ns past
   t_off) and the same 10.65 ns of offset sink before the first REF edge.

2. The two MASH sequences one divider cycle apart (found from the phase errors: the model's
   k-th matched run A's (k-1)-th from period 26 on): run A's MASH had taken a DIVL edge before the
   first compared DIV edge, the model's had not. Fix in the bench: run A holds the MASH (`run`
   low, modulus N_int) until the DIVL edge after its first compared DIV edge. Run A integrated
   with gear (trap stopped at 335 ns at tt). Bench run `VARSYN_JOBS=1 signoff sim
   signoff/varsyn.toml loop --corner tt` (15:54 UTC; band 7, code 1; run A locked, 17,533
   points), the figure taken from its folder's run A and model records while its run B went on:
   step_err_pct 35.4, the largest difference 12.1 mV in period 2 against a 34.1 mV step; the model
   8 to 12 mV above the transistors in periods 0 to 8, within +-3 mV from period 14.

   The same bench code at ff (band 12, code 1, run A's bias guided by the model stage's
   operating point), run A and the model step run from the model files of `VARSYN_JOBS=1
   python3 benches/loop.py` at ff with signoff's environment (16:07 UTC), dev run 16:32 to
   16:41 UTC: run A locked (20,182 points), step_err_pct 25.4, the largest difference in period 2
   against a 30.5 mV step.

Lead after attempt 2: in run B's ten cycles at tt the transistor pump's charge balanced 0.6 ns of
lag beyond t_off (about 45 fC a period less than an ideal pump at code 1), which the model's pump
does not have.

3. The pump's charge per period against its own phase error, in run A itself (the CI run's run A
   at tt, 17:23 UTC, from the filter's node voltages: C1, C2, C3 times their moves over each
   reference period): after period 20 the slope is 54.4 uA (Icp 54.6 uA) and the charge balances
   31 ps past the model's t_off, so the pump's gain and its edge charge in lock are the model's;
   but in the first four periods after the enable the transistors delivered 12.7, 11.5, 9.6 and
   7.4 fC less than their own phase errors give, then 3 to 5 fC less, while the two runs' phase
   errors agreed within 37 ps. That deficit, on C2 and C3 (1.2 pF), is the 8 to 12 mV by which the
   model's per-period mean ran above the transistors'. Cause, in the pump (blocks/cp.sp): each
   switch's cascode node sits at the dummy's level while steered off and shares its charge with
   out when handed over; the dummy was held at VDD/2 while en was low (0.2 V below run A's
   preset) and its 40 uA buffer took eight periods to bring it to out, and in lock it stayed 33 mV
   below out (the buffer's 1/gm against the Icp/5 it sources on average). An offset that the
   pulses disturb is a defect of the pump against its own technique, so the pump was mended, not
   the model: the buffer follows out whatever en, 80 uA in a 40u/1u pair ("Design failures",
   pump). Scratch bench (pump and bias, out held at 1.854 V, the enable at 1 ns, pulses at the
   model's balance point, tt, code 1): 15.8 fC short in the first period before, 0.4 fC after;
   0.8 fC a period in lock. `signoff sim signoff/review.toml cp` and `hold` at tt still meet their
   rows (20:02 UTC). The pump table regenerated on the model bench at tt with the mended pump
   (20:05 UTC): codes unchanged.

   Run A and the model step from the model files of that model bench run (`VARSYN_JOBS=1 signoff
   sim signoff/varsyn.toml model --corner tt`, 20:05 UTC), run again from a folder by the bench's
   own functions (dev script, tt, 20:24 to 20:33 UTC; run A locked, initial phase error 0.520 ns
   past t_off): step_err_pct 12.96, the largest difference 4.41 mV in period 1 against a 34.03 mV
   step; the model 2 to 4 mV above the transistors in periods 0 to 7, within +-2.6 mV after.

   The loop bench itself with the mended pump, `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml
   loop --corner tt` (20:44 to 21:12 UTC; the model stage's own ring and pump in that run): row
   model_agreement met, step_err_pct 12.96 (4.41 mV in period 1 against 34.03 mV). Its run A
   against its own phase errors: 2.8, 2.0, 1.9 fC short in the first three periods (12.7, 11.5,
   9.6 before), then within +-2.3 fC; slope 54.2 uA against Icp 54.6 uA, balance 4 ps past t_off.

   ff, run A and the model step from the model files of `VARSYN_JOBS=1 signoff sim
   signoff/varsyn.toml model --corner ff` (20:53 UTC), dev script 21:01 to 21:10 UTC (run A
   locked, initial phase error 0.518 ns past t_off): step_err_pct 20.20, the largest difference
   6.17 mV in period 2 against a 30.54 mV step (25.4 before the mend); the model 3 to 6 mV above
   the transistors in periods 0 to 9. Left at ff: run A's pump, against its own phase errors,
   gives 56.3 uA of slope where the model's pump measures 62.0 uA (code 1), and balances 79 ps
   past the model's t_off (7.5 fC short in the first period, 4 to 5 fC in many after); at tt the
   same analysis finds neither. The pump alone at ff (scratch bench: pump and bias, drives
   through 1 kohm, out held at 1.65 V, pulses every 8 ns at the balance point, 21:20 UTC) moves
   61.5 fC for 1 ns more of up and is 1.2 fC off balance in lock, so the model's pump figures
   hold there. Not found yet: the PFD's drive at -40 C, or the pump node's own swing in the loop
   (about 0.2 V on C2 during a pulse, which the scratch bench holds).

   ss, run A and the model step from the model files of `VARSYN_JOBS=1 signoff sim
   signoff/varsyn.toml model --corner ss` (20:44 UTC; band 0, code 4), dev script 21:11 to
   21:17 UTC (run A locked, initial phase error 0.506 ns past t_off): step_err_pct 16.92, the
   largest difference 7.54 mV in period 2 against a 44.58 mV step. The loop bench itself,
   `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml loop --corner ss` (21:17 to 21:43 UTC; run A's
   operating point passed, run A locked): row model_agreement met, step_err_pct 16.92.

Best figures: 12.96 % (tt, the loop bench, met), 16.92 % (ss, the loop bench, met), 20.20 %
(ff, dev run of run A and the model step, missed by 0.2). Before the mend 35.3 % (tt), 25.4 %
(ff), ss none. The loop bench at ff with the mended pump was not run; the row stays pending at ff.

4. The pump measured as the loop uses it (DR28). The model stage drives the transistor PFD and
   pump from REF and DIV through their real paths into the filter, with the ring's tuning device
   on VCTRL, one lag a reference period at t_off + 0, +1, +2, -2 and -1 oscillator periods of the
   top channel (code 7, the filter at VDD/2 from its hold buffer). The charge of each period is
   read through a 0 V source between cp.out and lf.in, plus what the pump's own output
   capacitance (0.11 pF, AC probe) still holds at the window's edges. Its slope is the loop's
   Icp and its zero the balance; model/loop.py scales every code's DC current by the slope's
   ratio to code 7's, and the model's pump runs on that slope with its offset placed at the
   measured balance. Model bench runs (`VARSYN_JOBS=2 signoff sim signoff/varsyn.toml model
   --corner C`, commit d7769ef, 09:05 to 09:20 UTC): slope 52.55, 45.69 and 59.29 uA, 0.928,
   0.907 and 0.924 of the DC current, balance 1.612, 1.573 and 1.638 ns (tt, ss, ff).

   ff, the loop bench itself, `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml loop --corner ff`
   (09:20 to 10:01 UTC, commit d7769ef; band 12, code 7; run A locked, 18,574 points):
   step_err_pct 20.61, the largest difference 6.26 mV in period 1 against a 30.39 mV step; the
   model 4 to 6 mV above the transistors in periods 0 to 6 and within +-3 mV from period 8.
   Run A against its own lags (its charge per period from the model stage's C1, C2 and C3 times
   their moves, windows from 2 ns before each REF edge): slope 57.6 to 60.7 uA over the stretches
   of 5 to 47 periods looked at, so the measured 59.29 uA holds; but with the slope held at
   59.29 uA the balance is 1.704 ns in periods 1 to 5, 1.684 in periods 6 to 19 and 1.667 in
   periods 140 to 186, against the model stage's 1.638 ns. The 30 to 65 ps, 2 to 4 fC a period at that slope, is the model's excess charge in
   the periods where the figure is made. Not found: why the loop-conditions measurement balances
   earlier than run A with the same PFD, pump, filter and drivers. The remaining differences are
   the five periods just after the enable in the measurement, run A's looser integration
   (reltol 1e-3, chgtol 0.1 pC, 0.25 ns largest step) and its pump node near 1.69 V against
   1.73 V.

   tt and ss, the loop bench (`VARSYN_JOBS=1 signoff sim signoff/varsyn.toml loop --corner tt`,
   and at ss with `--out build/signoff/h2_loop_ss`, both from 10:02 UTC, commit d7769ef): the
   figure computed from each run's own run A and model step records with the bench's
   stepcmp.compare, because the tt run stopped in run B's start-up (see below). tt (band 7, code
   8): step_err_pct 15.56, 5.25 mV in period 0 against a 33.73 mV step, the model 1 to 5 mV above
   the transistors in periods 0 to 21. ss (band 0, code 12): step_err_pct 20.85, 9.36 mV in
   period 26 against a 44.89 mV step, the model 4 to 9 mV above in periods 0 to 31; the ss run
   then ended whole at 10:55 UTC and printed step_err_pct 20.84 itself. Run A against
   its own lags (a line fitted over each stretch of 5 to 66 periods): slope 57.2 to 59.7 uA and
   balance 1.631 to 1.648 ns at tt (code 8), slope 53.7 to 59.4 uA and balance 1.633 ns early
   to 1.714 ns late at ss (code 12), against the stage's 1.612 and 1.573 ns.

5. Why the loop-conditions measurement balances earlier than run A. The same measurement with
   the enable and REF 40 ns later (ss, code 7, dev run from the model stage's own functions,
   10:29 UTC): slope 45.69 uA and balance 1.5731 ns, as before, so nothing drifts after the
   filter's hold is released. The same measurement with run A's integration options (reltol
   1e-3, xtrtol 7, chgtol 0.1 pC, 0.25 ns largest step; ss, code 7, 10:30 UTC): slope 48.21 uA,
   balance 1.6471 ns, residual 4.4 fC against 1.0. So run A's loose charge tolerance alone moves
   the pump's balance by 74 ps at ss (about 3.4 fC a period), and the row compares the model with
   that. The model step rebuilt from the ss run's files with other pump figures (model/sim.py
   run_step, the same preset, phase and REF as that run's model step, 10:31 UTC): 20.85 as the
   bench had it with the stage's figures, 17.61 with the figures measured under run A's options,
   16.32 with the balance at 1.72 ns, 17.42 with the DC pump (ratio 1.0, balance 1.63 ns); at tt
   12.75 with the balance at 1.65 ns. The bump near period 26 at ss stays in every one of them, so
   at ss the pump's figures are not the whole gap.

Best figures with the pump of DR34 and the model of DR28 (commit d7769ef): 15.56 % (tt, met),
20.84 % (ss, missed), 20.61 % (ff, missed). The row stays pending at ss and ff. The next step is
run A's charge tolerance (its chgtol of 0.1 pC), which is the loop bench's and not the model
stage's; the model stage keeps the kit's default tolerances, because its figures must hold for
the loop and not for one bench's numerics.

## Figures of the whole CI runs since (no new attempt)

- `bash .ci/run`, 2026-12-20 from 22:07 UTC, commit 89c1214 (schematic against the model):
  step_err_pct 11.41 (tt), 12.07 (ss), 20.08 (ff).
- `bash .ci/run`, 2026-12-21 from 03:57 UTC, commit 1870ba2: 11.43 (tt), 12.10 (ss), 20.95 (ff).
  Both sides follow the model stage's fit (run A's phase-domain oscillator runs on the fitted
  table, the model on the same fit), and the model stage now measures the ring at 16 points,
  each in a transient of its own at its own step (before: 19 points, some sharing a transient at
  the finer step of another band). Why that moves step_err_pct at ff by 0.9 points was not
  looked into. Not an attempt at the row: the row stays pending at ff with its best figure,
  20.08 %.
