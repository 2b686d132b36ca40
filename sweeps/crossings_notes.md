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

(Filled in from the runs: each block that stops working or misses a row at a crossing, whether it
was mended here or is recorded for the lead.)
