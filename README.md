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

Run: **[E]** `bash .ci/run` on a clean clone with an empty HOME, 2026-12-21 from 03:57 UTC, commit
1870ba2 (39.5 minutes of wall time on 8 cores, 193.2 core-minutes): every figure below comes from
that run, on this tree's circuits and benches, unless its row names another. Later commits change
documents and one helper shared by the oscillator bench and the model stage (`band_bits`,
`op_values`), run again at tt after the change.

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
| range_low (vco.fmin_ghz) | ≤ 1.75 GHz | 1.252 | 0.973 | 1.602 | 1.068 | schematic, [E] |
| range_high (vco.fmax_ghz) | ≥ 3.5 GHz | 5.238 | 3.810 | 6.910 | 4.951 | schematic, [E] |
| band_overlap (vco.overlap_pct) | ≥ 20 % | 68.75 | 69.76 | 68.19 | 66.21 | schematic, [E] |
| bw_min (model.bw_min_mhz) | ≥ 1.8 MHz | 2.342 | 2.144 | 2.511 | | model fitted at the corner, [E] |
| bw_max (model.bw_max_mhz) | ≤ 3.5 MHz | 2.745 | 2.693 | 2.787 | | model, [E] |
| phase_margin (model.pm_min_deg) | ≥ 50 deg | 65.36 | 64.02 | 66.28 | | model, [E] |
| cold_start (model.lock_us) | ≤ 40 us | 28.59 | 28.59 | 28.59 | | model with the logic, every integer channel and a fractional one, [E] |
| lock_typical, lock_corners (loop.locked) | = 1 | **1** | **1** | **1** | | schematic, two-run form, [E] |
| power (loop.power_mw) | ≤ 70 mW | 55.26 (52.26 transistors + 3.0 logic allocation) | | | | schematic, run B, [E] |
| model_agreement (loop.step_err_pct) | ≤ 20 % | 11.43 | 12.10 | **20.95** (missed) | | model against the settling run, [E] |
| logic_bench, logic_reset | = 0 | 0, 0 | | | | RTL around the model, Icarus, [E] |
| jitter, mismatch_noise, frac_spur (stretch) | | not built yet | | | | |
| ref_spur, ref_spur_mismatch | ≤ -35 dBc | not built yet | | | | |
| setup_slack, hold_slack, route_violations | | not built yet | | | | |
| review: hold_vctrl (DR1) | ≤ 10 mV | 0.202 | 1.674 | 1.140 | 0.784 | schematic, [E] |
| review: hold_pump_current (DR1) | ≤ 1 µA | 0.0004 | 0.0046 | 0.00006 | 0.0016 | schematic, [E] |
| review: cp_match | ≤ 2 % | 0.162 | 0.163 | 0.206 | 0.162 | schematic, [E] |
| review: cp_offset_ratio | ≤ 5 % | 0.068 | 0.086 | 0.077 | 0.074 | schematic, [E] |
| review: ztat_drift (DR6) | ≤ 2 % | 0.508 | 0.504 | 0.718 | 0.504 | schematic, [E] |
| review: bias_power | ≤ 1.5 mW | 1.239 | 1.190 | 1.361 | 0.920 | schematic, [E] |
| review: bias_start_fast | ≤ 30 ns | 17.85 | 26.85 | 23.30 | 25.15 | schematic, [E] |
| review: obuf_duty_low / high | 45 to 55 % | 49.10 / 49.20 | 48.49 / 48.75 | 49.87 / 49.90 | 48.87 / 49.19 | schematic, [E] |
| review: obuf_power | ≤ 10 mW | 8.10 | 7.94 | 8.63 | 5.76 | schematic, [E] |
| review: divider_counts (DR5, DR7, DR15) | = 0 | 0 of 23 | 0 of 21 | 0 of 22 | 0 of 22 | schematic, clocked by the ring at its absolute maximum and a source 5 % above it, [E] |
| review: divider_width (DR16) | ≥ 4 periods | 4.50 | 4.30 | 4.56 | **3.39** (missed) | schematic, [E] |
| review: divider_delay_spread (DR16) | ≤ 0.02 periods | **0.149** | **0.250** | **0.094** | **0.367** (all missed) | schematic, [E] |
| review: divider_window_open / close (DR22) | ≥ 0 periods | 0.56 / 0.82 | 1.21 / 0.28 | 0.16 / 1.14 | 1.20 / 0.32 | schematic, modulus 11 at 1.875 GHz, [E] |
| review: divider_power | ≤ 15 mW (tt) | **18.10** (missed) | 16.96 | 19.59 | 11.91 | schematic, [E] |
| review: divider_return_slack (DR8) | ≥ 0 ps | 316.2 | 282.6 | 348.4 | 292.1 | schematic, [E] |
| review: range_low_cold, range_high_cold, band_overlap_cold | as the specification's | | | | 1.068 GHz, 4.951 GHz, 66.21 % | schematic, [E] |
| review: ramp_vs_op (DR14) | ≤ 0.1 % | 0.0095 | 0.0009 | 0.0058 | 0.0242 | schematic, [E] (tt, ss, ff printed by the oscillator bench, not judged there) |

