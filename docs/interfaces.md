# Varsyn block interfaces

The contract between the blocks under `blocks/` and the levels above them (`top/divider.sp`,
`top/varsyn.sp`). Port orders are those of the plan of record ("Varsyn architecture", section
"Blocks and ports"). A block's file states any figure below that it changes, and this page changes
with it.

## Supplies and nets

| net | value | devices |
|---|---|---|
| `vdd` | 3.3 V ± 5% | sg13_hv_nmos/pmos, npn13G2, rppd, cap_cmim |
| `vddl` | 1.2 V ± 5% | sg13_lv_nmos/pmos, the kit's standard cells |
| `vss` | 0 V | substrate; every npn13G2 and resistor `bn` terminal goes to `vss` |

## Bias currents (from `ptat`)

`ptat` sources each current from `vdd` into the receiving block's `ib` pin (a PMOS mirror output in
`ptat`); the receiving block sinks it to `vss` in a diode-connected device (npn13G2 or NMOS) and
mirrors it. The `ib` pin sits between 0.6 V and 1.6 V; `ptat`'s outputs keep their current from 0 V
to `vdd` - 0.6 V.

| output | kind | nominal at 27 C | to |
|---|---|---|---|
| `ib_vco` | zero-TC | 100 µA | `vco.ib` |
| `ib_cp` | zero-TC | 20 µA | `cp.ib` |
| `ib_div` | PTAT | 100 µA (50 µA into the bias diodes of cells 1 and 2, which share the net; cell 3, the DIV latch and the converters mirror from it) | `div23cml.ib` ×3, the divider's top level |
| `ib_buf` | zero-TC | 50 µA (so the buffer pair's collector drop, and its Vce, hold over corners) | `obuf.ib` |

## Signal levels

| signal | level | driver → load |
|---|---|---|
| REF | 1.2 V CMOS, 125 MHz | off-chip (bench: 50 Ω source, 100 ps edges, through a kit buffer) → `ls` |
| `pfd.ref`, `pfd.div`, `pfd.en`, `cp.c0..c3`, `cp.en`, `lf.hold/holdb`, `vco.b0..b4` | 3.3 V CMOS | `ls` (or the divider's 3.3 V output for `div`) |
| `pfd.up/upb/dn/dnb` | 3.3 V CMOS, complementary | `pfd` → `cp` |
| `vco.vctrl` | 0 to 3.3 V; control window 1.0 to 2.3 V | `lf` |
| `vco.ckp/ckn` | CML differential from emitter followers: common mode near `vdd` - 1.0 V, at least 0.3 V single-ended swing | `vco` → `div23cml` (cell 1) and `obuf` |
| `div23cml.fo/fon` (cells 1, 2) | CML, as `vco.ckp/ckn` | cell 1 → cell 2; cell 2 → cell 3 and the DIV latch |
| `div23cml.mo/mon`, `div23cml.mi` | CML at collector level (high `vdd`, low `vdd` - 0.35 V), unbuffered; `mi` is single-ended and active low | cell 2's `mon` → cell 1's `mi`; cell 3's `mon` → cell 2's `mi`; cell 3's `mo/mon` → the DIV latch; cell 4's `mo` → the converter in `top/divider.sp` → cell 3's `mi` (low `vdd` - 0.5 V) |
| `div23cml.p` | 1.2 V CMOS, converted inside every instance | the MASH (through kit standard cells) → cells 1, 2, 3 |
| cell 3's `fo/fon` → cell 4's `ck`; the DIV latch → DIVL | CML → 1.2 V CMOS in `top/divider.sp` (`divider_c2c`: the pair's current steered into NMOS mirrors with a push-pull output at vddl, so the swing does not follow the PTAT tail, DR17) | at most 1.05 × the ring's absolute maximum / 8 (1.0 GHz at ff) |
| `P[4:0]`, `E[1:0]` | 1.2 V CMOS | the MASH (through the kit's standard cells) → divider |
| `DIV` | 3.3 V CMOS: cell 3's `mo` taken by a CML latch open while cell 2's `fo` is high, so the latch's edge follows a rising edge of cell 2's clock (and so of the ring) by a fixed delay whatever the modulus or the chain length; one converter (`divider_c2h`) carries the latch's output to 3.3 V, its hv PMOS pair steering a 200 µA tail into NMOS mirrors with a push-pull output, every node driven both ways; high one period of cell 2's `fo`, 4 to 7 oscillator periods (≥ 4 at the pin, DR5) | divider → `pfd.div` |
| `DIVL` | 1.2 V CMOS, the complement of the DIV latch's pulse, taken beside DIV from the same latch through `divider_c2c`: falls when DIV rises and rises when DIV's pulse ends | divider → the MASH clock and `div2` |
| `obuf.gate` | 1.2 V CMOS from the logic's `gate`, no level shifter (the gate stage runs at `vddl`) | `varsyn_ctrl` → `obuf` |
| `CLKOUT` | 1.2 V CMOS, 100 fF load, passed only while `gate` is high | `obuf` → user |

## Phase detector

`pfd` compares the rising edges of `ref` and `div`. Each side has two input inverters and a static
edge-triggered D flip-flop with clear (the 7474 structure of six NAND gates, D tied high). The
reset clears both flip-flops through `clr` = not(`qu` and `qd`), delayed by two inverters and gated
with the synchronised enable, so both outputs reach the rails on every comparison and there is no
dead zone. The `div` line carries a copy of the enable flip-flop's clock load, so both inputs see
the same load. `upb` is taken through an always-on pass gate in place of a second inverter.

`en` low holds both flip-flops cleared. A flip-flop clocked by REF's falling edge passes `en`, so
the first edges compared after the release are the next REF rising edge and the DIV edge after it;
no runt UP pulse is produced, and a DIV edge that trails REF by the offset time is never caught
alone.

| figure at tt, in the pump bench at the offset time | schematic | extraction |
|---|---|---|
| REF to UP | 0.77 ns | 1.02 ns |
| reset pulse (DN width) | 0.94 ns | 1.24 ns |

The figures come from scratch decks of the pump bench's sweep (21:04 and 22:02 UTC, the schematic without
wire estimates and the extraction of the drawn cell). The pump bench prints the reset pulse at
every corner as `reset_ns`.

## Divider program

Moduli 11 to 32 from the extended chain: `E[1:0]` = 00 runs cells 1 to 3 (moduli 8..15), 01 runs
cells 1 to 4 (16..31), 11 runs cells 1 to 5 (32..63); the modulus is 2^n + Σ P[i]·2^i over the n
cells that run. The MASH (`rtl/mash111.sv`) decodes N_int + y into `P` and `E` and clocks on DIVL.

Cycle k runs from DIV's rising edge k to edge k+1, and its count is what `P` and `E` held at
DIV's edge k. Figures are in oscillator periods from DIV's rising edge at the PFD's pin, measured
by the divider bench's 1.875 GHz channel deck, in which a source at the ring's levels clocks the
chain (schematic).

- The cells take `P` and `E` for cycle k in a burst around DIV's edge k: cell 4 (and a frozen
  cell 4's enable) before it, cells 3, 2 and 1 after it, the last (cell 1's program latch) at
  +2.46 at tt. A cell samples in the clock phase in which its modulus output is high, and cells 4
  and 5 retime `E` in that phase. DIV's edge at the pin comes 0.55 ns after the clock edge that
  the DIV latch takes (tt), and that delay follows the corner, so these figures move with it.
- DIVL rises when DIV's pulse ends, one period of cell 2's clock after the DIV latch's edge (4
  oscillator periods, up to 7 when cells 1 and 2 swallow), at +6.80 after an 11-cycle at tt,
  always after the last sample of cycle k. The MASH clocks on that edge, and what it writes
  applies to cycle k+1. **Latency**: the word clocked on the DIVL edge that follows DIV's edge k
  sets the count of the cycle that starts at DIV's edge k+1.
- **Window** (DR22), after a cycle of 11 followed by a four-cell cycle (N_int = 14, the shortest
  cycle in lock) at 1.875 GHz: `P` and `E` may change from **+3.0** periods after DIV's edge k
  and must be settled by **+10.0** periods (the first sample of cycle k+1, cell 4's enable, came
  at +11.04 at tt). With DIVL at most +7.1, the MASH's new `P` and `E` must settle within 2.9
  periods (1.5 ns at 1.875 GHz) of DIVL's rising edge, the budget it had when DIV reached the
  PFD through `ls`. The divider bench prints the margins of the measured samples to these
  two edges (`window_open_margin_periods`, `window_close_margin_periods`). After a longer cycle
  the close moves out by N_k - 11 periods.
- `E` steps 00↔01 or 01↔11 from one cycle to the next, never 00↔11 (the MASH's step is at most 7).

## Logic

The logic (`rtl/`, SystemVerilog, 1.2 V, one module a file) runs the start-up, the band search,
the pump table, lock detection and the MASH. Its top is `varsyn_ctrl`; the analog top
(`top/varsyn.sp`) takes its outputs through level shifters, and gives it DIVL and DIV/2.

### Ports of `varsyn_ctrl`

| port | dir | width | clock | meaning |
|---|---|---|---|---|
| `ref_clk` | in | 1 | — | REF, 125 MHz |
| `rst_n` | in | 1 | async | reset, active low; asserted asynchronously, released through two flops in each clock domain |
| `divl` | in | 1 | — | DIVL from the divider: the MASH's clock (through a clock gate) |
| `div2` | in | 1 | — | DIV/2 from `div2`: the band counter's clock (runs only while `cnten` is high) |
| `reg_addr` | in | 4 | REF | register address |
| `reg_wdata` | in | 32 | REF | write data |
| `reg_we` | in | 1 | REF | write enable, one REF period a write |
| `reg_rdata` | out | 32 | REF | read data, combinational from `reg_addr` |
| `on` | out | 1 | REF | bias enable |
| `en` | out | 1 | REF | PFD and pump enable (loop closed) |
| `hold` | out | 1 | REF | filter held at VDD/2 |
| `cnten` | out | 1 | REF | `div2` runs (its `rstb`) |
| `gate` | out | 1 | REF | CLKOUT runs while high (to `obuf`'s 1.2 V stage, which opens and closes it in CLKOUT's low phase); low through reset and whenever the loop is open |
| `band` | out | 5 | REF | ring band b4..b0, 0 fastest, 31 slowest |
| `code` | out | 4 | REF | pump code c3..c0, Icp = 36 + 3·code µA |
| `p`, `e` | out | 5, 2 | DIVL | divider program and chain length, from `mash111` |
| `locked` | out | 1 | REF | lock indication (STATUS bit 0) |

Every output to the analog top is a flip-flop output (no decode glitches); `p` and `e` are the
MASH's flip-flops or, while it is stopped, the decode of N_int held in DIVL flops.

### Modules

| module | clock | does |
|---|---|---|
| `regs` | REF | register port and map, word check (refusal), sticky status |
| `sequencer` | REF | IDLE, BIAS, HOLD, SEARCH, LOAD, CLOSE, LOCKED, RELOCK, FAIL; drives `on`, `en`, `hold`, `cnten`, `gate`, the MASH's run |
| `band_search` | REF; counter on DIV/2 | five binary steps and the neighbour count; reach check; which end was missed |
| `cp_table` | REF | 32 × 4-bit pump codes, reset from `rtl/cp_table_reset.svh` |
| `lock_detect` | REF; counter on the gated DIVL | up/down count of REF against DIVL, slips, lock qualification, loss of lock, time-out |
| `mash111` | gated DIVL | the MASH 1-1-1 and the P/E decode ("Divider program") |
| `sync2` | any | two-flop synchroniser (levels and Gray counts only) |
| `gray_cross` | counted clock → REF | an edge count kept in Gray code, read in REF through `sync2` (the search's DIV/2 count, the lock detector's DIVL count) |

### Registers

| addr | name | access | fields |
|---|---|---|---|
| 0x0 | FREQ | rw | [24:20] N_int, [19:0] frac; f_out = (N_int + frac/2^20) × 125 MHz. Reset 16.0 (nothing runs until a word is written). A write is accepted or refused whole: refused if N_int < 14, N_int > 28, or 28 with frac ≠ 0 (STATUS.word_refused), or during a calibration (STATUS.write_busy). An accepted word runs the whole sequence. Reads the active word. |
| 0x1 | CTRL | rw | [3:0] reach_k (reset 8): the chosen band must reach the channel within reach_k/128 from VDD/2 (8: 6.25 %); [8] recal (write 1: run the sequence again on the active word; reads 0). Refused whole during a calibration. |
| 0x2 | STATUS | r, w1c | [0] locked; [1] calibrating (BIAS to LOAD); [2] cal_fail (no band reaches the channel; the loop stays open with VCTRL held); [3] miss_high (channel above the fastest band); [4] miss_low (below the slowest band); [5] word_valid (a word accepted since reset); [6] lock_fail (the loop could not hold lock on this word: open, VCTRL held; cleared by the next accepted word or recal); sticky, write 1 to clear: [8] word_refused, [9] write_busy, [10] lock_lost, [11] lock_timeout; [15:12] sequencer state (0 IDLE, 1 BIAS, 2 HOLD, 3 SEARCH, 4 LOAD, 5 CLOSE, 6 LOCKED, 7 FAIL, 8 RELOCK); [20:16] band; [27:24] pump code |
| 0x3 | COUNT | r | [11:0] the chosen band's window count (DIV/2 cycles in 512 REF periods; the target is 256 (N_int + frac/2^20)/N_int) |
| 0x8–0xB | CPT0–CPT3 | rw | pump-code table: band 8w + j in bits 4j+3..4j of word w. Reset: the table fitted at typical (`rtl/cp_table_reset.svh`), code 12 in band 0, 11 in bands 1 and 2, 10 in band 3, 9 in bands 4 to 6, 8 in bands 7 to 10 and 7 in bands 11 to 31. Refused during a calibration; a new table applies at the next calibration. |
| others | — | r | 0 |

Writes during a calibration (BIAS, HOLD, SEARCH, LOAD) are refused whole and set write_busy, so a
calibration always runs on one word, one reach limit and one table. STATUS is writable at any time.

### Sequence (REF periods of 8 ns)

| state | `on` `hold` `en` `cnten` `gate` MASH | time | ends |
|---|---|---|---|
| IDLE | 0 0 0 0 0 stopped | — | accepted word or recal |
| BIAS | 1 0 0 0 0 stopped | 128 (1.02 µs) | → HOLD |
| HOLD | 1 1 0 1 0 stopped, modulus N_int | 128 (1.02 µs) | → SEARCH; 32 periods in, the new word is copied to the MASH |
| SEARCH | 1 1 0 1 0 stopped | 6 × (13 + 512 + 2) + 3 (25.3 µs) | → LOAD, or FAIL when no band reaches |
| LOAD | 1 1 0 0 0 stopped | 1 | the band's code loaded on the edge that enters LOAD → CLOSE |
| CLOSE | 1 0 1 0 0 running | ≥ 16 + 1024 (8.3 µs) | locked → LOCKED; time-out → HOLD, or FAIL on the word's second time-out |
| LOCKED | 1 0 1 0 1 running | — | loss of lock → RELOCK, or FAIL on the word's fourth loss |
| RELOCK | 1 0 1 0 1 running | ≥ 1024 (8.2 µs) | locked → LOCKED; time-out → HOLD, or FAIL on the word's second time-out |
| FAIL | 1 1 0 0 0 stopped | — | accepted word or recal → HOLD |

An accepted word or recal in CLOSE, LOCKED or RELOCK goes to HOLD at once, and it clears the
word's count of time-outs and losses. A time-out is 2048 REF periods (16.4 µs) without lock,
counted from the start of qualification in CLOSE or from the loss in RELOCK. FAIL from the search
sets cal_fail; FAIL from CLOSE, LOCKED or RELOCK sets lock_fail. The loop is therefore closed at
most twice on one word, and a band that reaches the channel at VDD/2 but cannot hold it ends in
FAIL instead of closing again.

The band is chosen once, at the die temperature of the calibration, and then held. A band chosen
hot can fail to reach its channel after the die cools across the whole range, at any control
voltage. One such case fails: at typical process and 3.3 V (the ring and its bias on their
schematics, a case outside the benches), band 7, which the search picks at 125 C for channels in
the upper part of the range (the integer channel 25, 3.125 GHz, among them), runs above that
channel at -40 C even with VCTRL at 0 V. Lock is then lost, and CLKOUT keeps running above the
channel through RELOCK until the time-out, which then counts against the word as in the table
above. After a large change of die temperature, CTRL.recal must be written, so that the band is
chosen again with CLKOUT gated. The change of temperature that lock survives has not been
measured.

`gate` opens with the first lock after the loop closes and stays open while the loop stays
closed on its band, so CLKOUT keeps running through a slip and its requalification. It is low in
every state in which the loop is open (HOLD, SEARCH, LOAD, FAIL), in CLOSE before the first lock,
and through reset, so the cores never see a trial band or a loop that is still pulling in.

Cold start from reset release to the lock flag: bias 1.02 µs, hold 1.02 µs, search 25.3 µs (the
loop closes 27.3 µs after the word's write), then the pull-in to the last slip and 1024 periods
(8.2 µs) of qualification. The budget is 38 µs with 2.5 µs of pull-in ("Varsyn architecture",
"Cold start budget").

Band search: with the MASH stopped the ring is counted through DIV/2 over 512 REF periods, C =
256 f/(N_int f_ref); the target is C_t = 256 (N_int + frac/2^20)/N_int (DR20). The comparison is
made without a division, D = 4096 N_int (C − 256) − frac = 4096 N_int (C − C_t): D ≥ 0 means the
ring is fast. Five binary steps from band 16 keep a bit when the trial is fast; the sixth count is
on the band across the target (the next slower when the last trial was fast, else the next
faster), and the nearer of the two by |D| is kept (DR4). Each count waits 13 REF periods (0.1 µs)
after its band change; each result takes two REF periods (D, then the step), the sixth three (the
nearer of the two is registered first). Reach, over two more: 128 |D| ≤ reach_k (2^20 N_int + frac),
else cal_fail with miss_high
(D < 0) or miss_low (D > 0), and the loop is not closed.

### Lock detection

`lock_detect` keeps an up/down count of REF against DIVL: every REF period adds one and
subtracts the DIVL edges counted in it (a 6-bit Gray count of the gated DIVL read through two REF
flops). In lock the count holds one value, or two neighbouring values where the synchroniser
samples near a DIVL edge.

| quantity | value |
|---|---|
| warm-up after the close, before counting | 16 REF periods |
| slip while qualifying | the count leaves ±1 of its value at the last slip (or the start) |
| lock | 1024 consecutive REF periods without a slip (8.2 µs) |
| lock window | the values that the count took over the last 512 of those periods |
| slip while locked (loss of lock) | the count leaves the lock window |
| time-out | 2048 REF periods (16.4 µs) without lock |

A loop whose DIVL runs 0.2 % or more off REF drifts two cycles in at most 1000 periods, so it is
never flagged locked. Because the lock window is learned over the second half of the
qualification, a single-cycle slip while locked is caught in either direction, and the settling
that follows a slip does not widen the window. After a slip the detector requalifies at once
without being restarted.

### Clock crossings

| from → to | signal | scheme |
|---|---|---|
| `rst_n` → REF, DIVL, DIV/2 | reset | asynchronous assertion; release through two flops of each clock (`sync2`) |
| REF → DIVL | MASH run | two flops on DIVL, then a DIVL flop (`run_d1`) that is the MASH's run |
| REF → DIVL | MASH clock gate | a DIVL flop (`mash_enable`) taken by a falling-edge flop and ANDed with DIVL (no latch, whole pulses only); it passes the edges from the first after the MASH's run rises to the second after it falls, so the MASH stops with its `act` cleared |
| REF → DIVL | MASH word (N_int, frac) | quasi-static data with a toggle handshake: the REF copy changes only in HOLD while the MASH is stopped and then stays for ≥ 1 µs; its toggle crosses through two DIVL flops and loads the word into DIVL flops on DIVL's rising edge (P/E change only in the chain's update window) |
| DIVL → REF | lock detector count | 6-bit Gray count on the gated DIVL, two flops on REF |
| DIV/2 → REF | band counter | 12-bit Gray count on DIV/2, two flops on REF; a window is the difference of two samples 512 REF periods apart |
| REF → analog | `on`, `en`, `hold`, `cnten`, `band`, `code` | REF flip-flops, level-shifted in the analog top; `band` and `code` never change while `en` is high |
| REF → CLKOUT | `gate` | a REF flip-flop at 1.2 V, taken in `obuf` by two flip-flops on the buffer's clock and a latch open only while the clock is low, into a NAND, so that only whole pulses pass (clean to 3.5 GHz at every corner; at 4.4 GHz at ss and cold_low a runt still passes, row `obuf_gate_runts`) |

Clocks to time: REF 8 ns; DIV/2 4 ns (250 MHz, the ring far above a low channel); the gated DIVL
(MASH and lock counter) 5.5 ns ("Frequency plan"); the raw DIVL reaches 2 ns during the search and
clocks only the run synchroniser, its delay flops, the gate flop, the word toggle's synchroniser
and the DIVL word flops.

## Model

A real-number model of the analog blocks in SystemVerilog (`model/`, Icarus 13, `-g2012`), one
module a block, each reading like its equations, wired with the logic into one simulation of the
whole IP. Time is in seconds (`timescale 1s/1fs`). Nothing runs at the oscillator's rate: the
filter is integrated exactly between pump events and the ring is a phase on which the divider
fires, so a cold start of 30 µs takes about 1.5 to 2 s of one core (plan files, this machine).

### Modules

| module | block | equations and behaviour |
|---|---|---|
| `varsyn_model_pkg` | — | vctrl between two filter events in closed form, `p + q·τ + a2·e^(l2·τ) + a3·e^(l3·τ)`, published by the filter as one packed word; the params file reader |
| `ptat_model` | `ptat` | `bias_ok` rises `t_bias` after `on`, falls with it |
| `pfd_model` | `pfd` | REF rising → `up`, DIV rising → `dn`, both high for `t_rst` then both cleared; `en` low holds it reset, released by a REF falling edge with `en` high (the transistor PFD's enable flop); the equal edge delays of the two paths are left out |
| `cp_model` | `cp` | `i = (up − dn)·g·Icp − g·Icp·t_bal·f_ref` per code while `en` and bias, where Icp is the code's DC (up + down)/2, g is `cp_gain_ratio` and t_bal is `cp_balance`, so the loop sees the slope and balance measured with the PFD into the real filter; 0 otherwise (steered into the dummy); full currents inside `v_cp_lo..v_cp_hi`, falling linearly to zero 0.3 V past it (up source above, sinks below), taken at the pump node's voltage at each event |
| `lf_model` | `lf` | R1 C1 ‖ C2 ‖ R3 C3 integrated exactly between changes of the pump current (modal form: one zero and two real poles); hold: every node to vdd/2 with τ = `r_hold`·(C1 + C2 + C3), the pump's current absorbed by the buffer |
| `vco_model` | `vco` | `dφ/dt = f(band, vctrl)`, the vco table linear in vctrl between its points and clamped outside; between events the frequency is taken on the table segment at the event's vctrl (exact while vctrl stays on it) and φ integrated over vctrl's closed form; the time at which φ reaches the divider's goal is solved by Newton's method (to 10⁻⁵ cycle) and `hit` toggles then; a goal is hit once |
| `divider_model` | `divider`, `div2` | cycle k from DIV edge k (phase Φk) counts N from P, E at that edge (E 00: 8 + P[2:0], 01: 16 + P[3:0], 11: 32 + P[4:0]); DIV rises `t_div` after the oscillator edge Φk and falls at Φk + `div_width`; DIVL is its complement; DIV/2 toggles on DIVL's rise while `cnten`, held at 0 while it is low |
| `varsyn_analog` | `top/varsyn.sp` | the analog top with the SPICE top's ports in its order (`ref on en hold cnten gate b0..b4 c0..c3 p0..p4 e0 e1 divl div2 clkout vdd vddl vss`; `ref` is `ref_clk`, the supplies are `real`); the level shifters are left out; `clkout` runs at the ring's rate only with the plusarg `+clkout`, otherwise it stays low, and it passes only while `gate` is high, the gate being taken on the clock's falling edge |
| `varsyn_model` | the IP | `varsyn_ctrl` wired to `varsyn_analog`, REF, the register port; cold start and scripted writes and disturbances |
| `varsyn_step` | the loop | `varsyn_analog` and `mash111` alone, closed at t = 0 from a given state (`run_step`) |

### Assertions

Each is counted, the first five of each kind reported, and the counts printed at the end of a run
(`model_assertions ...`). Hard errors (they make `run_coldstart` not ok and `run_step` raise):
- supply: vdd outside 3.135..3.465 V, vddl outside 1.14..1.26 V, vss not 0;
- hold and en high together (the loop closed into a held filter);
- control window: with the loop closed (en high, hold low) vctrl outside `v_win_lo..v_win_hi` for
  more than 2 µs without a break (the loop closed on a band that cannot hold the channel);
- frequency range, as the logic's clocks see the ring ("Frequency plan"): with the loop closed a
  divider cycle shorter than 5.5 ns (the MASH's timed cycle); while the band counter runs a DIV/2
  period shorter than 4 ns (its timed clock);
- divider count: a cycle's modulus outside 11..32, E = 10 or P/E unknown at DIV's edge; P or E
  changed within the chain's sampling burst (1.6 periods before to 5.2 after DIV's edge);
- band unknown while the ring runs.
Counted only (they occur in acquisition and are judged by the run's figures): the pump node
outside its compliance at a PFD edge; vctrl outside the vco table's span (the table is clamped).
The loaders stop the run (`$fatal`) on a missing file, a missing required name, a band with fewer
than five points or a missing pump code; `ptat_model`, `pfd_model`, `lf_model` and
`divider_model` report parameters outside their plan (t_bias over 1 µs, t_rst outside 0..2 ns,
hold slower than `t_hold`, div_width outside 4..10 periods).

### Parameter files

Plain text, one item a line, `#` starts a comment, SI units; paths from the plusargs `+params=`,
`+vco=`, `+cp=`.
- params: `name value`. Required: `f_ref vdd r1 c1 c2 r3 c3 t_rst v_cp_lo v_cp_hi v_win_lo
  v_win_hi t_hold r_hold t_div t_bias cp_gain_ratio cp_balance` (the model stage also writes
  `cp_code_meas` and `cp_slope`, the code and the slope from which the ratio comes). Optional, with their defaults: `ioff_ratio` 0.2 (used
  where the cp file gives a negative ioff), `vddl` 1.2, `div_width` 5.7 (oscillator periods).
  `t_hold` is a bound: the model reports hold settling from a rail to 10 mV of vdd/2
  (τ·ln(vdd/2 / 10 mV)) slower than it.
- vco: `band vctrl_V f_Hz` rows, every band 0..31, five to 64 points a band in any order.
- cp: `code icp_up_A icp_dn_A ioff_A` rows, codes 0..15.
The plan's set (hand-written, not fitted) is in `tests/cases/model_plan/`: the filter of the
loop budget, Icp = 50 + 5·code µA with Ioff = Icp/5, and a ring table (written by its generator
there) spanning 1.30 to 5.10 GHz inside the control window with Kvco/f 14.5, 13.5 and 12.4 %/V at
1.0, 1.65 and 2.3 V and bands evenly spaced by 3.9 % (the 4.6 % of the frequency plan is the span
5.1/1.3 over 31 steps without a band's own 19 % span), adjacent bands overlapping by 80 %.

### Runs (`model/sim.py`)

- `run_coldstart(folder, params, vco, cp, n_int, frac, max_us=60)` runs `varsyn_model`: rst_n
  falls at 1 ps and is released at 20 ns, FREQ is written two REF periods later, the logic runs
  the whole sequence, and the run stops 0.6 µs after `locked` first rises (or at max_us). Returns
  `lock_us` (reset release to the first rise of `locked`; None if none), `criterion_us` (reset
  release to the end of the first 64 REF periods in which the model's edges and VCTRL meet the
  loop bench's lock criterion, with VCTRL averaged over each period from 16 samples),
  `close_us` (reset release to the last close before the lock), `pull_in_us` (from that close
  to the last slip before the lock, 0 without one), `band`, `code`,
  `vctrl_final` (mean at the last 64 REF edges), `ok` (locked within max_us, no hard assertion,
  vctrl_final inside the control window, `locked` still high), `log` (the event log: writes,
  STATUS changes, lock), and `errors`, `status`, `assertions`. Optional `script=` (lines
  `write T_us ADDR DATA` in hex and `kick T_us DV`, a step of all three filter nodes) and
  `after_lock_us=` (negative: run to max_us) serve relock and word-change runs.
- `run_step(folder, params, vco, cp, band, code, vctrl0, n_int, frac, phase0_s, t_stop_s)` runs
  `varsyn_step`: at t = 0 the bias is ready, en high, hold low and the PFD out of reset; vctrl0 on
  C1, C2 and C3; REF rises first at t_ref0 = 2 ns (later if the first DIV edge would otherwise
  come before t_div) and every 1/f_ref after; the first DIV edge at the PFD comes at
  t_ref0 + t_off + phase0_s, t_off = (Ioff/Idn)(code)/f_ref from the cp file; the chain's first
  cycle counts N_int, then the MASH's moduli on n_int + frac/2^20 (clocked by DIVL from its
  reset state). Returns `t`, `vctrl` (every 0.5 ns), `ref_edges`, `div_edges` (rising edges at the
  PFD), `moduli` (each cycle's count), `t_ref0`, `t_off`, `log`, `assertions`; times to 1 fs.
Each compiles its image into the folder once (reused while newer than every source) and raises
`ModelError` on a failed compile or run, a missing summary, or (run_step) a hard assertion.

Self-check (`make model-check`, part of `make test`): `tests/model/check_model.py` runs each
block alone against its equations (`tests/model/tb_blocks.sv`), rebuilds a 2 µs step run
independently from its own edges (PFD pulses from the edges, the filter by a generic matrix
exponential on a 10 ps grid, the phase by the trapezoid rule over the table; agreement within
10 µV and 0.1 ps required) and runs a cold start with the logic; all with the plan's files.
