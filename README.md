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

Every figure below comes from the schematics (no block is drawn yet) or from the model fitted to
them at the corner, as its row says, and from the run named in its row; CI reruns the same
benches at fixed seeds on every landing and prints what is not met in `signoff/pending`. The
`varsyn` rows are the specification's; the `review` rows are the project's own, on the design
review's findings and the cold, low-supply corner (`signoff/review.toml`). Jitter and phase noise
are not estimated yet (the noise budget is not built).

Runs, 2026-12-20, on clean clones with an empty HOME:
- **[C]** `bash .ci/run` of the tree with the retimed divider, 17:12 to about 18:15 UTC: every bench but
  the loop's and the divider's ran on the circuits and benches of this tree (the divider bench of
  this run judged the retimed chain, which is not in the tree; its loop runs at ss and ff were
  stopped).
- **[L]** `signoff sim signoff/varsyn.toml loop --corner C` at tt, ss and ff, this tree,
  started 17:48 UTC (one at a time per corner, two ngspice runs each).
- **[R]** `signoff run signoff/review.toml` of the first loop's landing, 11:28 UTC: the divider
  bench and chain of this tree were the same.

The closed loop is judged in the specification's two-run form ("The check"): run A, the settling
run (PFD, offset-current pump, filter, bias and level shifters on transistors; the oscillator and
the divider as their phases on the model's table fitted at the corner; the MASH acting), is held
to the lock criterion over its last 64 reference periods; run B, the whole IP on transistors
started in lock with the MASH acting, must show every divider count right and every pump
correction of the right sign over ten reference cycles. Power comes from run B. The model's step
is compared with run A (`step_err_pct`: the per-reference-period mean of VCTRL in run A and in the
model started from the same state, the largest difference in % of the step).

| row | limit | tt | ss | ff | cold_low | source, run |
|---|---|---|---|---|---|---|
| range_low (vco.fmin_ghz) | ≤ 1.75 GHz | 1.251 | 0.973 | 1.603 | bench stopped | schematic, [C] |
| range_high (vco.fmax_ghz) | ≥ 3.5 GHz | 5.236 | 3.810 | 6.905 | bench stopped | schematic, [C] |
| band_overlap (vco.overlap_pct) | ≥ 20 % | 68.77 | 69.76 | 68.22 | bench stopped | schematic, [C] |
| bw_min (model.bw_min_mhz) | ≥ 1.8 MHz | 2.323 | 2.150 | 2.502 | | model fitted at the corner, [C] |
| bw_max (model.bw_max_mhz) | ≤ 3.5 MHz | 2.740 | 2.674 | 2.764 | | model, [C] |
| phase_margin (model.pm_min_deg) | ≥ 50 deg | 65.51 | 64.25 | 66.44 | | model, [C] |
| cold_start (model.lock_us) | ≤ 40 us | 28.59 | 28.59 | 28.59 | | model with the logic, every integer channel and a fractional one, [C] |
| lock_typical, lock_corners (loop.locked) | = 1 | **1** | no figure: a "singular matrix" warning in run A's operating point failed the bench | 1 | | schematic, two-run form, [L] |
| power (loop.power_mw) | ≤ 70 mW | 50.45 (47.45 transistors + 3.0 logic allocation) | | | | schematic, run B, [L] |
| model_agreement (loop.step_err_pct) | ≤ 20 % | 35.31 | no figure | 25.39 | | model against the settling run, [L] |
| logic_bench, logic_reset | = 0 | 0, 0 | | | | RTL around the model, Icarus, [C] |
| jitter, mismatch_noise, frac_spur (stretch) | | not built yet | | | | |
| ref_spur, ref_spur_mismatch | ≤ -35 dBc | not built yet | | | | |
| setup_slack, hold_slack, route_violations | | not built yet | | | | |
| review: hold_vctrl (DR1) | ≤ 10 mV | 0.202 | 1.674 | 1.140 | 0.784 | schematic, [C] |
| review: hold_pump_current (DR1) | ≤ 1 µA | 0.00016 | 0.0019 | 0.00003 | 0.0006 | schematic, [C] |
| review: cp_match | ≤ 2 % | 0.162 | 0.158 | 0.206 | 0.162 | schematic, [C] |
| review: cp_offset_ratio | ≤ 5 % | 0.068 | 0.086 | 0.077 | 0.074 | schematic, [C] |
| review: ztat_drift (DR6) | ≤ 2 % | 0.508 | 0.504 | 0.718 | 0.504 | schematic, [C] |
| review: bias_power | ≤ 1.5 mW | 1.239 | 1.190 | 1.361 | 0.920 | schematic, [C] |
| review: bias_start_fast | ≤ 30 ns | 17.85 | 26.85 | 23.30 | 25.15 | schematic, [C] |
| review: obuf_duty_low / high | 45 to 55 % | 49.09 / 49.21 | 48.49 / 48.75 | 49.88 / 49.89 | 48.82 / 49.13 | schematic, [C] |
| review: obuf_power | ≤ 10 mW | 8.10 | 7.94 | 8.62 | 5.75 | schematic, [C] |
| review: divider_counts (DR5, DR7) | = 0 | 4 of 32 wrong | 16 of 32 wrong | 0 of 34 | no DIV edge | schematic, first chain at 5.5 GHz, [R] |
| review: divider_return_slack (DR8) | ≥ 0 ps | 155.6 | 278.2 | 356.1 | no figure | schematic, [R] |
| review: range_*_cold, band_overlap_cold, ramp_vs_op | as the specification's; ramp ≤ 0.1 % | | | | bench stopped | schematic, [C] |

The oscillator bench also prints the ring's frequency 64 ns after a supply ramp against its
operating point (DR14): 0.042 % at tt, 0.027 % at ss, 0.012 % at ff ([C]). Loop bench details at
tt ([L]): run A locks from 0.53 ns of phase error and a +0.5 % frequency step: worst spacing 1.59
oscillator periods (limit 3), 0 of 64 counts wrong with 7 moduli, mean control-voltage difference
-0.16 mV (limit 2), settled by the control voltage at 604 ns; run B, the whole IP, is 0.083 % off
the channel when the enable rises, its phase error stays within -2.81 to +1.53 oscillator periods,
10 of 10 counts and 10 of 10 corrections right, the pump's gain 1.35 Icp. The bench costs 28.9
core-minutes at tt (run B 16,299 points at 48.6 ms).

CI's cost: [C] printed 231.1 core-minutes for 32 bench runs (63 minutes of wall time on 8 cores, with other runs on the machine), of which the retimed divider's bench took 68.6 and the loop bench at ss and ff, stopped, nothing; the tree's loop bench takes about 29 core-minutes a corner ([L], tt), so a whole run of this tree is estimated near 250 core-minutes, over the plan's 200.

Plots (schematic, or the model where named; generated by `scripts/plot_lock.py`,
`scripts/plot_tuning.py` and `scripts/plot_model_coldstart.py`):
- `docs/img/lock.png`: the loop bench at tt, run of 15:54 UTC (the same loop bench and chain as
  [L]): run A's control voltage against the model's step, and run B.
- `docs/img/tuning.png`: the oscillator bench at tt, run of 15:28 UTC (the ring of this tree), all
  32 bands across the control window.
- `docs/img/model_coldstart.png`: the model's cold start (bias, hold, search, close, lock) with the
  plan's files.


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
| `rtl/` | synthesisable SystemVerilog: `mash111`, `band_search`, `cp_table` (its reset table generated by `model/fit_cp_table.py`), `lock_detect`, `sequencer`, `regs`, `sync2`, `gray_cross`, `varsyn_ctrl` |
| `model/` | the real-number SystemVerilog model of each analog block and of the whole IP, `sim.py` (its runs), `measure.py` and `fit.py` (block measurements at a corner and the fit), `loop.py` (the linear loop) |
| `benches/` | ngspice and Icarus command benches (Python drivers), `benches/behavioural/` (the settling run's divider), `benches/lib/` |
| `signoff/` | `varsyn.toml` (the specification's rows), `review.toml` (the project's own rows), `pending`, the locked limits |
| `sweeps/` | `crossings.toml`: the corner crossings, outside CI |
| `doc/` | `design_review.rst`: the review table (DR1 to DR23 and the second review's cases) |
| `docs/` | interfaces, failures, attempts, crossings, plots |
| `tests/` | RTL and model tests, planted faults (`tests/faults/`), test cases (`tests/cases/`) |
