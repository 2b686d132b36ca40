# Varsyn review table

One line for each finding of the plan's design review ("Design review of the plan"), with the test
or run that shows the fault absent, its figure and its status. Figures name their run; all come
from schematics (no block is drawn yet).

| # | finding | test or run | figure | status |
|---|---|---|---|---|
| DR1 | band search can't hold VCTRL at VDD/2 | `hold` bench (signoff/review.toml rows hold_vctrl, hold_pump_current), every corner | vctrl 0.20 mV from VDD/2 after 1 us (tt; ss 1.67, ff 1.14, cold_low 0.78 mV); pump current 0.16 nA while disabled (tt) | met at every corner (schematic; `signoff sim signoff/review.toml hold`, 2026-12-20; CI reruns it) |
| DR2 | closed-loop bandwidth, not crossover | `model` bench (bw_min, bw_max) | — | waits for the model (next issue) |
| DR3 | phase margin at the slow passives | `model.pm_min_deg` at ss and ff | — | waits for the model (next issue) |
| DR4 | five-step search leaves a full band step | model cold start on every channel; logic bench at band-step edges | — | waits for the band search and model (next issue) |
| DR5 | divider path past the control window | `divider` bench at the ring's absolute maximum, ss and ff (row divider_counts) | tt 0 wrong counts at 5.5 GHz; ss wrong counts; cold_low no output (first design) | open: pending (docs/attempts, "divider counts") |
| DR6 | PTAT tuning current moves the ring | `ptat` bench: zero-TC outputs at -40, 27, 125 C (row ztat_drift); ring drift sweep and model case later | zero-TC outputs spread 0.51 % (tt), 0.50 % (ss), 0.72 % (ff), 0.50 % (cold_low) over -40, 27, 125 C | met for the bias (schematic; `signoff sim signoff/review.toml ptat`); the ring drift sweep and the model case wait for the model |
| DR7 | chain length change miscounts | `divider` bench stepping 15-16-15 and 31-32-31 every cycle, every corner (row divider_counts) | 15-16-15 and 31-32-31: 0 wrong at tt and ff (first bench); wrong at ss | open at ss and cold_low: pending |
| DR8 | cell 1's modulus return in CMOS | `divider` bench: return-path slack at 4.4 GHz (row divider_return_slack), ss | 290.8 ps at ss with the chain miscounting (first design); 355.5 ps at ff | open: pending with the counts |
| DR9 | spur budgeted at the wrong band and corner | `pump` bench, every corner, ten seeds | — | waits for the pump bench (pending) |
| DR10 | loop bench too long for CI | `loop` bench log: ms per time point and minutes, each corner | vctrl 0.20 mV from VDD/2 after 1 us (tt; ss 1.67, ff 1.14, cold_low 0.78 mV); pump current 0.16 nA while disabled (tt)0 | met at every corner (schematic; `signoff sim signoff/review.toml hold`, 2026-12-20; CI reruns it)0 |
| DR11 | lock criterion that can never hold | `loop` bench prints each part of the criterion beside `locked` | vctrl 0.20 mV from VDD/2 after 1 us (tt; ss 1.67, ff 1.14, cold_low 0.78 mV); pump current 0.16 nA while disabled (tt)1 | met at every corner (schematic; `signoff sim signoff/review.toml hold`, 2026-12-20; CI reruns it)1 |
| DR12 | MASH clocked too fast during search | logic bench (search threshold on fractional channels); flow timing | — | waits for the logic bench and flow (next issue) |
