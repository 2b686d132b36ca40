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
| `ib_div` | PTAT | 100 µA (50 µA into each of the two `div23cml` cells, which share the net) | `div23cml.ib` ×2 |
| `ib_buf` | PTAT | 50 µA | `obuf.ib` |

## Signal levels

| signal | level | driver → load |
|---|---|---|
| REF | 1.2 V CMOS, 125 MHz | off-chip (bench: 50 Ω source, 100 ps edges, through a kit buffer) → `ls` |
| `pfd.ref`, `pfd.div`, `pfd.en`, `cp.c0..c3`, `cp.en`, `lf.hold/holdb`, `vco.b0..b4` | 3.3 V CMOS | `ls` (or the divider's 3.3 V output for `div`) |
| `pfd.up/upb/dn/dnb` | 3.3 V CMOS, complementary | `pfd` → `cp` |
| `vco.vctrl` | 0 to 3.3 V; control window 1.0 to 2.3 V | `lf` |
| `vco.ckp/ckn` | CML differential from emitter followers: common mode near `vdd` - 1.0 V, at least 0.3 V single-ended swing | `vco` → `div23cml` (cell 1) and `obuf` |
| `div23cml.fo/fon` (cell 1) | CML, as `vco.ckp/ckn` | cell 1 → cell 2 |
| `div23cml.mo/mon`, `div23cml.mi` | CML at collector level (high `vdd`, low `vdd` - 0.35 V), unbuffered; `mi` is single-ended and active low | cell 2's `mon` → cell 1's `mi`; cell 3's `mo` → the converter in `top/divider.sp` → cell 2's `mi` (low `vdd` - 0.5 V) |
| `div23cml.p` | 1.2 V CMOS, converted inside every instance | the MASH (through kit standard cells) → cells 1, 2 |
| cell 2's `fo/fon` → cell 3's `ck` | CML → 1.2 V CMOS in `top/divider.sp` (follower, hv PMOS pair into 5.5 kΩ, lv inverters) | at most 5.5 GHz / 4 |
| `P[4:0]`, `E[1:0]` | 1.2 V CMOS | the MASH (through the kit's standard cells) → divider |
| `DIV` | 3.3 V CMOS, widened to ≥ 4 oscillator periods (5.7 in the divider bench at tt: cell 3's `mo` or-ed with itself held to the next rising edge of cell 3's clock), through `ls` | divider → `pfd.div` |
| `DIVL` | 1.2 V CMOS, the complement of the widened pulse: rises when DIV's pulse ends | divider → the MASH clock and `div2` |
| `CLKOUT` | 1.2 V CMOS, 100 fF load | `obuf` → user |

## Divider program

Moduli 11 to 32 from the extended chain: `E[1:0]` = 00 runs cells 1 to 3 (moduli 8..15), 01 runs
cells 1 to 4 (16..31), 11 runs cells 1 to 5 (32..63); the modulus is 2^n + Σ P[i]·2^i over the n
cells that run. The MASH (`rtl/mash111.sv`) decodes N_int + y into `P` and `E` and clocks on the
rising edge of DIVL.

DIV is retimed on the ring's clock: its rising edge follows one rising edge of `ckp`/`ckn` by a
fixed delay whatever the modulus or the chain length (`top/divider.sp`), and it stays high 4 or 5
oscillator periods. DIVL is in phase with DIV and leads it by about one level-shifter delay.

Timing (cycle k runs from DIV's rising edge k to edge k+1; `top/divider.sp` states it beside the
circuit):
- The cells decide cycle k's count in the ten oscillator periods before DIV edge k: cell 5 about 9
  periods before the retiming clock edge, cell 4 about 5, cells 3, 2 and 1 about 3, 2 and 1.5
  before it (a cell samples in the clock phase in which its modulus output is high; cells 4 and 5
  retime `E` in that phase, and a cell held off samples `E` in every such phase).
- So the MASH, clocked on DIVL's rising edge k, writes the word for cycle k+1: every sample of
  cycle k is over, and cycle k+1's first sample is N_k - 5 periods after the retiming edge for a
  four-cell cycle k+1 (N_k - 9 for five cells, N_k - 3 for three), less DIV's own delay.
- **Window**, in oscillator periods from DIV's rising edge k at the PFD, after a cycle of 11
  followed by a four-cell cycle (N_int = 14, the shortest cycle in lock), at 1.875 GHz: `P` and
  `E` may change from **-2.5** periods (1.33 ns before DIV's edge, after DIVL's) and must be
  settled by **+5.3** periods (2.83 ns after DIV's edge, about 3.2 ns after DIVL's). The divider
  bench measures the last sample of the 11-cycle and the first sample of the next on transistors
  and prints the margins to these two edges (`window_open_margin_periods`,
  `window_close_margin_periods`). After a longer cycle the close moves out by N_k - 11 periods;
  before a five-cell cycle it comes 4 periods earlier (N_k >= 25 there, so at least +15.3).
- `E` steps 00↔01 or 01↔11 from one cycle to the next, never 00↔11 (the MASH's step is at most 7).
