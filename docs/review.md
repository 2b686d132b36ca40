# Varsyn review table

One line for each finding of the plan's design review ("Design review of the plan"), with the test
or run that shows the fault absent, its figure and its status. Figures name their run; all come
from schematics (no block is drawn yet).

| # | finding | test or run | figure | status |
|---|---|---|---|---|
| DR1 | band search can't hold VCTRL at VDD/2 | `hold` bench (signoff/review.toml rows hold_vctrl, hold_pump_current), every corner | FIG-DR1 | STATUS-DR1 |
| DR2 | closed-loop bandwidth, not crossover | `model` bench (bw_min, bw_max) | — | waits for the model (next issue) |
| DR3 | phase margin at the slow passives | `model.pm_min_deg` at ss and ff | — | waits for the model (next issue) |
| DR4 | five-step search leaves a full band step | model cold start on every channel; logic bench at band-step edges | — | waits for the band search and model (next issue) |
| DR5 | divider path past the control window | `divider` bench at the ring's absolute maximum, ss and ff (row divider_counts) | FIG-DR5 | STATUS-DR5 |
| DR6 | PTAT tuning current moves the ring | `ptat` bench: zero-TC outputs at -40, 27, 125 C (row ztat_drift); ring drift sweep and model case later | FIG-DR6 | STATUS-DR6 |
| DR7 | chain length change miscounts | `divider` bench stepping 15-16-15 and 31-32-31 every cycle, every corner (row divider_counts) | FIG-DR7 | STATUS-DR7 |
| DR8 | cell 1's modulus return in CMOS | `divider` bench: return-path slack at 4.4 GHz (row divider_return_slack), ss | FIG-DR8 | STATUS-DR8 |
| DR9 | spur budgeted at the wrong band and corner | `pump` bench, every corner, ten seeds | — | waits for the pump bench (pending) |
| DR10 | loop bench too long for CI | `loop` bench log: ms per time point and minutes, each corner | FIG-DR10 | STATUS-DR10 |
| DR11 | lock criterion that can never hold | `loop` bench prints each part of the criterion beside `locked` | FIG-DR11 | STATUS-DR11 |
| DR12 | MASH clocked too fast during search | logic bench (search threshold on fractional channels); flow timing | — | waits for the logic bench and flow (next issue) |
