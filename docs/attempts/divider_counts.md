# Attempts: divider counts, DIV's delay spread and the program window

Rows (signoff/review.toml, bench `divider`, schematic): `divider_counts` (no wrong count for 11,
15-16-15, 31-32-31 on successive cycles and 32, clocked by the ring at its absolute maximum and by a
source 5 % above it, and 11-16-11 at 1.875 GHz) and `divider_return_slack`; the bench also prints
DIV's delay spread (DR16), the program window's margins (DR22) and the divider's power, which the
retimed chain's rows judged (`divider_delay_spread`, `divider_window_open`, `divider_window_close`,
`divider_power`). Each attempt names its run.

## Before the ring clocked the bench (fixed 5.5 GHz source)

1. First design (cells 1 and 2 in npn13G2 CML with two levels of series gating, sinks degenerated
   by rppd; CML-to-CMOS converter for cell 3's clock in the divider's top level). `signoff sim
   signoff/review.toml divider --corner ss`: wrong counts in 3 of 3 cycles (17/14 counted for
   16/15), 11 counted as 21; return slack 290.8 ps but the chain miscounting. cold_low: no DIV
   edge; cell 2's `mon` swung 45 mV. tt and ff: 0 wrong counts.
2. npn diodes in place of the sinks' series resistors, and a converter with NMOS diode loads and a
   current-mirror output stage. Scratch run of the bench at cold_low: still no DIV edge; at tt 11
   was counted as 7.98/14.01 on alternate cycles. Reverted.
3. DIV retimed on cell 3's clock. `signoff sim ... divider --corner tt`: 11 counted as
   11.94/10.06, 15/16 as 14.90/16.10. Reverted.

## With the ring in the bench

4. DIV retimed by a CML flop on the ring's clock from cell 2's modulus output (its rise), widened
   by a half-rate flop; converters with tail-independent swing (current steered into NMOS diodes,
   mirrored to a push-pull output at vddl); DIVL the complement of the widened pulse. Bench at tt
   (14:07 and 14:17 UTC, ring 5.26 GHz): 11 divided as 22 (a net-name collision left cell 2 without
   its modulus input; fixed), then, in a scratch run of the window deck at 4.4 GHz, cell 2's
   modulus rise came 0.65 period after its clock edge and the flop took it one edge late.