Loop bench details ([E]): run A locks at every corner from 0.50 to 0.56 ns of phase error and a
+0.5 % frequency step (worst spacing 1.69 tt, 1.76 ss, 1.73 ff oscillator periods against 3; 0 of
64 counts wrong with 7 moduli; mean control-voltage difference 0.21, 0.19, 0.42 mV against 2);
run B, the whole IP, is -0.216 % (tt), -0.054 % (ss), +0.031 % (ff) off the channel when the
enable rises, its phase error stays within -2.14 to +1.14 oscillator periods, 10 of 10 counts
right at each corner and every judged correction right (9 of 9 tt, 9 of 9 ss, 10 of 10 ff; a
period whose phase error lies within 10 ps of the balance point is not judged), the pump's gain
0.91 (tt), 0.75 (ss), 1.13 (ff) times the code's Icp. Power at ss 49.84 mW and at ff 62.37 mW (not
rows).

CI's cost ([E], `scripts/cost_sum.py`): 193.2 core-minutes for 35 bench runs and 39.5 minutes of
wall time on 8 cores, within the plan's 200 and 40, but not reliably: a second whole run on the
same machine (from 05:24 UTC, commit ba6e14f) took 21 to 45 % more CPU time in the oscillator,
divider, model and loop benches: 251.5 core-minutes and 50.5 minutes in all (row `ci-cost` in
`signoff/pending`). Not every bench is within its share yet: a
corner of `vco` 7.8 to 10.6 core-minutes (plan 5), `model` 2.3 to 4.0 (3), `loop` 21.2 to 26.5
(14), the review benches 9.7 to 10.5 together at tt, ss and ff (6; the divider 7.2 to 7.7 of
it), the two faults 35.6 (30). The row `ci-bench-budgets` in `signoff/pending` keeps this open.

Plots (schematic, or the model where named; generated by `scripts/plot_lock.py`,
`scripts/plot_tuning.py` and `scripts/plot_model_coldstart.py`):
- `docs/img/lock.png`: the loop bench at tt in [E]: run A's control voltage against the model's
  step, and run B.
- `docs/img/tuning.png`: the oscillator bench at tt, run of 15:28 UTC (the ring of this tree), all
  32 bands across the control window.
- `docs/img/model_coldstart.png`: the model's cold start (bias, hold, search, close, lock) with the
  plan's files.


## Commands

- `make` runs the main job: the loop bench at the typical corner on the default channel
  (27 + 31/32, 3.496 GHz): the model stage, the settling run, the model's step and the whole-IP
  transistor run with the model's replay of it, and the lock-transient plot `docs/img/lock.png`.
- `make test` runs CI's check (what `.ci/run` calls): the MASH and logic tests in Icarus, the
  model's self-check, the step-comparison, gain-trim and replay tests, then `signoff run` on both
  configurations in `signoff/` at once, then prints `signoff/pending`, the verdicts, each bench's
  counts (`points`, `iterations`, `soa_warnings`) with the core-minutes they stand for at its rate
  in `benches/rates.csv`, and their sums. Every ngspice run of either configuration first takes
  one of `nproc` core slots (lock files under `build/slots`), so no more ngspice processes run than
  there are cores.
- `make vco` runs the oscillator bench at typical and draws `docs/img/tuning.png`.
- `make rates` (or `make rates BENCH=loop`) measures each bench's rate under CI's load: two copies
  of its heaviest deck pinned with `taskset` to two cores, stopped after 1000 time points, the
  slower kept, with the deck's equation count. A bench with no run under `build/signoff` is run
  first at tt (`vco_cold` at cold_low). Rerun it for a bench whose rate `make test` reports stale.
- `make crossings` runs each block's shortest bench at the corner crossings that the
  specification's corners never pair (`sweeps/crossings.toml`), outside CI, and writes
  `docs/crossings.md`.

`make`, `make vco`, `make test` and `make rates` first install NumPy, and `make` and `make vco`
matplotlib, with pip where the Python on the path lacks them.

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, the list of what is not met yet.

It also needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Verilator 5 (the settling run's
divider through `ngspice vlnggen`), Python 3, `taskset` for `make rates`, and the IHP SG13G2 kit
under `$PDK_ROOT`.

## Layout of the repository

| path | what |
|---|---|
| `blocks/` | one analog block a file, hand-written SPICE subcircuits of kit devices |
| `top/` | `divider.sp` (the five-cell chain, its converters and DIV's retiming) and `varsyn.sp` (the IP's analog top level) |
| `rtl/` | synthesisable SystemVerilog: `mash111`, `band_search`, `cp_table` (its reset table generated by `model/fit_cp_table.py`), `lock_detect`, `sequencer`, `regs`, `sync2`, `gray_cross`, `varsyn_ctrl` |
| `model/` | the real-number SystemVerilog model of each analog block and of the whole IP, `sim.py` (its runs), `measure.py` and `fit.py` (block measurements at a corner and the fit), `loop.py` (the linear loop), `varsyn_replay.sv` (run B's cycles replayed on the model) |
| `benches/` | ngspice and Icarus command benches (Python drivers), `benches/behavioural/` (the settling run's divider), `benches/lib/`, `rates.csv` (each bench's recorded rate, generated by `scripts/rates.py`) |
| `signoff/` | `varsyn.toml` (the specification's rows, and the project's stretch rows and goals on the loop and oscillator benches: safe-operating-area counts and the model against run B), `review.toml` (the project's own rows), `pending`, the locked limits |
| `sweeps/` | `crossings.toml`: the corner crossings, outside CI |
| `doc/` | `design_review.rst`: the review table (DR1 to DR39 and the second review's cases) |
| `docs/` | interfaces, failures, attempts, crossings, plots |
| `tests/` | RTL and model tests, planted faults (`tests/faults/`), test cases (`tests/cases/`) |
