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

The phase detector and the pump are drawn (`layout/pfdcp.py`), and every bench of both models
configurations simulates their extraction (Magic, capacitance only) in place of their schematics.
The other blocks are simulated from their schematics with estimated wire loads. Each figure below
comes from the extraction, the schematics or the model fitted to them at the corner, as its row
says, and from the run named in its row. CI reruns the same benches at fixed seeds on every
landing and prints what is not met in `signoff/pending`. The `varsyn` rows are the
specification's, the `pfdcp` row is the drawn block's own (`signoff/pfdcp.toml`), and the `review`
rows are the project's own, on the design review's findings and the cold, low-supply corner
(`signoff/review.toml`). Jitter and phase noise are not estimated yet (the noise budget is not
built).

Runs:
- **[K]** `bash .ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-22 from 07:58
  UTC, commit 7727e4b: `make test` took 37 minutes on 8 cores (07:58:11 to 08:35:54), 230.9
  core-minutes of CPU, and exited 0 with SIGNOFF OPEN for `varsyn` and `review` and SIGNOFF PASS
  for `pfdcp`. Every figure of the table comes from [K]. Commits after 7727e4b change documents
  only.
- **[M]** the same on commit fd6d6f3 (before the flow and the pump bench's gain search), from 06:38
  UTC beside two helpers' runs: 45 minutes. Its drawn block's spur bench timed out in the slot
  queue ("Design failures").
- **[J]** `bash .ci/run` on a clean clone with an empty HOME, 2026-12-21 from 23:21 UTC, commit
  f9768e7, stopped at 00:53 UTC before its loop and divider benches ended ("Design failures"). The
  landing's own CI of commit c632f9a passed afterwards (5997 s); its output is not kept.
- **[L]** `signoff sim signoff/varsyn.toml loop --corner tt,ss,ff` in the work tree (a lowercase path)
  on commit 43c20a1, 22:44 to 23:13 UTC: the loop bench on the same circuits and decks as [J].
- **[I]** `bash .ci/run` on a clean clone from 16:43 UTC on commit c8b5f2c, before the drawn block
  was put back in the benches (every block from its schematic, the PFD and pump with their wire
  estimates). The divider's figures come from [I]; the divider and its benches have not changed
  since.
- **[S]** `signoff sim signoff/varsyn.toml pump --corner tt,ss,ff --schematic --samples 0` on commit
  43c20a1 with `blocks/pfd.sp` and `blocks/cp.sp` as they were before the layout (commit f06c7f9:
  the first cut's PFD gates and the wire estimates), 22:52 to 22:56 UTC: the pump bench on the
  schematics, for the comparison with the extraction.

The closed loop is judged in the specification's two-run form ("The check"): run A, the settling
run (PFD, offset-current pump, filter, bias and level shifters on transistors; the oscillator and
the divider as their phases on the model's table fitted at the corner; the MASH acting), is held
to the lock criterion over its last 64 reference periods; run B, the whole IP on transistors
started in lock with the MASH acting, must show every divider count right, every pump correction
of the right sign against the pump's measured balance, and the pump's charge against phase within
15 % of the Icp that the model stage measured. Power comes from run B. The model's step is
compared with run A (`step_err_pct`: the per-reference-period mean of VCTRL in run A and in the
model started from the same state, the largest difference in % of the step), and the model replays
run B's ten cycles from run B's state with its own ring and divider (`replay_err_periods`).

The bandwidth rows hold the closed-loop −3 dB frequency of the phase transfer, over every band and
every channel that it serves. The open loop's unity-gain crossover lies below it and is not the
figure that these rows limit.

| row | limit | tt | ss | ff | cold_low | source, run |
|---|---|---|---|---|---|---|
| range_low (vco.fmin_ghz) | ≤ 1.75 GHz | 1.252 | 0.973 | 1.603 | 1.068 | schematic, [K] |
| range_high (vco.fmax_ghz) | ≥ 3.5 GHz | 5.236 | 3.812 | 6.911 | 4.950 | schematic, [K] |
| band_overlap (vco.overlap_pct) | ≥ 20 % | 68.70 | 69.84 | 68.17 | 66.20 | schematic, [K] |
| bw_min, closed-loop −3 dB (model.bw_min_mhz) | ≥ 1.8 MHz | 2.230 | 1.973 | 2.300 |  | model fitted at the corner to the extracted PFD and pump and the other schematics, [K] |
| bw_max, closed-loop −3 dB (model.bw_max_mhz) | ≤ 3.5 MHz | 2.526 | 2.380 | 2.595 |  | model, [K] |
| phase_margin (model.pm_min_deg) | ≥ 50 deg | 65.84 | 65.06 | 66.52 |  | model, [K] |
| cold_start (model.lock_us) | ≤ 40 us | 35.756 | 35.756 | 35.756 |  | model with the logic, to the lock flag on the worst channel (every integer channel and a fractional one), [K] |
| lock_typical, lock_corners (loop.locked) | = 1 | **1** | **1** | **1** |  | extracted PFD and pump, two-run form, [K] |
| power (loop.power_mw) | ≤ 70 mW | 57.94 (50.95 transistors + 6.98 routed logic) |  |  |  | extracted PFD and pump, run B, and the routed logic from `report_power`, [K] |
| model_agreement (loop.step_err_pct) | ≤ 20 % | 13.06 | 10.72 | 12.85 |  | model against the settling run, [K] |
| logic_bench, logic_reset | = 0 | 0, 0 |  |  |  | RTL around the model, Icarus, 42 cases, [K] |
| jitter, mismatch_noise, frac_spur (stretch) |  | not built yet |  |  |  |  |
| ref_spur (pump.spur_dbc) | ≤ -35 dBc | -42.33 | -46.95 | -39.33 |  | extracted PFD and pump, the largest serving gain measured in the run (band 7 at 1.71 V tt, 563.6 MHz/V; band 3 at 1.83 V ss, 428.7; band 11 at 1.43 V ff, 583.1), [K] |
| ref_spur_mismatch (pump.spur_dbc, ten seeds) | ≤ -35 dBc | -41.77 (worst; -42.81 to -41.77) |  |  |  | extraction, the gain at band 7, 1.71 V, [K] |
| pfdcp: ref_spur_drawn (spur.spur_dbc) | ≤ -35 dBc | -42.33 | -46.95 | -39.33 |  | extraction, the pump bench's gain stated, [K] |
| pfdcp: DRC, LVS, fault-layout-contact | 0 errors, match, caught | pass |  |  |  | extraction, [K] |
| setup_slack, hold_slack (flow, ns) | ≥ 0 | 0.140, 0.080 |  |  |  | routed logic, the worst of the slow and fast Liberty corners with a 5 % derate, [K] |
| route_violations (flow.violations) | = 0 | 0 |  |  |  | routed logic, [K] |
| model_replay (loop.replay_err_periods, the project's, a goal) | ≤ 1 period | 0.038 | 0.198 | 0.123 |  | model against run B, [K] |
| soa_vco, soa_loop (warnings, the project's, goals) | = 0 | **33736**, **11521** | **29417**, **23686** | **36455**, **20544** |  | [K] |
| review: hold_vctrl (DR1) | ≤ 10 mV | 0.201 | 1.674 | 1.140 | 0.784 | extraction, [K] |
| review: hold_pump_current (DR1) | ≤ 1 µA | 0.0005 | 0.0060 | 0.0001 | 0.0022 | extraction, [K] |
| review: cp_match | ≤ 2 % | 0.166 | 0.164 | 0.212 | 0.167 | extraction, [K] |
| review: cp_offset_ratio | ≤ 5 % | 0.069 | 0.120 | 0.078 | 0.074 | extraction, [K] |
| review: ztat_drift (DR6) | ≤ 2 % | 0.508 | 0.504 | 0.718 | 0.504 | schematic, [K] |
| review: bias_power | ≤ 1.5 mW | 1.246 | 1.159 | 1.399 | 0.948 | schematic, [K] |
| review: bias_start_fast | ≤ 30 ns | 19.05 | 28.15 | 23.00 | 25.85 | schematic, [K] |
| review: obuf_duty_low / high | 45 to 55 % | 48.23 / 48.69 | 48.22 / 48.48 | 48.73 / 49.47 | 48.41 / 50.83 | schematic, [K] |
| review: obuf_power | ≤ 10 mW | 7.63 | 6.31 | 9.11 | 6.18 | schematic, [K] |
| review: obuf_gate_runts (DR38) | = 0 | 0 | **2** | 0 | **1** | schematic, at 4.4 GHz (none at 1.75 and 3.5 GHz), [K] |
| review: obuf_gate_closed_edges, obuf_gate_missed_openings (DR38) | = 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic, [K] |
| review: divider_counts (DR5, DR7, DR15) | = 0 | 0 | 0 | 0 | 0 | schematic, clocked by the ring at its absolute maximum, a source 5 % above it and a source at 3.5 GHz, [K] |
| review: divider_channel_counts (DR5, DR7, DR15) | = 0 | 0 | 0 | 0 | 0 | schematic, N_int - 3 to N_int + 4 from sources at 1.875 and 2.5 GHz, [K] |
| review: divider_width, divider_channel_width (DR5) | ≥ 4 periods | 4.63, 4.34 | 4.76, 4.41 | 4.58, 4.31 | 4.75, 4.40 | schematic, at the PFD's pin, [K] |
| review: divider_delay_spread (DR16, DR32, DR35) | ≤ 0.02 periods | 0.0028 | 0.0036 | 0.0026 | 0.0060 | schematic, moduli 25 to 32 at 3.5 GHz, [K] |
| review: divider_channel_delay_spread (DR16, DR32, DR35) | ≤ 0.02 periods | 0.0020 | 0.0080 | 0.0039 | 0.0146 | schematic, the larger of 11 to 18 at 1.875 GHz and 17 to 24 at 2.5 GHz, [K] |
| review: divider_window_open / close (DR22) | ≥ 0 periods | 0.54 / 1.04 | 0.77 / 0.96 | 0.39 / 1.10 | 0.72 / 1.09 | schematic, modulus 11 at 1.875 GHz, [K] |
| review: divider_power | ≤ 15 mW (tt) | 14.44 |  |  |  | schematic, at the ring's absolute maximum, [K] |
| review: divider_return_slack (DR8) | ≥ 0 ps | 152.2 | 124.5 | 279.3 | 135.3 | schematic, [K] |
| review: soa_divider, soa_divider_channels (DR31, DR37) | = 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | schematic, [K] |
| review: soa_vco_cold (DR31, DR37) | = 0 |  |  |  | **33980** | schematic, [K] |
| review: soa_hold, soa_cp, soa_ptat, soa_obuf (DR31) | = 0 | 0,0,0,0 | 0,0,0,0 | 0,0,0,0 | 0,0,0,0 | [K] |
| review: band_carry_overlap (the bank's carries of b3 and b4) | ≥ 20 % | 71.46 | 70.92 | 72.26 | 71.18 | schematic, bands 7/8, 15/16, 23/24 at both ends of the window, [K] |
| review: ramp_vs_op (DR14) | ≤ 0.1 % |  |  |  | 0.0678 | schematic, [K] (tt, ss and ff printed by the oscillator bench) |

The safe-operating-area counts are ngspice's `vce_max` warnings (`.option warn=1`) over every run of
a bench. The divider is inside its ratings at every corner now: its PTAT sinks sit under hv NMOS
cascodes on a fixed gate, its switched sinks are steered, and its converters' followers hang from
a rail one Vbe under the supply. What is left comes from the ring's sinks, tails and followers and
the output buffer's pair during the 1 ns power-up, before the bias starts (up to about 3 V), in
every deck that ramps its supplies: the oscillator bench's power-up run, the model stage's guide
and run B's start-up. Eight attempts on the ring are recorded ("Attempts: the ring's HBTs at
power-up"). The last one held every ring HBT inside its rating, but left the bench without an
operating point at ff.

## The drawn PFD and pump

`layout/pfdcp.py` places the kit's PCells (`sg13_hv_nmos`, `sg13_hv_pmos`, `cmim`) for `pfd` and
`cp` by explicit coordinates and wires them on Metal2 straps and Metal3 tracks (`make layout`
writes `build/gds/pfd.gds` and `build/gds/cp.gds`). Each cell is one band: NMOS below, a channel
of tracks, PMOS above. In the pump, the DAC's fixed and coded cells share one interdigitated row,
the PMOS mirror (diode, copy and up source) is one mirror-symmetric row, and the NMOS mirror (the
diode, the down sink and the offset sink) sits on a common centroid, each with dummies at its
ends. In the PFD, the UP and DN sides mirror each other about the reset, and nets whose tracks
don't overlap share a row, so the channel stays short. `docs/img/layout.png` shows both cells
(`scripts/plot_layout.py`).

| cell | area | DRC | LVS | extraction |
|---|---|---|---|---|
| `pfd` | 8,716 µm² | 0 errors | match | 132 MOS, 759 fF of wiring |
| `cp` | 31,654 µm² | 0 errors | match | 150 MOS, 1,503 fF of wiring |

The drawn block's own configuration (`signoff/pfdcp.toml`) ended SIGNOFF PASS in [J]: DRC, LVS, the
planted missing contact on the offset sink caught by LVS, and the `spur` bench (row
`ref_spur_drawn`), which runs the pump bench's deck on the extraction with the oscillator gain that
the pump bench found at the corner.

Against the schematics, the extraction moved these figures (the schematic column is [S] for the
pump bench and [I] for the others):

| figure | corner | schematic | extraction ([J] unless named) |
|---|---|---|---|
| PFD reset pulse (pump.reset_ns) | tt / ss / ff | 0.961 / 1.377 / 0.726 ns [S] | 1.235 / 1.799 / 0.920 ns |
| pump's slope at the balance, table's code (pump.icp_ua) | tt / ss / ff | 57.6 / 60.5 / 61.1 µA [S] | 55.7 / 55.7 / 61.1 µA |
| balance, DIV behind REF (pump.balance_ns) | tt / ss / ff | 1.642 / 1.617 / 1.664 ns [S] | 1.773 / 1.740 / 1.803 ns |
| reference spur (pump.spur_dbc) | tt / ss / ff | -42.63 / -47.15 / -39.49 dBc [S] | -42.29 / -46.75 / -39.33 dBc |
| up/down mismatch (review cp_match) | tt / ss / ff / cold_low | 0.177 / 0.178 / 0.225 / 0.177 % [I] | 0.166 / 0.164 / 0.212 / 0.167 % |
| offset ratio error (review cp_offset_ratio) | tt / ss / ff / cold_low | 0.074 / 0.136 / 0.082 / 0.078 % [I] | 0.069 / 0.120 / 0.078 / 0.074 % |
| pump's gain over DC Icp in the model stage (model.cp_gain_ratio) | tt / ss / ff | 0.928 / 0.907 / 0.924 [I] (code 7) | 0.879 / 0.843 / 0.891 (code 7) |
| filter C2 with the pump on it (model.lf_c2) | tt | 0.80 pF designed | 0.873 pF |
| locked (loop.locked) | tt / ss / ff | 1 / 1 / 1 [I] | 1 / 1 / 1 [L] |
| model against run A (loop.step_err_pct) | tt / ss / ff | 14.36 / 20.59 / 20.64 % [I] | 13.06 / 10.72 / 12.85 % [L] |
| run B's pump gain over the model's Icp | tt / ss / ff | 1.006 / 1.041 / 1.006 [I] | 1.018 / 1.011 / 1.019 [L] |
| power at 3.5 GHz (loop.power_mw) | tt | 51.44 mW [I] | 53.95 mW [L] |

The pump's charge in one reference period against DIV's lag behind REF, from the pump bench at tt
(code 8, band 7), in oscillator periods of the top channel about t_off (fC). The columns with 10 %
mismatch widen the up source by 10 %:

| lag (periods) | -4 | -3 | -2 | -1 | 0 | +1 | +2 | +3 | +4 |
|---|---|---|---|---|---|---|---|---|---|
| schematic, no mismatch ([S]) | -57.2 | -42.2 | -26.8 | -11.4 | 4.5 | 21.3 | 36.3 | 53.8 | 70.2 |
| schematic, up source +10 % ([S]) | -47.8 | -30.5 | -14.0 | 3.5 | 20.9 | 38.7 | 57.1 | 74.2 | 92.9 |
| extraction, no mismatch ([J]) | -63.6 | -49.4 | -35.3 | -20.1 | -3.8 | 11.6 | 27.0 | 44.6 | 60.2 |
| extraction, up source +10 % ([J]) | -52.4 | -36.7 | -20.8 | -4.1 | 13.9 | 30.8 | 47.9 | 67.2 | 84.5 |

On the extraction the slope at the balance is 55.7 µA and the balance 1.773 ns; with the up source
10 % wider they are 61.3 µA and 1.478 ns ([J]). The mismatch moves the balance and raises the
gain, and the curve stays one straight line across the modulator's span. The offset keeps REF
ahead of DIV in every period, so the UP pulse carries the whole error and the DN pulse is only the
reset, and no period crosses from one source to the other where a mismatch would put a kink. The noise budget that turns this into
`mismatch_noise` is not built yet.

With the first cut's PFD gates the extraction bent that curve: one period of lag moved the charge
by 0.5 to 27 fC, and run B's pump gain fell to 0.77 of the model's at tt. The wiring of the PFD,
which first ran every net across a channel of fifty tracks, then set its delays. The tracks were
packed and the gates drawn twice as wide ("Design failures").

Loop bench details ([L], the extracted PFD and pump): run A locks at every corner from about
0.5 ns of phase error and a +0.5 % frequency step (worst spacing 1.89 tt, 1.64 ss, 2.09 ff
oscillator periods against 3; 0 of 64 counts wrong with 7 moduli; mean control-voltage difference
0.33, 0.70, 0.08 mV against 2). Run B, the whole IP preset from the model stage's table, is
+0.041 % (tt), -0.006 % (ss), +0.004 % (ff) off the channel when the enable rises. Its phase error
stays within -2.20 to +0.87 oscillator periods, 10 of 10 counts are right at each corner, and every
judged correction is right (10 of 10 at tt and ss, 9 of 9 at ff; signs within 11.4 ps of the
measured balance, 1752, 1713, 1777 ps, are not judged). The pump's charge against phase in run B
is 1.018 (tt), 1.011 (ss), 1.019 (ff) times the Icp that the model stage measured with PFD-shaped
pulses into the filter (52.7, 54.0, 57.3 µA at the table's codes 8, 12, 7 for bands 7, 0, 12).
Power at ss is 47.10 mW and at ff 61.99 mW (not rows).

The pump's range is Icp = 36 + 3 × code µA; measured as the loop uses it, its charge per unit of
phase is 0.879 (tt), 0.843 (ss), 0.891 (ff) of the mean DC current at code 7 on the extraction
(model stage, [J]; 0.928, 0.907, 0.924 on the schematics in [I]).
The table fitted at tt sets codes 12 to 7 (7 in bands 11 to 31), and a ring 25 % faster is trimmed
back to 2.28 to 2.76 MHz with 65.3 degrees by a table fitted to it (`make step-test`, [I]).

CI's cost: [K] took 37 minutes of wall time on 8 cores, within the 80 minutes that the plan sets
with the flow, against 115.9 minutes for the run of commit c632f9a. Its benches took 230.9
core-minutes of CPU for 1,069,116 time points and 5,198,975 Newton iterations, which stand for
489 core-minutes (244.5 minutes on 2 cores) at the recorded rates, against the plan's 200 and 100
(rows `ci-cost` and `ci-bench-budgets`). `make flow` took 17.1 core-minutes of CPU against the
flow's share of 6, beside the review's runs. Three changes brought the time down. Every bench run
of a models configuration starts at once and its ngspice runs queue for the core slots with the
loop bench first, so the three loop benches took 14, 18 and 20 minutes and started with the
specification's configuration. The band-bit fault reruns the short `bank` bench (1.8 to 3.6 minutes a
corner) in place of the whole oscillator bench. The pump bench's seeds measure the ring at three
points in one band (1.4 to 3.0 core-minutes each); its nominal runs sweep the ring as the model
stage does and measure three bands directly (4.2 to 7.5 core-minutes).

The logic (`varsyn_ctrl`, 5,719 cells) is routed by the kit's stock OpenROAD flow with the slow
and fast Liberty corners and a 5 % derate. Setup slack is +0.140 ns at slow and hold slack
+0.080 ns at fast, with no routing, antenna or DRC violation ([K]). The MASH's output select is
a flop of its own on the raw DIVL, so P and E switch from a flop inside their update window
("Attempts: setup slack of the routed logic"). The routed logic draws 6.98 mW at tt, from
`report_power` at the typical Liberty with the activity of a gate-level Icarus run locked on run
B's word. Its zero-delay gates leave glitch power out. 5.1 mW of it is the clock pins of the
ungated flip-flops, and the plan's allocation was 3 mW.

Plots (schematic, extraction or the model where named; generated by `scripts/plot_lock.py`,
`scripts/plot_tuning.py`, `scripts/plot_model_coldstart.py` and `scripts/plot_layout.py`):
- `docs/img/lock.png`: the loop bench at tt in [L] (the extracted PFD and pump): run A's control
  voltage and DIV's lag, the model's step against run A, and run B.
- `docs/img/tuning.png`: the oscillator bench at tt in [I], all 32 bands across the control window.
- `docs/img/layout.png`: the drawn pump (below) and PFD (above) from `make layout`, drawn by
  `scripts/plot_layout.py`.
- `docs/img/model_coldstart.png`: the model's cold start (bias, hold, search, close, lock flag after
  1024 slip-free periods) with the plan's files.


## Commands

- `make` runs the main job: the loop bench at the typical corner on the default channel
  (27 + 31/32, 3.496 GHz): the model stage, the settling run, the model's step and the whole-IP
  transistor run with the model's replay of it, the routed logic's power, and the lock-transient
  plot `docs/img/lock.png`. It draws the PFD and pump and builds the logic's flow first.
- `make test` runs CI's check (what `.ci/run` calls): it draws the PFD and pump (`make layout`),
  runs the MASH and logic tests in Icarus, the model's self-check and the step-comparison,
  gain-trim and replay tests, then `signoff run` on the three configurations in `signoff/` at once.
  The logic's flow (`make flow`) builds beside the review's and the drawn block's runs, and the
  specification's configuration starts when it has ended. `make test` then prints the flow's log,
  `signoff/pending`, the verdicts, each bench's counts (`points`, `iterations`, `soa_warnings`)
  with the core-minutes they stand for at its rate in `benches/rates.csv`, their sums, and its
  start and end. The two models configurations start every bench run at once. Every ngspice run of
  any configuration first takes one of `nproc` core slots (lock files under `build/slots`), queued
  by its bench's priority (the loop bench first, then the oscillator, model, divider and cold
  oscillator benches, then the rest), so no more ngspice processes run than there are cores.
- `make flow` takes the logic (`varsyn_ctrl`, the whole of `rtl/`) through the kit's stock
  OpenROAD flow in `$FLOW_HOME` into `build/flow` (`flow/`: the settings, the constraints and the
  clock-tree step) and prints the cell count.
- `make layout` draws `build/gds/pfd.gds` and `build/gds/cp.gds` with KLayout's Python module
  (`$PYTHON_EXE`, else `python3`) and the kit's PCells.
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
divider through `ngspice vlnggen`), Python 3, KLayout's Python module, the OpenROAD flow scripts
under `$FLOW_HOME` with OpenROAD, Yosys and OpenSTA, `taskset` for `make rates`, and the IHP SG13G2
kit under `$PDK_ROOT`.

## Layout of the repository

| path | what |
|---|---|
| `blocks/` | one analog block a file, hand-written SPICE subcircuits of kit devices |
| `top/` | `divider.sp` (the five-cell chain, its converters and DIV's retiming) and `varsyn.sp` (the IP's analog top level) |
| `rtl/` | synthesisable SystemVerilog: `mash111`, `band_search`, `cp_table` (its reset table generated by `model/fit_cp_table.py`), `lock_detect`, `sequencer`, `regs`, `sync2`, `gray_cross`, `varsyn_ctrl` |
| `model/` | the real-number SystemVerilog model of each analog block and of the whole IP, `sim.py` (its runs), `measure.py` and `fit.py` (block measurements at a corner and the fit), `loop.py` (the linear loop), `varsyn_replay.sv` (run B's cycles replayed on the model) |
| `benches/` | ngspice and Icarus command benches (Python drivers), `benches/behavioural/` (the settling run's divider), `benches/lib/`, `rates.csv` (each bench's recorded rate, generated by `scripts/rates.py`) |
| `signoff/` | `varsyn.toml` (the specification's rows, and the project's stretch rows and goals on the loop and oscillator benches: safe-operating-area counts and the model against run B), `pfdcp.toml` (the drawn PFD and pump alone), `review.toml` (the project's own rows), `pending`, the locked limits |
| `flow/` | the logic's OpenROAD flow: `flow.sh` (`make flow`), `config.mk`, `varsyn_ctrl.sdc` (clocks, the update window of P and E, each crossing by its scheme), `post_cts.tcl` (the MASH's clock gate and early branches), the routing tracks |
| `layout/` | `pfdcp.py`: the drawn PFD and pump, placed from the kit's PCells by explicit coordinates (`make layout`, which `make test` runs first; checked by `signoff/pfdcp.toml`) |
| `sweeps/` | `crossings.toml`: the corner crossings, outside CI |
| `doc/` | `design_review.rst`: the review table (DR1 to DR47 and the second review's cases) |
| `docs/` | interfaces, failures, attempts, crossings, plots |
| `tests/` | RTL and model tests, planted faults (`tests/faults/`), test cases (`tests/cases/`) |
