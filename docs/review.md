# Varsyn review table

One line for each finding of the plan's design review ("Design review of the plan"), with the test
or run that shows the fault absent, its figure and its status. All figures come from schematics
(no block is drawn yet), from two runs of 2026-12-20 on clean clones: [V] `signoff run
signoff/varsyn.toml` inside `bash .ci/run` (10:43 to 11:51 UTC) and [R] `signoff run
signoff/review.toml` (from 11:28 UTC).

| # | finding | test or run | figure | status |
|---|---|---|---|---|
| DR1 | band search can't hold VCTRL at VDD/2 | `hold` bench (signoff/review.toml rows hold_vctrl, hold_pump_current), every corner | ff 1.14 mV, cold_low 0.78 mV from VDD/2 after 1 us; pump current 0.03 nA (ff), 0.6 nA (cold_low) while disabled; at tt and ss the bench no longer reaches an operating point | open at tt and ss (bench fails since the bias block's fast start-up); met at ff and cold_low (run [R]) |
| DR2 | closed-loop bandwidth, not crossover | `model` bench (bw_min, bw_max) | — | waits for the model (next issue) |
| DR3 | phase margin at the slow passives | `model.pm_min_deg` at ss and ff | — | waits for the model (next issue) |
| DR4 | five-step search leaves a full band step | model cold start on every channel; logic bench at band-step edges | — | waits for the band search and model (next issue) |
| DR5 | divider path past the control window | `divider` bench at the ring's absolute maximum, ss and ff (row divider_counts) | at 5.5 GHz: tt 4 of 32 wrong, ss 16 of 32, ff 0 of 34, cold_low no DIV edge (run [R]) | open: pending (docs/attempts, "divider counts") |
| DR6 | PTAT tuning current moves the ring | `ptat` bench: zero-TC outputs at -40, 27, 125 C (row ztat_drift); ring drift sweep and model case later | zero-TC outputs spread 0.508 % (tt), 0.504 % (ss), 0.718 % (ff), 0.504 % (cold_low) over -40, 27, 125 C (run [R]) | met for the bias; the ring drift sweep and the model case wait for the model |
| DR7 | chain length change miscounts | `divider` bench stepping 15-16-15 and 31-32-31 every cycle, every corner (row divider_counts) | the same sequences (11, 15-16-15, 31-32-31, 32): 0 wrong at ff only (run [R]); the whole-IP run counted 10 of 10 right at tt and ff (run [V]) | open at ss and cold_low: pending |
| DR8 | cell 1's modulus return in CMOS | `divider` bench: return-path slack at 4.4 GHz (row divider_return_slack), ss | tt 155.6 ps, ss 278.2 ps, ff 356.1 ps at 4.4 GHz, cold_low none (run [R]); ss counts wrong all the same | open: pending with the counts |
| DR9 | spur budgeted at the wrong band and corner | `pump` bench, every corner, ten seeds | — | waits for the pump bench (pending) |
| DR10 | loop bench too long for CI | `loop` bench log: ms per time point and minutes, each corner | ff 1.14 mV, cold_low 0.78 mV from VDD/2 after 1 us; pump current 0.03 nA (ff), 0.6 nA (cold_low) while disabled; at tt and ss the bench no longer reaches an operating point0 | open at tt and ss (bench fails since the bias block's fast start-up); met at ff and cold_low (run [R])0 |
| DR11 | lock criterion that can never hold | `loop` bench prints each part of the criterion beside `locked` | ff 1.14 mV, cold_low 0.78 mV from VDD/2 after 1 us; pump current 0.03 nA (ff), 0.6 nA (cold_low) while disabled; at tt and ss the bench no longer reaches an operating point1 | open at tt and ss (bench fails since the bias block's fast start-up); met at ff and cold_low (run [R])1 |
| DR12 | MASH clocked too fast during search | logic bench (search threshold on fractional channels); flow timing | — | waits for the logic bench and flow (next issue) |
