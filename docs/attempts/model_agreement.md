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

Lead: in run B's ten cycles at tt the transistor pump's charge balances 0.6 ns of lag beyond
t_off (about 45 fC a period less than an ideal pump at code 1: its switches' edges), which the
model's pump (currents from the difference of two pulses, so without the edge charge) does not
have; the transistor loop must first build that lag, which fits the model running ahead in the
first periods. Not tried yet (one more attempt is the rule before the row may stay unmet): the
edge charge measured in the model stage and put into the model's pump; a step of 1 %.

Best figures: 35.4 % (tt), 25.4 % (ff); ss not run. The row stays pending.
