# Design failures

Each design failure met while building Varsyn, with its cause and fix, newest last. Figures name
the run that showed them.

## MASH and its co-simulation glue (rtl/mash111.sv, benches/lib/mash.py, benches/behavioural/)

- **Power-on reset missed at time 0.** The d_cosim wrapper held reset as a level set at time 0;
  the flip-flops' `negedge` sensitivity never saw it, so the modulator ran from X and logged `x`
  moduli (wrapper alone in Icarus). Fix: the wrapper's power-on reset makes a real falling edge at
  1 ps.
- **Empty modulus log.** Icarus 13 compiles `$fstrobe` with function-call arguments but refuses
  it at run time ("only simple signals ..."), inside ngspice too, and writes nothing. Fix: the
  wrapper logs plain nets (a wire decodes the modulus from P/E).
- **Two Icarus models in one deck.** A second `ivlng` d_cosim instance fails ("This VVP simulation
  has already run and can not be reused") and ngspice crashes (exit -11). Fix: one Icarus model a
  deck (the MASH); the behavioural divider runs by Verilator (`ngspice vlnggen`).
- **Two d_cosim instances, default `irreversible=1`.** "Duplicate value 1 in cm_irreversible()"
  and a crash (exit -11) when the behavioural loop starts. Fix: the divider's d_cosim model sets
  `irreversible=2`.
- **Divider counted unknown program pins at start.** The behavioural divider, preset to count 7,
  read P/E as 0 (modulus 8) before the MASH's outputs had come through, gave a DIV edge at
  0.26 ns and an initial phase error of -4.4 ns instead of +1 ns (behavioural loop, tt, first
  0.7 us run). Fix: the first cycle's modulus is a parameter (N_int) and the divider reads P/E
  only at the edge that ends a cycle, as the chain does (top/divider.sp).

## Divider chain (blocks/div23cml.sp, blocks/div23.sp, top/divider.sp, benches/divider.py)

- **Extended cell re-enabled a period late.** The first enable scheme froze a switched-off cell with
  fo = mo = 1 and released it on any clock-high phase: 31 → 32 counted 16 (latch-level model of the
  chain). Cause: the release edge was one clock period of that cell away from where a running cell
  is. Fix: a cell off is held in the state a running cell has in the clock-high phase in which it
  samples p (q1 q2 q3 q4 = 0 0 1 0), and `e` is retimed by a latch open only in that phase
  (ck high and mo high), the phase in which p is sampled (DR7).
- **MASH clock on the DIV edge would corrupt the running cycle.** The cells sample P and E from 1.6
  periods before to 5.2 periods after DIV's rising edge (model); P changed 4 or more periods after
  that edge miscounted. Fix: the MASH clocks on the rising edge of DIVL, the end of the widened
  pulse, after the last sample; its word applies to the next cycle.
- **Avalanche in the CML cell's current sinks.** The vref, follower and p-converter sinks ran at
  Vce 2 to 2.8 V, over BVceo (1.7 V); their avalanche base current flowed back into ib and every
  mirror ran 25% high (div23cml alone, tt). Fix: a kit resistor in series with each such sink
  (1 to 1.5 V drop), Vce near 1.3 V.
- **p converter never pulled pn down.** An hv cascode with its gate at vddl left the npn sink
  saturated; with p = 1 pn stayed above vref and the cell never divided by 3 (div23cml alone, tt,
  5.5 GHz). Fix: the lv switch sits under the sink's emitter resistor and sees at most 0.2 V.
- **CMOS cell stuck at 1.375 GHz.** Clock-phase inverters of 0.5/1 um gave 150 ps edges into ten
  transmission-gate halves; cell 3 never toggled in the chain at 5.5 GHz (tt). Fix: 2/4 um.
- **CML-to-CMOS converter lost the clock.** A 10 um hv PMOS pair steered 60% of its tail (0.18 to
  0.81 V) and the inverters after it reached only 0.66 V, 34% duty; cell 3 stopped (tt, 5.5 GHz).
  Fix: a 20 um pair (90% steered), an n-strong first inverter (threshold at mid-swing), a 2/4 um
  driver: 48% duty.
- **Two DIVL pulses a cycle.** The widening flop sampled mo3 on the rising ck3 edge, but mo3 rises
  270 ps after the falling edge and lost the race; DIVL pulsed twice a cycle and the sequencer
  toggled twice, so the alternating bench ran one modulus. Fix: a latch open while ck3 is high.
- **Bench operating point.** With the sequencer's clock live at the operating point, the solver's
  swings of DIVL toggled P/E and the DC point diverged (NaN). Fix: the sequencer's clock is gated
  off for the first 0.5 ns; ptat's own operating point seeds the deck (.nodeset); floating npn
  emitters under open switches got 100 kOhm bleeds.

## Ring oscillator (blocks/vco.sp, benches/vco.py)

- **Ring latched.** Three CML pairs, each taking its output from the opposite collector, are three
  buffers: stage 1 sat with c1p at vdd and nothing moved (scratch transient, tt). Fix: stage 1 is
  fed crossed (e3n on the side that pulls c1n), the loop's one inversion.
- **Bias line left open.** The ib diode was drawn on net `ib` and the mirrors on a net `vbi` that
  nothing drove; the swing reference came out at 0.95 V instead of 0.4 V (scratch op, tt). Fix:
  one net, `ib`.
- **Replica out of range.** With the PMOS share of each load cut to a quarter (rppd at 4/3 of
  Vsw/Itail), vg reached the amplifier's floor at vctrl = 2.3 V, the replica sat 75 mV short and
  Kvco/f fell to 4.8 %/V (scratch sweep, tt). Fix: the PMOS carries half the load (rppd at
  2 Vsw/Itail), vg stays 1.3 to 1.8 V.
- **Bank bits out of order.** Pull-ups on the off bits' bottom plates: a 10 um PMOS added its
  channel (7 fF) to an LSB of 12 fF, a 0.4 um one added 60 uS of loss at 3 GHz; either way band 16
  ran faster than band 15 (scratch sweep, tt: 2.54 against 2.31 GHz, then 2.67 against 2.74). Fix:
  no pull-up; the off plate sits at 0 V through the switch's leakage, its swing under 0.3 V.
- **Tail mirror 7 % high and slow.** The PMOS copy into the diode-connected tail reference ran at
  2.2 V drain-source against its diode's 1.2 V, and the diode's line (2.2 kohm, 0.5 pF) settled in
  0.5 ns after the kick: 0.7 % frequency error 1.2 ns after start (bench, tt). Fix: the reference
  npn takes the copy at its collector and a follower drives the line (the copy's Vds within
  0.2 V of the diode's), settled within a period.
- **Replica loop slow.** 0.5 pF on vg and 40 uA in the amplifier put a pole near 30 MHz in the
  tuning path; a vctrl step took 10 ns to settle (scratch transient, tt). Fix: 60 fF and 80 uA,
  settled in about 1 ns.
- **Bench operating point.** Every transient's operating point took about 1000 Newton iterations
  (gmin stepping: ptat, the level shifters and the divider latches are bistable), 5 s a point;
  at ff the plain op failed outright (timestep too small in ptat's XQB). Fix: the corner's first
  op retries with gmin stepping, and its node voltages are the .nodeset of every later point
  (14 iterations).
- **Not fixed: Kvco/f differs between bands.** 11.8 %/V in band 0 against 16.9 %/V in band 15
  (local slopes, bench, tt, before the last trim of Rt): the bank-off bands keep a share of delay
  that does not scale with current. Possible fix: let b3/b4 switch part of Rt (a per-band slope
  trim), or leave the residue to the pump table.

## Bias and output buffer (blocks/ptat.sp, blocks/obuf.sp, benches/ptat.py, benches/obuf.py)

- **Bias stalled half-started.** The first start-up sensed the core by its NMOS gate line (ng): the
  supply ramp's kick left ng at 0.87 V with no current in the core, the sensor read "running" and
  released the kick; only the Vbe/R loop ran (`ptat` bench, tt, start_ok = 0). Fix: the start-up
  senses current, through PMOS copies of both loops into NMOS diodes in series; it releases only
  when both loops conduct.
- **Bench stalled on idle loads.** With 20 ns steps the start-up transient stopped ("timestep too
  small") on the npn13G2 load diodes when en switched the outputs off or on at -40 C and at ss.
  Fix: gentler off-switches in the bias (W/L 0.5/4) and at most 5 ns steps in the bench.
- **Relaxation oscillator in the buffer.** Weak cross-coupled inverters between the two paths'
  first stages, whose inputs are self-biased through rhigh, formed a Schmitt trigger with an RC
  loop: the output ran near 2 GHz on its own, not locked to a 1.75 GHz input (tt). Fix: no latch
  on a node inside a self-bias loop.
- **No gain at ss, -40 C, 1.14 V.** AC-coupled trip-biased lv inverters behind the npn pair had
  Vtn + |Vtp| near vddl: stage gain below 1 at 3.5 GHz, no output at 4.4 GHz (cold_low). A latch
  at the second stage then held it stuck. Fix: split-gate class-AB stages (separate coupling
  capacitors, PMOS gate from a replica current) and a driver self-biased from `out` (a duty loop).
- **Buffer's npn saturated hot.** With 400 ohm loads the on-side collector sat 0.57 V below its
  base at ss (125 C): input capacitance 29 fF against 9 fF at tt (`obuf` bench, ss). Fix: loads
  320 ohm from a 240 ohm common drop: Vbc <= 0.31 V at ss, Vce <= 1.47 V at ff.
- **Duty read before it settled.** The driver's duty loop needed about 25 ns with 27 kohm; the
  first bench runs (40 cycles) read 61-66 % at cold_low. Fix: 11 kohm (about 9 ns), at least 18 ns
  a run, duty over the last 16 cycles, and `duty_settle_pct` printed.
