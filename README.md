# Varsyn

Varsyn is a fractional-N clock synthesizer IP on IHP SG13G2 for the core clock of a many-core
accelerator: 1.75 to 3.5 GHz from a 125 MHz reference, so that one block serves every voltage and
frequency point of the die. Its loop is driven by a third-order 3-bit MASH 1-1-1 and closed through
a charge pump with a constant offset current: the offset sink holds the pump in one polarity, so
up/down mismatch can't fold the modulator's quantization noise into the 2.5 MHz loop band. The
oscillator is a differential npn13G2 ring with a 5-bit switched MIM bank of 32 bands; the divider is
a chain of five extended divide-by-2/3 cells whose first two stages are CML. The analog blocks run
from 3.3 V, the logic from 1.2 V, over -40 to 125 C.

## Block diagram

```
 REF 125 MHz ─►[ls]─►[pfd]─UP/DN─►[cp + offset sink]─►[lf: R1 C1 | C2 | R3 C3, hold to VDD/2]─VCTRL─┐
                        ▲ DIV (3.3 V, widened)                                                        ▼
                        │                                          band b[4:0] ──►[vco: npn13G2 ring, 32 MIM bands]
   ┌─ logic 1.2 V ─────────────────────┐                                                 │ CKP/CKN (CML)
   │ MASH 1-1-1 (DIVL) → P[4:0], E[1:0] │                                                 ├─►[obuf]─► CLKOUT
   └──▲─────────────────────────────────┘                                                 ▼
      └── DIVL ◄──[div23]×3 (1.2 V) ◄──[div23cml]×2 (CML) ◄────────────────────────────────┘
  [ptat]: zero-TC currents to the ring's tuning and the pump, PTAT currents to the CML stages
```

## Results

Every figure below comes from the schematics (no block is drawn yet) and from the run named in
its row; CI reruns the same benches at fixed seeds on every landing and prints what is not met in
`signoff/pending`. The `varsyn` rows are the specification's; the `review` rows are the project's
own, on the design-review findings and the cold, low-supply corner (`signoff/review.toml`).

The closed loop is judged in the specification's two-run form ("The check"): the whole IP on
transistors costs about 45 ms a time point in ngspice, so 1.5 us of lock would take hours a
corner. `loop.locked` is 1 when both runs pass: run A, the settling run (PFD, offset-current pump,
filter, bias and level shifters on transistors, a behavioural ring and divider fitted to the
oscillator bench at the corner, the MASH acting), meets the lock criterion over its last 64
reference periods; run B, the whole IP on transistors started in lock with the MASH acting, shows
every divider count right and every pump correction of the right sign over ten reference cycles.
Power comes from run B. Jitter and phase noise are not estimated yet (the model comes next).

Runs: **[V]** `signoff run -j 4 signoff/varsyn.toml` inside `bash .ci/run` on a clean clone,
2026-12-20, 10:43 to 11:51 UTC; **[R]** `signoff run -j 4 signoff/review.toml` on a clean clone of
the same tree, 2026-12-20 from 11:28 UTC. Both on the schematics; the figures are deterministic
(fixed seeds) and CI reruns them.

