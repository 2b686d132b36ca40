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

Not tried yet (two more attempts are the rule before the row may stay unmet): the transistor
PFD's and pump's pulse response against the model's (the both-high time is the plan's 0.95 ns,
not measured in the model stage; the pump's edge charge is not in the model), and a step of
1 % to see whether the difference scales with the step.

Best figure: 53.6 % (tt). The row stays pending.