5. Retime from cell 2's modulus fall (two half-rate flops, mo2d and mo2dd, their OR 4 to 5 periods
   wide), one retime flop, DIVL in phase with DIV. `signoff sim signoff/review.toml divider
   --corner tt` (14:46 UTC): count_errors 0 of 29 cycles (ring 5.256 GHz, source 5.519 GHz,
   1.875 GHz), div_delay_spread_periods 0.0443 (the retime slave's delay moved 3 ps with the
   chain's state), return_slack_ps 140.9, power_mw 14.88.
   Scratch runs (ideal 100 uA bias, source clock, tt): 11 divided as 22 from 5.5 GHz up (cell 2's
   modulus return fo2 -> ck3 -> mo3 -> mi2 took more than 4 periods); after the converter and
   mi2 speed-ups (see "Design failures", divider chain) 11 is right at 5.52 GHz with 0.1 period of
   margin and still divided as 22 at 6.0 GHz.
6. A second retime flop (one period later), DIV converter at 200 uA. `signoff sim
   signoff/review.toml divider --corner tt` (15:08 UTC, ring 5.238 GHz, source 5.499 GHz):
   count_errors 0 of 30, div_delay_spread_periods 0.0235 (ring deck 0.0189; the retime edge's own
   delay is now constant within 0.3 ps, the rest is the 730 ps path from rt through the DIV
   converter and ls to the PFD, which moves by about 4 ps with the chain length and the bias's
   settling), window samples at -2.92 and +5.80 periods, return_slack_ps 140.7, power_mw 14.88.

7. The same design with the ring pulled from the oscillator's branch (top band 3.68 GHz at ss),
   `signoff sim signoff/review.toml divider --corner X`:
   - ss (15:19 UTC): ring 3.959 GHz, source 4.157 GHz; count_errors 1 of 31, the one in the
     window deck's cycle across its 4.4 to 1.875 GHz switch (a bench fault, fixed after this run:
     such cycles are not counted); div_delay_spread_periods 0.0192, window samples -3.54 and
     +5.55 periods (margins 1.04 and 0.25), return_slack_ps 38.8, power_mw 14.2; cpu_minutes
     14.22.
   - ff (15:29 UTC): ring 7.586 GHz, source 7.965 GHz; count_errors 1 of 29: after the start the
     chain sat in a 16/6 pattern on modulus 11 at 7.59 GHz (cell 2's modulus return), and left it
     once the modulus changed; div_delay_spread_periods 0.9602 (that pattern), window margins
     0.05 and 0.62, return_slack_ps 265, power_mw 15.98; cpu_minutes 21.30.
   - cold_low (15:47 UTC): ring 5.239 GHz; the ring deck counted 5 of 5 cycles wrong (DIV edges
     missing), the source deck at 5.50 GHz gave one DIV edge, and the window deck miscounted one
     cycle of 11 at 4.4 GHz; the bench stopped (fixed since: a deck without DIV edges counts
     every commanded cycle wrong); cpu_minutes 17.08. The converter's swing was not the cause:
     ck3 swung 0.04 to 0.90 V and cell 3 toggled.

   - tt (16:03 UTC): ring 5.608 GHz, source 5.888 GHz; count_errors 4 of 27 (ring deck: 16
     counted 20, 31 counted 27 twice, 32 counted 36); the source deck's two cycles of 11 stepped
     the sequencer twice and went uncounted (the bench checks the table's order since this run);
     div_delay_spread_periods 0.025 (ring deck 0.0171), window margins 0.42 and 0.50,
     return_slack_ps 140.7, power_mw 14.89; cpu_minutes 14.21.

   - ss again (16:17 UTC, with the order check): the same waveforms counted right (30 of 30);
     the bench printed count_errors 7 from its own order check, which took the held first entry
     for a missing one (fixed in the next commit); div_delay_spread_periods 0.0192, window
     margins 1.04 and 0.25, return_slack_ps 38.8, power_mw 14.2; cpu_minutes 12.59.

   - ss (16:30 UTC, order check fixed): count_errors 0 of 30 (ring 3.959 GHz, source 4.157 GHz,
     1.875 GHz), div_delay_spread_periods 0.0192, window margins 1.04 and 0.25, return_slack_ps
     38.8, power_mw 14.2, div2_errors 0; cpu_minutes 14.19. Every divider row met at ss.

## Still open

- Counts at the new ring's absolute maximum: the CMOS return path of cell 2 (converter 150 ps,
  cell 3's latch 320 ps, mi2 190 ps at tt) fits four oscillator periods only up to about 5.5 GHz
  at tt. A faster ring (top band 3.68 GHz at ss, so about 6 GHz at tt) needs a shorter return: a
  third CML cell moves the crossing to a quarter of the rate again (about 2 mW more, so the
  divider's 15 mW needs other savings), or a faster CMOS cell 3.
- DIV's delay spread: 0.017 to 0.019 periods in the ring decks, 0.019 to 0.025 in the source
  decks; what is left is the 730 ps path from the retime flop through the DIV converter and ls
  to the PFD (4 ps with the chain length and the bias's settling in a 100 ns run). A retime
  closer to the PFD, or a stiffer bias for the DIV converter, are the next steps.
- The bench's cost: 12.6 to 21.3 core-minutes a corner against its 3-minute share; most of it is
  the 27 ns supply ramp (a DC operating point fails) and the ring at 25 steps a period.

## The first retimed chain, set aside (2026-12-20)

The retimed chain of the attempts above (DIV taken from cell 2's modulus edge and retimed on the
ring's clock, DIVL in phase with DIV, the converter whose swing does not follow the tail) was
merged and run whole once: `bash .ci/run` on a clean clone, 2026-12-20 from 17:12 UTC (schematic).
Its divider bench gave tt 9 of 27 counts wrong, ss 0 of 30 (every divider row met at ss), ff 6 of
29, cold_low no figure (bench stopped); cpu_minutes 15.3 to 20.1 a corner. The loop bench's
whole-IP run at tt then counted every cycle one cycle late against the MASH's log (8 of 10 counts
wrong, each count the one asked a cycle earlier; the likely cause, not checked, is that the MASH
clocked on the new DIVL edge applies its word a cycle later than the run's check assumes), its
first phase error was -4.8 ns instead of
+0.25 ns, and the ring was pulled to 3.343 GHz (4.4 % low): `loop.locked` 0 at tt, a row that the
first chain meets. The first chain (attempt 1) therefore stayed in the tree then; the retimed chain
waited until the loop bench, the model's divider and the MASH's contract followed its DIV and DIVL
timing (the three-cell chain below, in the tree since 2026-12-21). Its design is described in the failure notes ("Divider chain").

## Three CML cells (the chain in the tree from this attempt on)

8. Cell 3 in CML (`div23cml_core`, half current, no bias diode of its own), so the crossing into
   CMOS sits after cell 3, where cell 3's modulus return (fo3 -> ck4 -> mo4 -> mi3) has eight
   oscillator periods; DIV taken from cell 3's modulus output by one CML latch open while fo2 is
   high (its edge on a rising fo2 edge, so on the ring's clock); DIVL the complement of DIV's
   pulse, as in the first chain (the MASH's latency unchanged: a word clocked on DIVL after DIV's
   edge k sets the cycle from DIV's edge k+1); the converters of attempt 4 (swing independent of
   the tail) for fo3 -> ck4 and for DIV. The cell 1 the ring sees is the first chain's, so the
   ring's load is unchanged. Bench runs by hand with the corner's signoff header and the cells
   concatenated (`/tmp/s2x/run.sh CORNER`, the bench of commit 5568f29, supplies ramped in each deck):
   - tt (19:52 UTC): ring 5.655 GHz, source 5.938 GHz, window deck 4.4 and 1.875 GHz:
     count_errors 0 of 30, return_slack_ps 320.6, power_mw 17.88, div_delay_spread_periods
     0.155 (the first cycles after the bias's start, and `ls`'s delay after long low phases),
     narrowest DIV 4.50 periods; cpu_minutes 10.26.
   - ff (20:00 UTC): ring 7.646 GHz, source 8.028 GHz: every counted cycle right (ring 11 of 11,
     source 8 of 8, window 11 of 11); count_errors printed 5, all from the order check, which
     the old table's doubled first entry tripped (the source's first counted cycle was the second
     11); return_slack_ps 352.4, power_mw 19.35; cpu_minutes 14.63.
   - cold_low (20:18 UTC, the bench with the start-up deck, table 11, 15, 16, 15, 31, 32, 31, 32):
     ring 31 counted 23 once (15 -> 31: the released cell 4 missed its first swallow; fixed in
     the next attempt); the source deck's order check missed 15 (`go` fell after a DIVL edge,
     so the skipped first cycle was already 15: the table's first entry is doubled again).
9. Cells 4 and 5's L4 takes the E pin instead of the retimed enable; the order check drops the
   leading held entries and then wants the table in order. `/tmp/s2x/run.sh cold_low` (commit
   04ec5c6's bench and chain, 20:26 UTC): ring 5.294 GHz, source 5.559 GHz: count_errors 0 of 23,
   return_slack_ps 287.5, window: last sample +1.31, DIVL +5.69, first sample +9.62 periods from
   DIV (margins 1.19 and 0.32 against +2.5 and +9.3), div_delay_spread_periods 0.367 (`ls`),
   narrowest DIV 3.39 periods (the source deck: `ls`'s rise comes late after long low phases),
   power_mw 11.84; cpu_minutes 10.13 (ring deck 307 s for 6219 points with the machine loaded).
   - tt (20:45 UTC, the same chain and bench): ring 5.651 GHz, source 5.934 GHz: count_errors 0
     of 22, return_slack_ps 320.4, window: last sample +1.94, DIVL +6.13, first sample +10.12
     (margins 0.56 and 0.82), div_delay_spread_periods 0.149, narrowest DIV 4.50 periods,
     power_mw 17.95 (over the plan's 15 mW for the divider: the third CML cell and the DIV
     converter; the IP's 70 mW row keeps room); cpu_minutes 8.90 (ring deck 310 s, source 109 s,
     window 159 s, start-up 10 s; the machine loaded by five benches).

## The whole-IP run with this chain

`VARSYN_JOBS=2 signoff sim signoff/varsyn.toml loop --corner tt` (20:35 UTC, commit 04ec5c6):
the model stage passed (band 7, VCTRL 1.8210 V, pump code 1), and run B's start-up deck stopped at
27.91 ns with "timestep too small" at obuf's input npn (x1.xob.xq2), as a DIV edge rose; no
figure. The same start-up deck with the first chain (`top/divider.sp`, div23cml and div23 of
commit 2c92866) ran to its end (36 ns, by hand, 20:44 UTC); with this chain and 0.5 fF more on
DIV's complement it stopped at the same instant. The deck's state just before the stop shows no
runaway (obuf's npn 6.4 K over ambient, normal edges): a numerical stop of the start-up's coarse
settings (reltol 1e-3, xtrtol 7) where the chain's DIV edge meets the buffer's edges. The same
deck runs through with reltol 1e-4 or with half the time step (by hand, 21:09 UTC).

The loop bench from a copy of the tree (commit 44ceecc) whose start-up deck alone has reltol
1e-4, started by hand with the header and cells of that run (21:14 UTC, tt, schematic; not the
project's bench): `locked` 1; run B counted 10 of 10 cycles right against the MASH's log (moduli
26 to 30, the latency unchanged), 10 of 10 corrections right, the ring at the enable -0.078 % off
the channel; the ring in the IP 3.52207 GHz at VCTRL 1.7537 V in band 7 against the model's table
(oscillator bench circuit) 3.46098 GHz there, +1.77 % (the first chain's run gave +2.3 %, the
retimed chain's -4.4 %); run A's step_err_pct 35.31 (as before); power_mw 55.08; cpu_minutes 30.4.
   - ss (20:58 UTC, same chain and bench): ring 3.993 GHz, source 4.193 GHz: count_errors 0 of
     22, return_slack_ps 287.8, window: last sample +1.29, DIVL +5.64, first sample +9.58
     (margins 1.21 and 0.28), div_delay_spread_periods 0.241, narrowest DIV 4.30 periods,
     power_mw 16.89; cpu_minutes 9.11.
   - ff (20:58 UTC, same chain and bench): ring 7.640 GHz, source 8.022 GHz: count_errors 0 of
     21, return_slack_ps 352.2, window: last sample +2.34, DIVL +6.43, first sample +10.44
     (margins 0.16 and 1.14), div_delay_spread_periods 0.089, narrowest DIV 4.56 periods,
     power_mw 19.44; cpu_minutes 11.26.
   With the cold_low run of attempt 9 (same chain and bench), `divider_counts` and
   `divider_return_slack` are met at tt, ss, ff and cold_low (schematic, bench run by hand: the
   review configuration's divider bench lists no `vco` cell yet, so `signoff sim` cannot give it
   the ring).

## Still open

- DIV's delay spread (DR16): 0.09 (ff) to 0.37 (cold_low) periods against 0.02; the DIV latch is
  within 1 ps, `ls` adds the rest (see "Design failures", divider chain with three CML cells).
- The bench's cost: 8.9 to 11.3 core-minutes a corner on a loaded machine (ring deck 310 to 400
  s, about 50 ms a time point), against its 3-minute share; the 27 ns start runs once per corner
  now (10 s), the ring deck holds 25 steps a period.
- Power: 16.9 to 19.4 mW against the plan's 15 mW for the divider.

## The whole-IP run at tt with the retimed chain (run B's start-up, 2026-12-20)

- Start-up from rest with the chain of three CML cells: stopped at a 1.4e-23 s step about 1 ns
  after DIVL's first edge on Gear and trap (see "Design failures", "Run B's start-up with the
  retimed divider chain"). With the MASH held as static levels in the start-up and the start-up
  on trap (11.4 ps), `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml loop --corner tt --out
  build/signoff/loop_tt` (22:14 to 22:46 UTC, schematic; Gear tried first and fell back):
  run B's counts 10 of 10 right (moduli 26 to 30), corrections 10 of 10 right, ring at the
  enable -0.187 % from the channel, locked 1, step_err_pct 11.41, the model stage's settle
  counts 64 of 64; cpu_minutes 30.16. Signoff voided the rows for the fallback's message; the
  rerun with the trap start-up alone is in the report of this branch.

The same bench with the start-up alone on trap (MASH held as static levels), `VARSYN_JOBS=1
signoff sim signoff/varsyn.toml loop --corner tt --out build/signoff/loop_tt2` (22:47 to 23:15 UTC,
schematic): locked 1, run B's counts 10 of 10 and corrections 10 of 10 right, the ring at the
enable -0.187 % from the channel, step_err_pct 11.41, power 55.27 mW; cpu_minutes 27.37, of
which about 6.9 for the trap start-up (about 0.5 on Gear with the first chain).

## Where the three-cell chain stands

In the tree since the merge of the branch `retimed-divider` (2026-12-21). The whole CI before that
merge (`bash .ci/run`, 2026-12-20 from 22:07 UTC) ran on the first chain. The whole CI after it
(`bash .ci/run`, 2026-12-21 from 03:57 UTC, commit 1870ba2, schematic; the bench now counts the
first cycle after `go`, so 11 is counted at every corner): `divider_counts` 0 at tt, ss, ff and
cold_low, `divider_return_slack` 316.2, 282.6, 348.4, 292.1 ps, window margins met. Still open
with this chain: DIV's delay spread (0.149, 0.250, 0.094, 0.367 periods against 0.02), the
divider's power (18.10 mW at tt against 15) and DIV's width at cold_low (3.39 periods against 4);
see `signoff/pending`.

Runs of the branch's head (commit 7027bc3) after this tree's CI, 2026-12-20 (schematic):
- `VARSYN_JOBS=1 signoff sim signoff/review.toml divider --corner C` at tt, ss, ff and cold_low
  (23:22 to about 23:33 UTC): `divider_counts` 0 at every corner; `divider_return_slack` 320.4,
  287.8, 352.2, 287.5 ps; `divider_width` 4.50, 4.30, 4.56, 3.39 periods (missed at cold_low);
  `divider_delay_spread` 0.149, 0.241, 0.089, 0.367 periods (missed everywhere); window margins
  met at every corner; `divider_power` 17.95 mW at tt (missed; the row is judged at tt only);
  cpu_minutes 7.6, 8.4, 9.9, 7.8.
- `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml loop --corner C` at ss and ff (from 23:22 UTC):
  locked 1 at both; run B 0 count errors and 10 of 10 corrections right, the ring -0.013 % (ss)
  and +0.077 % (ff) off the channel at the enable, phase errors -2.04 to +0.87 (ss) and -2.11 to
  +0.85 (ff) periods; step_err_pct 12.07 (ss) and 20.08 (ff), as with the first chain; power
  49.81 and 62.38 mW; cpu_minutes 31.8 and 34.7.
With the tt run above, the three-cell chain keeps `lock_typical` and `lock_corners` met and meets
`divider_counts` and `divider_return_slack` at all four corners.

## DIV converted once at the PFD, tapered cells (issue 13)

10. The tree of commit 57d2c6d on: DIV from the DIV latch through one converter to 3.3 V, the DIV
    latch at 100 µA, its followers and the DIVL converter's at 50 µA and the DIVL converter's
    tail at 100 µA (150, 100 and 200 µA before), cells 2 and 3 tapered. The ring deck now counts
    11, 11, 16, 32, so cell 4 is released after the shortest cycle at the ring's top rate.
    - tt, `SIGNOFF_CORNER=tt ... VARSYN_JOBS=1 python3 benches/divider.py main` (09:39 UTC,
      commit 24fcf30, ring deck 11, 11, 32, a step from 00 to 11 that the MASH never makes and
      that counted 16): source at 5.9278 GHz 0 wrong of 7, ch3500 0 of 10, ret 0 of 2.
    - ff, the same command (10:16 to 10:45 UTC, commit d581092): 3 wrong of 22. Ring at 7.6585
      GHz: the 16 after an 11 counted 18. Source at 8.0414 GHz: 15 after 11 counted 11, and 16
      after 15 counted 23. ch3500 (3.2750 GHz) 0 of 9, ret 0 of 2. In the ring deck the
      sequencer's new word reached the pins at +9.2 to +9.3 periods after DIV's edge (DIVL at
      +7.27), after the next cycle's first samples: the slower DIVL path (the currents above)
      and the MASH's modelled 175 ps no longer fit 11 periods at 8 GHz. Not fixed: the DIVL
      path back at its old currents costs about 0.8 mW, and the divider stands at 14.64 mW
      against 15 at tt.
11. The DIVL path sped up only on the edges that start DIVL's rise, where the MASH clocks: DIVL
    rises when the DIV latch's rt falls, so rtf's follower sink and the DIVL converter's
    follower on rtf (the PMOS gate it discharges) went to 100 µA and the DIVL converter's tail
    to 150 µA, while the DIV latch and rtfn's sink stayed at 100 and 50 µA. To pay for it, cell
    2's tails went to 150 µA (nt 3, loads 9.2 µm, the same 0.35 V swing; its time constant
    against its half period is then cell 1's) and the DIV converter's follower on rtf, which
    times only DIV's fall, to 50 µA (commit b61881a). Bench of commit 9897a5f (channel decks
    clocked by a source, see the attempts on the delay spread), `VARSYN_JOBS=2 signoff sim
    signoff/review.toml divider --corner C --out build/signoff/div_C` from 14:24 UTC, schematic:
    - tt: ring 5.6452 GHz, source 5.9275 GHz, count_errors 0 of 22, power_mw 14.30,
      return_slack_ps 152.2, div_width_periods 4.86, div_delay_spread_periods 0.0031 (3.5 GHz);
      cpu_minutes 11.77.
    - ff: ring 7.6574 GHz, the ring deck 0 wrong of 4 (the 16 after 11 now right), but the
      source deck at 8.0403 GHz counted the 15 after 11 as 16. The chain was right: the DIV
      latch's edges were 15 periods apart, and DIV's pin edges were assigned one clock edge
      apart from them because the DIV converter's delay (rt to the pin) was 257 ps after an
      11-cycle and 325 ps after longer cycles, 0.55 periods. With the DIV converter's rtf
      follower at 50 µA its gate node had not settled after DIV's fall within 11 periods at
      8 GHz. power_mw 15.39 (ff), return_slack_ps 279.3, div_width_periods 4.79; cpu_minutes
      13.40.
    - Scratch run of the ff source deck alone with that follower back at 100 µA (a copy of the
      tree, the bench's start_state and run_deck, the ff run's ring levels and 8.0403 GHz,
      14:38 UTC): 0 wrong of 7; the converter's delay 307 ps after an 11-cycle against 345 to
      348 ps after longer ones (0.33 periods at 8 GHz). This step of the delay with the length
      of DIV's low phase is the converter's own: it is 18 ps at tt (347 against 365 ps).
12. Attempt 11 with the DIV converter's rtf follower back at 100 µA (commit e4c3fdd),
    `VARSYN_JOBS=2 signoff sim signoff/review.toml divider --corner C`, started at 14:41 (tt),
    14:43 (ff), 14:50 (ss) and 14:54 UTC (cold_low), schematic:
    - tt: count_errors 0 of 22, power_mw 14.44, return_slack_ps 152.2, div_width_periods 4.63,
      div_delay_spread_periods 0.0028, soa_warnings 0; cpu_minutes 11.71.
    - ff: ring 7.6572 GHz, source 8.0401 GHz, count_errors 0 of 21 (the converter's delay
      after an 11-cycle 0.24 to 0.33 periods short of its delay after longer cycles in the
      ring and source decks), return_slack_ps 279.3, div_width_periods 4.58,
      div_delay_spread_periods 0.0026, soa_warnings 0; cpu_minutes 15.32.
    - ss: ring 3.993 GHz, source 4.1927 GHz, count_errors 0 of 20, return_slack_ps 124.5,
      div_width_periods 4.76, div_delay_spread_periods 0.0036, soa_warnings 0; cpu_minutes
      11.82.
    - cold_low: ring 5.2902 GHz, source 5.5547 GHz, count_errors 0 of 20, return_slack_ps
      135.3, div_width_periods 4.75, div_delay_spread_periods 0.0060, soa_warnings 0;
      cpu_minutes 9.66.
    - The return slack's cost of cell 2 at 150 µA: the ret deck alone at tt with cell 2 at
      200 µA (nt 4, loads 6.9 µm) in a copy of the tree, the bench's `start_state`, `run_deck`
      and `return_slack` (15:18 UTC, schematic) gave 276.3 ps against 152.2 ps in the tree.

## The bench's cost

The two divider benches at tt after attempt 12 (commit e4c3fdd's circuit, channel decks clocked
by a source): `divider` 11.71 core-minutes (16862 points, 72591 iterations: ring 270 s, ch3500
230 s, source 110 s, ret 76 s, start-up 18 s), `divider_channels` 7.84 core-minutes (16779
points, 62256 iterations: ch2500 240 s, ch1875 218 s, start-up 18 s), 19.55 together against
11.2 for the old divider bench at tt in the last whole CI. Still open. The channel decks cannot
take a longer step (at 16 ps ch1875 went to NaN at tt), the ring deck's 3254 points at 83 ms are
now its largest run, and every channel deck holds the eight moduli that the MASH uses there.
The same two benches on commit 2d3058f, `VARSYN_JOBS=2 signoff sim signoff/review.toml divider
--corner tt` (15:22 UTC) and `VARSYN_JOBS=1 ... divider_channels --corner tt` (15:13 UTC), gave
the same figures for 10.60 and 8.18 core-minutes (18.78 together). What is left to try: one
start-up deck for both benches, and a step past 10 ps in `ch3500` (11.4 ps ran at tt and ff).