| row | limit | tt | ss | ff | cold_low | margin (worst measured) | source, run |
|---|---|---|---|---|---|---|---|
| range_low (vco.fmin_ghz) | ≤ 1.75 GHz | 1.209 | no figure: bench past its 20-min limit | 1.552 | | +0.198 GHz | schematic, [V] |
| range_high (vco.fmax_ghz) | ≥ 3.5 GHz | 4.601 | no figure (the loop's presets saw 3.334 in band 0: unmet) | 6.076 | | +1.101 GHz | schematic, [V] |
| band_overlap (vco.overlap_pct) | ≥ 20 % | 73.42 | no figure | 72.72 | | +52.7 % | schematic, [V] |
| lock_typical (loop.locked) | = 1 | **1** | | | | met | schematic, two-run form, [V] |
| lock_corners (loop.locked) | = 1 | 1 | no figure: no band holds the channel | 1 | | unmet at ss | schematic, two-run form, [V] |
| power (loop.power_mw) | ≤ 70 mW | 49.28 (46.28 transistors + 3.0 logic allocation) | | | | +20.7 mW | schematic, run B, [V] |
| model_agreement, bw_min, bw_max, phase_margin, cold_start, jitter, mismatch_noise, frac_spur (stretch) | | no figure: the model comes next | | | | | |
| ref_spur, ref_spur_mismatch | ≤ -35 dBc | no figure: the pump bench comes next | | | | | |
| logic_bench, logic_reset, setup_slack, hold_slack, route_violations | | no figure: the logic and its flow come next | | | | | |
| review: cp_match (cp.mismatch_pct) | ≤ 2 % | 0.162 | 0.158 | 0.206 | 0.162 | +1.79 % | schematic, [R] |
| review: cp_offset_ratio | ≤ 5 % | 0.068 | 0.086 | 0.077 | 0.074 | +4.91 % | schematic, [R] |
| review: hold_vctrl (DR1) | ≤ 10 mV | bench fails (operating point) | bench fails | 1.14 | 0.78 | unmet at tt, ss | schematic, [R] |
| review: hold_pump_current (DR1) | ≤ 1 µA | bench fails | bench fails | 0.00003 | 0.0006 | unmet at tt, ss | schematic, [R] |
| review: ztat_drift (DR6) | ≤ 2 % | 0.508 | 0.504 | 0.718 | 0.504 | +1.28 % | schematic, [R] |
| review: bias_power | ≤ 1.5 mW | 1.239 | 1.190 | 1.361 | 0.920 | +0.14 mW | schematic, [R] |
| review: bias_start_fast | ≤ 30 ns | 17.85 | 26.85 | 23.30 | 25.15 | +3.15 ns | schematic, [R] |
| review: obuf_duty_low / high | 45 to 55 % | 49.12 / 49.22 | 48.51 / 48.76 | 49.88 / 49.91 | 48.83 / 49.11 | +3.51 % | schematic, [R] |
| review: obuf_power | ≤ 10 mW | 8.44 | 8.29 | 8.97 | 6.00 | +1.03 mW | schematic, [R] |
| review: divider_counts (DR5, DR7) | = 0 | 4 of 32 wrong | 16 of 32 wrong | 0 of 34 | no DIV edge | unmet | schematic, [R] |
| review: divider_return_slack (DR8) | ≥ 0 ps | 155.6 | 278.2 | 356.1 | no figure | +155.6 ps | schematic, [R] |
| review: range_*_cold (vco_cold) | as the specification's | | | | no figure: no period counted at 14 points (swing 0.29-0.30 V) | unmet | schematic, [R] |

Loop bench details ([V]): run A at tt locks from 0.77 ns of initial phase error: worst spacing
1.80 oscillator periods (limit 3), 0 of 64 counts wrong with 7 moduli (25 to 31) commanded, mean
control voltage difference -0.20 mV (limit 2), settled 13.6 ns after the first comparison by the
spacing part and 414 ns by the control voltage; 15.6 minutes, 33.5 ms a point. Run B at tt: 10
of 10 counts right (moduli 26 to 30), 10 of 10 corrections of the right sign, the ring at 3.577
GHz (2.3 % above the oscillator bench's preset; see "Design failures"), 85.8 ms a point, 32.9
minutes; the bench 35.2 minutes in all. At ff both runs pass (52.9 minutes). At ss no band
reaches the channel inside the control window.


Plots (schematic; generated from the same CI run by `scripts/plot_lock.py` and
`scripts/plot_tuning.py`):
- `docs/img/lock.png`: the loop bench at tt, run A's control voltage and divider lag, and run B's
  control voltage and C1.
- `docs/img/tuning.png`: the oscillator bench at tt, all 32 bands across the control window.

## Commands

- `make` runs the main job: the loop bench at the typical corner on the default channel
  (27 + 31/32, 3.496 GHz): the model stage, the settling run, the model's step and the whole-IP
  transistor run, and the lock-transient plot `docs/img/lock.png`.
- `make test` runs CI's check (what `.ci/run` calls): the MASH and logic tests in Icarus, the
  model's self-check and the step-comparison test, then `signoff run` on both configurations in
  `signoff/` at once, then prints `signoff/pending`, the verdicts and CI's cost in core-minutes.
- `make vco` runs the oscillator bench at typical and draws `docs/img/tuning.png`.
- `make crossings` runs each block's shortest bench at the corner crossings that the
  specification's corners never pair (`sweeps/crossings.toml`), outside CI, and writes
  `docs/crossings.md`.

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, the list of what is not met yet.

It also needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Verilator 5 (the settling run's
divider through `ngspice vlnggen`), Python 3 with NumPy, and the IHP SG13G2 kit under `$PDK_ROOT`;
the plot scripts need matplotlib.

## Layout of the repository

| path | what |
|---|---|
| `blocks/` | one analog block a file, hand-written SPICE subcircuits of kit devices |
| `top/` | `divider.sp` (the five-cell chain, its converters and DIV's retiming) and `varsyn.sp` (the IP's analog top level) |
| `rtl/` | synthesisable SystemVerilog: `mash111`, `band_search`, `cp_table` (its reset table generated by `model/fit_cp_table.py`), `lock_detect`, `sequencer`, `regs`, `sync2`, `varsyn_ctrl` |
| `model/` | the real-number SystemVerilog model of each analog block and of the whole IP, `sim.py` (its runs), `measure.py` and `fit.py` (block measurements at a corner and the fit), `loop.py` (the linear loop) |
| `benches/` | ngspice and Icarus command benches (Python drivers), `benches/behavioural/` (the settling run's divider), `benches/lib/` |
| `signoff/` | `varsyn.toml` (the specification's rows), `review.toml` (the project's own rows), `pending`, the locked limits |
| `sweeps/` | `crossings.toml`: the corner crossings, outside CI |
| `doc/` | `design_review.rst`: the review table (DR1 to DR23 and the second review's cases) |
| `docs/` | interfaces, failures, attempts, crossings, plots |
| `tests/` | RTL and model tests, planted faults (`tests/faults/`), test cases (`tests/cases/`) |
