## Why these crossings

The specification's corners pair slow devices with slow passives, hot and at low supply (ss), and
fast devices with fast passives, cold and at high supply (ff). The crossings take the pairs that
those never make, inside the specification's ranges (-40 to 125 C, vdd 3.135 to 3.465 V, vddl
1.14 to 1.26 V):

- `cold_low`, slow devices cold at low supply: base-emitter voltages and MOS thresholds at their
  highest against the least supply (headroom of every cascode and npn13G2 stack; the CML-to-CMOS
  converters' swing). It is also a corner of `signoff/review.toml`, so CI runs it too.
- `ff_hot_low`, fast devices hot at low supply: the most leakage (the held filter, the disabled
  pump, the off bank plates), the lowest base-emitter voltages, so the largest PTAT currents and
  power, against the least supply.
- `ss_fast_rc` and `ff_slow_rc`: devices and passives come from separate process steps and need
  not track. Each keeps the temperature and supply of the specification's corner of its devices
  (ss: 125 C, 3.135 V; ff: -40 C, 3.465 V) and takes the other extreme of R and C. Low R and C with
  slow devices raise the bias currents and the ring's speed against the slowest devices and the
  least headroom; high R and C with fast devices lower the bias currents and the ring's speed
  against the fastest devices and the largest collector-emitter voltages.

## Findings

- **Output buffer, mended.** At `ff_hot_low` it took 10.11 mW (limit 10): its tail and replica
  currents follow ib_buf, a PTAT current that fast rppd at 125 C raises to 137 % of nominal. The
  tail is now 30 units: 9.69 mW there; the review corners were run again (8.10 mW tt, 7.94 ss,
  8.62 ff, 5.75 cold_low; duty 48.5 to 49.9 %). The table holds the run after the change.
- **Bias block's start-up, recorded for the lead (not mended).** At `ff_slow_rc` the hold bench
  and the pump bench find no operating point: every search (gmin, source stepping, transient
  operating point) stops in ptat's loop ("timestep too small" at XQB). ptat alone converges there
  and meets its rows (start-up 25.7 ns). In scratch operating points of the hold deck at
  `ff_slow_rc`, the start-up without its NAND and inverter (sense node on the switch), without
  any kick, or with a trickle resistor into the core all converge by gmin stepping; the NAND kick
  fails, and removing the pump's hint (as done in both benches) is not enough there. The mend is
  a start-up whose loop gain stays bounded, or a power-up start of these two benches as the
  divider and loop benches do; neither was built, because each needs the bias, pump, buffer and
  hold benches run again at every review corner, and the core time went to the crossings.
- **Ring, recorded for the lead.** At `ss_fast_rc` every row is met (range 1.369 to 4.577 GHz,
  overlap 70.3 %, power-up against operating point 0.007 %), and at `ff_slow_rc` too (1.126 to
  5.635 GHz, overlap 65.1 %). At `ff_hot_low` the oscillator bench
  finds no operating point: its plain, held and supply-sweep-guided attempts all fail, the last
  cut at its 90 s limit; the bias block's start-up kick is the first suspect (it stops other
  benches' operating points at `ff_slow_rc`, above).
- **Divider (the three-CML-cell chain with DIV retimed), recorded, not mended.** At `ss_fast_rc`
  (ring 4.710 GHz, source 4.946 GHz) the ring-clocked deck counts right, but the deck clocked 5 %
  above the ring counts one cycle 16 where 15 was commanded (1 of 22 wrong); DIV's delay spreads
  over 0.542 oscillator periods and DIV is high for 3.84 periods there. At `ff_hot_low` (ring
  5.574 GHz) and `ff_slow_rc` (6.308 GHz) every count is right (0 of 23, 0 of 26), spreads 0.175
  and 0.061 periods. The program window's margins and the return slack are met at every
  crossing. DIV's spread and width miss the review rows at the review corners too
  (`signoff/pending`); the miscount at `ss_fast_rc` is new and stands in `signoff/pending`.
- **Not run here.** Nothing: `make crossings` ran every bench at every corner of the file. The
  hold bench at `ff_slow_rc` stops at its first time point (the bias block's start-up, above),
  the pump bench there stops at its time limit, and the oscillator bench at `ff_hot_low` finds no
  operating point: each stands in `signoff/pending`.
- **Thin margins.** `bias_start_fast` 29.25 ns at `ss_fast_rc` (limit 30); `bias_power`
  1.481 mW at `ff_hot_low` (limit 1.5); `ib_div` reaches 137 % of nominal at `ff_hot_low`
  (137.3 uA), which the divider's tails and converters see.
