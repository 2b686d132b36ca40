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
| `P[4:0]`, `E[1:0]` | 1.2 V CMOS | the MASH (through the kit's standard cells) → divider |
| `DIV` | 3.3 V CMOS, widened to ≥ 4 oscillator periods | divider → `pfd.div` |
| `DIVL` | 1.2 V CMOS | divider → the MASH clock and `div2` |
| `CLKOUT` | 1.2 V CMOS, 100 fF load | `obuf` → user |

## Divider program

Moduli 11 to 32 from the extended chain: `E[1:0]` = 00 runs cells 1 to 3 (moduli 8..15), 01 runs
cells 1 to 4 (16..31), 11 runs cells 1 to 5 (32..63); the modulus is 2^n + Σ P[i]·2^i over the n
cells that run. The MASH (`rtl/mash111.sv`) decodes N_int + y into `P` and `E` and clocks on DIVL.
