# Attempts: DIV's delay spread at the PFD's pin

Rows (signoff/review.toml, schematic): `divider_delay_spread` (bench `divider`, moduli 25 to 32
with the ring near 3.5 GHz) and `divider_channel_delay_spread` (bench `divider_channels`, 11 to 18
near 1.875 GHz and 17 to 24 near 2.5 GHz), each at most 0.02 oscillator periods. The delay is
DIV's rising edge at the PFD's pin less the last ring edge before the DIV latch's output rises.
Earlier attempts, with DIV taken through `ls`, are in the attempts on the divider's counts.

## One converter from the DIV latch to 3.3 V

1. `divider_c2h` in place of the 1.2 V converter, the two drivers and `ls`: an hv PMOS pair fed
   through followers steers a 150 µA tail into hv NMOS diodes, mirrored 1:2 both ways onto a
   push-pull node, and a 1/2 µm inverter drives the pin. Scratch deck of the converter alone
   (ideal CML input at 5.9 GHz, tt): rise delay 400 ps, and 397.4 ps after a low phase of four
   periods against 400.1 ps after longer ones. In the divider bench's source deck (scratch,
   5.93 GHz, tt, 08:41 UTC) the latch-to-pin delay was 514 ps after four periods low and 524 ps
   after longer ones, and DIV was 3.72 periods wide: the converter did not settle within four
   periods at the ring's top rate.
2. The pull-down mirror 1:3, the inverter's PMOS 4 µm, the tail 200 µA, the pair 15 µm and its
   followers at 100 µA. Converter alone at 3.5 GHz (286 ps period), scratch: rise delay 246.5 to
   246.7 ps at tt; at ss 330.6 ps after four periods low against 332.7 ps after longer ones
   (0.007 periods). This is the design in the tree.
3. The divider bench with the ring near the channel, `signoff sim signoff/review.toml divider
   --corner tt` at commit 60cb3a7 (09:18 UTC). The bench outlasted its 20 minutes after
   `ch1875` and `ch2500` had finished, and their figures were read from their decks with the
   bench's own functions: ring at 1.8868 GHz, 9 cycles of 11 to 18 counted right, spread
   0.0022 periods (1.15 ps); ring at 2.4577 GHz, 9 cycles of 17 to 24, spread 0.0025 periods
   (1.02 ps); time step at the edges 10 ps. In both the first counted edge is the outlier (the
   ring still settling after its start), and the others lie within 0.5 ps.
4. The main decks with `ch3500`, the bench run by hand with signoff's environment at one job
   (`SIGNOFF_CORNER=tt ... VARSYN_JOBS=1 python3 benches/divider.py main`, 09:39 to 09:59 UTC,
   commit 24fcf30, schematic): ring at 3.6230 GHz (band 6 at 1.65 V, 3.5 % above the channel),
   10 cycles of 25 to 32 counted right, spread 0.0053 periods in the local period of each edge.
   The local period moved by 0.2 % from cycle to cycle with the ring's own wobble, which that
   conversion added to the divider's delay; the bench now divides by the deck's median period.
   Read that way from the same decks: 0.0017 (1.875 GHz), 0.0019 (2.5 GHz) and 0.0026 periods
   (3.5 GHz, 0.71 ps) at tt.

