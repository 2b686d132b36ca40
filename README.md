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

RESULTS-TABLE

Plots (schematic; generated from the same CI run by `scripts/plot_lock.py` and
`scripts/plot_tuning.py`):
- `docs/img/lock.png`: the loop bench at tt, run A's control voltage and divider lag, and run B's
  control voltage and C1.
- `docs/img/tuning.png`: the oscillator bench at tt, all 32 bands across the control window.

## Commands

- `make` runs the main job: the whole transistor loop locking at the typical corner on the default
  channel (27 + 31/32, 3.492 GHz), and its lock-transient plot `docs/img/lock.png`.
- `make test` runs CI's check (what `.ci/run` calls): the RTL tests in Icarus, then `signoff run`
  on each configuration in `signoff/`, then prints `signoff/pending`.

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, the list of what is not met yet.

It also needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Python 3 with NumPy and the IHP
SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| path | what |
|---|---|
| `blocks/` | one analog block a file, hand-written SPICE subcircuits of kit devices |
| `top/` | `divider.sp` (the five-cell chain) and `varsyn.sp` (the IP's analog top level) |
| `rtl/` | synthesisable SystemVerilog: `mash111.sv` |
| `benches/` | ngspice command benches (Python drivers) and `benches/behavioural/` (bench-only loop) |
| `signoff/` | `varsyn.toml` (the specification's rows), `review.toml` (the project's own rows), `pending` |
| `docs/` | interfaces, review table, failures, attempts, plots |
| `tests/` | RTL tests, planted faults, test cases |