5. The channel decks clocked by a differential sine at the channel's exact frequency through the
   ring's 50 Ω, at the levels that the ring deck measures (common mode and swing of ckp; the
   channels group takes them from a table of the ring deck's runs), in place of the ring in a
   band near the channel with its bias. The run length needs no margin for a ring below its
   channel. A first try at 16 ps at most stopped ch1875 at 37.3 ns with "timestep too small"
   (the DIVL converter's follower sink, its npn13G2 self-heating node at NaN; `signoff sim
   signoff/review.toml divider_channels --corner tt`, commit 9897a5f, 14:35 UTC), so the decks
   stay at 10 ps at most. Commit 8b53dc5, the same command (14:38 UTC, the circuit of commit
   b61881a, schematic): 17 cycles counted right, spread 0.0019 (1.875 GHz) and 0.0015 periods
   (2.5 GHz), narrowest DIV 4.46 periods, window margins 0.52 and 1.06; cpu_minutes 8.93
   (ch1875 248 s, ch2500 275 s). ch3500 in the main group at tt and ff (commit 9897a5f,
   14:24 UTC): spread 0.0031 and 0.0034 periods, 209 and 206 s.
6. The circuit of commit e4c3fdd (the DIV converter's rtf follower back at 100 µA) with the
   ring's levels of every corner in the bench, `VARSYN_JOBS=2 signoff sim signoff/review.toml
   divider_channels --corner C` (one job at ff, ss and cold_low), commit 3ef3476, schematic:
   - tt (15:00 UTC): 17 cycles right, spread 0.0020 (1.875 GHz) and 0.0015 periods (2.5 GHz),
     narrowest DIV 4.34 periods; window: last sample +2.46, DIVL +6.80, first sample +11.04
     (margins 0.54 and 1.04); cpu_minutes 7.84 (ch1875 218 s, ch2500 240 s). ch3500 in the
     main group (attempt 12 on the divider's counts): 0.0028 periods.
   - ff (15:00 UTC): 17 cycles right, spread 0.0039 and 0.0026 periods, narrowest DIV 4.31;
     window +2.61, +6.83, +11.10 (margins 0.39 and 1.10); cpu_minutes 8.18. ch3500 0.0026.
   - cold_low (15:04 UTC): 18 cycles right, spread 0.0096 and 0.0146 periods, narrowest DIV
     4.40; window +2.28, +6.83, +11.09 (margins 0.72 and 1.09); cpu_minutes 8.18. The spread
     is the first DIV edge after `go` (653 ps at 2.5 GHz, then 649 and 647.5 ps within 0.1 ps
     on), the chain still settling from the start-up state. ch3500 0.0060.
   - ss (15:03 UTC): ch1875 stopped with "timestep too small" at its last point (77.7 ns, a
     whole number of 10 ps steps, cell 1's tail npn); the channel decks now end half a step
     later (commit 8102fcc). Rerun (15:13 UTC): 17 cycles right, spread 0.0080 and 0.0027
     periods, narrowest DIV 4.41; window +2.23, +6.75, +10.96 (margins 0.77 and 0.96);
     cpu_minutes 7.89. ch3500 0.0036.
   - tt, ff and cold_low again on the bench of commit 8102fcc, one job each (15:13 to 15:26
     UTC): the same counts, spreads, widths and window figures; cpu_minutes 8.18, 7.48, 7.44.

## Resolution

The channel deck `ch1875` at tt was run a second time at half the time step (5 ps at most) and a
tenth of reltol (1e-4): `DIVIDER_FINE=1` with the bench's `start_state` and `run_deck` called for
that deck alone (09:36 to 09:53 UTC, commit 24fcf30, the circuit of 60cb3a7, schematic). Against the
normal deck (10 ps, reltol 1e-3, the signoff run above) each of the ten DIV edges' delays moved by
0.15 to 0.33 ps, the ring ran 0.14 % faster (1.8895 against 1.8868 GHz), and the spread went from
0.0022 to 0.0019 periods. The edge-time error of the normal deck is therefore taken as 0.33 ps:
0.0006 periods at 1.875 GHz, 0.0008 at 2.5 GHz and 0.0012 at 3.5 GHz.

The source-clocked ch1875 at tt was run the same way (`DIVIDER_FINE=1`, 5 ps at most, reltol
1e-4, the bench's `start_state` and `run_deck` for that deck alone, the ring's levels of the
bench's table; 15:04 to 15:12 UTC, commit 713298f, schematic). Against the normal deck of
attempt 6 each of the ten DIV edges' delays moved by 0.06 to 0.21 ps, and the spread went from
0.0020 to 0.0019 periods. The edge-time error of the source-clocked decks is taken as 0.21 ps:
0.0004 periods at 1.875 GHz, 0.0005 at 2.5 GHz and 0.0007 at 3.5 GHz.
