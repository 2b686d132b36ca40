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
- **Current sinks saturated hot; the bias collapsed.** The resistors in series with the npn sinks
  (against avalanche: vref 10 kOhm, followers 5 kOhm, p converter 30 kOhm, mi2 converter 15 kOhm,
  converter tail 5 kOhm) drop PTAT current times a resistor that is itself high at ss: at 125 C
  they left the sinks 0.3 V or less, a saturated sink's base current came out of ib, and ib_div sat
  at 0.64 V instead of 0.92 V (divider bench, ss, supplies ramped: the cells stopped). Tried: npn
  diodes in series instead (one or two Vbe; Vce 0.9 to 1.4 V at every corner by hand). Not kept:
  tried together with the converter below, whose tt counts were wrong; open.
- **CML-to-CMOS converter's swing followed the PTAT tail.** 200 uA into 5.5 kOhm gave cp 0.12 to
  0.65 V at cold_low, under the lv inverter's threshold: ck3 never toggled, cell 2's mon swung
  45 mV, no DIV edge (divider bench, cold_low). Tried: lv nmos diode loads and a current-mirror
  output stage at vddl. Not kept: cold_low still gave no DIV edge (cell 2's mon 40 mV), and at
  tt 11 counted 7.98/14.01 on alternate cycles (divider bench, tt); reverted, open.
- **Bench would not start.** The DC point of ptat with the chain diverged at ss and cold_low (NaN
  in an npn's self-heating node: ptat's XQB, or the mi2 sink). Initial conditions from ptat's own
  operating point, with the supplies up, put 1 V across unbiased emitter junctions at t = 0 and
  gave the same NaN. Fix: the bench ramps the supplies from 0 in 2 ns and starts from rest (uic).
  The clock starts at 24 ns, once ptat has settled (20 to 30 ns at ss).
- **DIV retimed on ck3 miscounted 11.** DIV = x | y (x = mo3 latched while ck3 is high) was meant
  to put DIV's edge on a ck3 edge. With cells 1 and 2 swallowing, mo3 lands at the rising ck3 edge
  and x took it one edge early or late on alternate cycles: 11.94/10.06 periods counted for 11,
  and 15/16 still read 14.90/16.10 (divider bench, tt). Reverted; DIV rises with mo3 again. A
  retime in the CML domain (a flop clocked by fo1) is the next thing to try.
- **DIV's delay followed the modulus (DR16).** DIV rose with cell 3's CMOS modulus output,
  whose edge comes either from cell 3's clock or late from cell 4's, through 1.2 V gates: 16 was
  counted 16.08/14.92 and 11 as 7.92/14.08 at 5.5 GHz (divider bench, tt). Fix: DIV is retimed
  in the CML domain by a flop on the ring's clock.
- **Retiming cell 2's modulus rise raced the clock.** The first retime flop took mo2's rising
  edge, but that edge waits for cell 2's modulus input, which returns through the CMOS cell 3:
  at 4.4 GHz mo2 rose 0.65 period after its clock edge and the flop took it one clock edge late
  (scratch run of the window deck, tt). Fix: the flop takes mo2's falling edge, which its clock
  alone sets, through two half-rate flops on fo1 (mo2d, mo2dd) whose OR is DIV's 4 to 5 period
  pulse.
- **Two nets named `em`.** The first extension flop's output and the mi2 converter's sink
  emitter shared a name: mi2 never fell, cell 2 never saw its modulus input, DIV came every 22
  periods (window deck, tt). Fix: the flop's nets are `xm`/`xmb`.
- **MASH clocked at the end of the widened pulse.** With DIV retimed from cell 2's modulus fall,
  every sample of the next cycle's word lies after DIV's edge and ends N - 4 periods later for a
  four-cell cycle: a MASH clocked 4 to 5 periods after DIV kept 2 to 3 periods (1.1 to 1.6 ns
  at 1.875 GHz) for its word. Fix: DIVL is in phase with DIV; the MASH clocks on DIV's edge.
- **Converter too slow for cell 2's modulus return.** The converter with tail-independent swing
  (current steered into NMOS diodes, mirrored to a push-pull output at vddl) took 250 to 280 ps
  from fo2 to ck3 at 6 GHz; with cell 3's latch (about 320 ps) and the mi2 converter, mi2 came
  after cell 2's modulus phase had ended and 11 was divided as 22 (scratch runs, tt, ideal
  100 uA bias). Fix, in part: the PMOS pair 20 to 10 um (half the gate for the followers), 1:2
  output mirrors, no inverter between the converter and cell 3, the mi2 converter at 200 uA into
  2.5 kOhm, cell 3's Xb3 and Xo2 wider: fo2 to ck3 150 ps; 11 right at 5.52 GHz (0.1 period of
  margin), still divided as 22 at 6.0 GHz (scratch runs, tt). Open: attempts in "Attempts:
  divider counts".
- **Window deck stopped on a NaN.** At 14 ps time steps the DIV converter's follower sink
  (npn13G2 self-heating node) went to NaN at the clock's first edge (window deck, tt). Fix: 8 ps.
- **Bench cost.** The first ring-clocked bench ran 7.9 core-minutes at tt, most of it the 27 ns
  supply ramp and ptat's start with the ring running at 50 steps a period; a DC operating point
  fails (NaN in an npn's self-heating node, also with an ideal bias). Fix, in part: 25 steps a
  period, the operating-point attempt dropped; the bench stays over its 3-minute share.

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
- **Pair over vce_max.** With a follower between stages the off pair device sat at Vce = 2 Vbe
  (1.7 to 1.9 V), over npn13G2's vce_max (1.6 V) and near BVceo; sinks and bias devices ran at 2
  to 2.5 V (design review). Fix: a cascode on each pair (base vdd - 0.3 V), the followers'
  collectors on a 100 ohm drop, a kit resistor in series with each sink and bias collector:
  largest Vce 1.54 V at ff, 1.47 V tt, 1.29 V cold_low (scratch transients of the bench circuit,
  band 0, vctrl 2.3 V and vdd).
- **Bench 12 min a corner.** Each of 133 points had its own operating point, with the level
  shifters flipped from the nodeset (about 1000 Newton iterations). Fix: one transient per vctrl
  and group of 8 bands, bands stepped by the bits through ls inside it; the operating point is at
  the group's first band only (12 iterations); one-band runs for the local slopes. tt: 7 min
  with the first cut of this bench (vco bench).
- **Local slopes from two kinds of run.** End slopes mixed a grid point (8-band run, the group's
  time step) with a one-band run, 5e-4 apart in frequency: band 31 read 7.7 and 17.2 %/V at the
  window's ends against 15.1 to 15.6 inside (vco bench, tt). Fix: both points from one-band runs.
- **Not fixed: no operating point at ss and ff.** After ptat.sp changed (09:35) Newton stops in
  ptat's XQB at ss and ff whether stage 1 is held apart or not, and after a supply sweep's nodeset
  (the sweep itself reaches vdd); each variant had worked at one corner before. Output swing at ss
  was 0.286 V (first cut); Vsw 0.67 V with the tails 12 % up (same Vsw/I) was drawn but not run.

- **Off bank plates kept the power-up charge (DR14).** An off bit's bottom plate had no DC path
  but its switch's leakage: a 1 ns supply ramp coupled the collectors' rise onto it, and 97 ns
  later b4's plate still sat at 2.79 V and b0's at 1.85 V; the reverse-biased drain junctions
  then held less capacitance and band 0 at 1.65 V ran at 4.4945 GHz against 4.2430 GHz from an
  operating point, 5.9 % fast (scratch power-up transient and vco bench, tt, first ring). This is
  the whole-IP run's 2.3 %. Fix: an rhigh pull-down from each bottom plate to vss (71 kohm on
  the two small bits down to 36 kohm on b3 and b4: tau under 7.4 ns, conductance well under the
  off junction's susceptance, so an off bit does not look on; pull-down to vss rather than a
  pull-up, so a band step leaves the plate where it was). Same transient: the plates settle to
  25 mV by 55 ns and band 0 runs 4.2465 GHz from 35 ns on.
- **Top band short at ss (DR13).** The bands were set at tt only: band 0 reached 4.601 GHz at
  2.3 V at tt and 3.334 GHz at ss (0.72x), under 3.5. Fix: the fixed collector capacitor from 35
  to 20 fF, so tt spans about 1.26 to 5.2 GHz (the bottom band moves only 4 %, the bank keeps
  its size).
- **Swing under 0.3 V.** With the faster top band the single-ended swing at ckp/ckn fell to 0.293
  V in the middle bands at tt (vco bench, 14:20). Fix: Vsw from 0.60 to 0.68 V (XRSW) with the
  tails 13 % up (XR*T, XRRT), so Vsw/Itail and the loads stay and the frequency with them.
- **Sweep windows after a b3 or b4 change.** Grid groups that crossed a b3 or b4 edge (bands 7 to 8,
  14 to 16) counted no period: the wide switches' gates follow the level shifter late and the
  window opened on the old band (vco bench, tt, 14:19). Fix: each grid sweep keeps b3 and b4
  fixed (bands 0 to 7, 8 to 15, 16 to 23, 24 to 31).
- **Operating point from a power-up run.** ptat's start-up kick stops Newton from nothing at ss
  and ff (each failed attempt ran 90 to 120 s). Fix: the bench's power-up transient (which
  ramp_vs_op needs anyway) gives every node voltage as .nodeset, the devices' inner and thermal
  nodes included: with those left at 0 V the HBT temperature limiter got NaN and the guided op
  failed too (vco bench, tt, 14:30); with them it converges in 1.5 s.
- **Sweeps' operating points at ss.** At ss (125 C) Newton fails even from the op's own node
  voltages: an HBT's temperature limiter gets NaN in the first iteration, and every sweep's op went
  through gmin and then source stepping, about 30 s each; the bench ran past its 20 minutes (vco
  bench, ss, 14:39, one job). Fix: where the corner's guided op needed gmin stepping, the sweeps
  go straight to source stepping (noopiter, gminsteps=0): 10 s a point. Not fixed: the NaN itself.
- **b2's edge late at ss.** Band 3 to 4 (b2 on, b0 and b1 off) counted no period at ss, 2.3 V: its
  periods still moved 1.5 % inside the window (vco bench, ss, 15:04). b2 drives six 6 um switch
  gates through the level shifter. Fix: 1.6x the level shifter's wait where b2 switches.
- **The fault's bench crashed instead of failing its row.** With b3 and b4 exchanged (the planted
  fault) band 15 ran 29 % slower than the period table says, its window held one period, and the
  bench exited "no oscillation" (scratch copy, tt, 15:39): a crash, not a caught fault. Fix: a
  point whose window showed a period or more is run once more alone, timed by that period; only
  a window with no period at all stops the bench.
- **Bench cost.** 10.4 core-minutes at tt (three control voltages, 14 slope points a band, vco
  bench 13:57). Fix: the plan's sweep only: the grid at the window's ends, secant slopes between
  six control voltages (five slopes a band), three counted periods on the slope runs, a period
  table from the ring (the step and windows were 14 % off at the top bands). Not fixed: the
  power-up run (64 ns at 50 steps a period, about 2 core-minutes) and the 58-band grid keep it
  at 8 (tt) to 11 (ff) core-minutes against the plan's 5.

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

- **obuf: 10.11 mW at 125 C, 3.135 V with fast devices and passives** (corner crossings, bench
  obuf, 15:00 UTC; limit 10 mW). Cause: the pair's tail and the inverters' replica both scale with
  ib_buf, a PTAT current that the fast rppd raises to 137 % of nominal there. Fix: tail mirror 30
  units instead of 32 (1.5 mA nominal): 9.69 mW there, 8.10 mW at tt; duty 48.2 to 50.0 % over
  the review corners and the crossings. The bench now accepts a singular-matrix warning only
  inside an operating-point search that completes (the new tail's operating point at tt warns
  once in gmin stepping).

## PFD, pump, filter, level shifter (blocks/pfd.sp, blocks/cp.sp, blocks/lf.sp, blocks/ls.sp, benches/cp.py, benches/hold.py)

- **cp: a net named `gnd`.** The drive of the down switch to the dummy node was called `gnd`;
  ngspice takes `gnd` as ground, so that switch never turned on, the dummy buffer railed at 3.2 V
  and the up source fell into triode while steered off. Cause: a reserved node name. Fix: the net
  is `gnm`; no net in the blocks is called `gnd`.
- **ls: REF duty 56-59 %.** The first shifter's falling edge went through the weak cross-coupled
  PMOS (0.8-1.3 ns against 0.3-0.5 ns rising). Fix: output inverters with a low threshold (NMOS 4u,
  PMOS 2u), pull-downs 12u, latch PMOS 1u/0.45u, and one more lv inverter on the fast path: duty
  51-53 % at 125 MHz over tt, ss, ff, cold_low (scratch bench, kit buffer driving, hv inverter load).
- **lf: hold buffer offset 4-7 mV.** The 5-transistor OTA's mirror diode sat at 2.3 V while its
  output sat at VDD/2, so pair and mirror ran at unequal Vds (5.9 mV at tt against a 10 mV budget).
  Fix: mirror load W/L = 16 (L = 2u), whose Vsg at 0.2 mA is near VDD/2, so both drains sit near
  the output: offset at most 1.7 mV over the four corners (DC, schematic).
- **hold bench: too slow, then not converging cold.** The first deck took 25 ms a time point,
  8 min a run. Fix: KLU, trtol 25 (the figure unchanged to 0.1 uV at tt), code bits static through
  1 kohm, the enable flip-flop's twin on the DIV side replaced by its equal gate load, DIV in step
  with REF: about 4 min a corner for the two runs in parallel. At cold_low the operating point
  failed in ptat's loop (singular matrix, then "timestep too small"); a `.nodeset` on the pump's
  bias pin (0.9 V) fixes it; gmin stepping that warns and completes is accepted.
- **pfd: enable released on REF's rising edge would catch DIV alone** (found reading the first
  design's timing, before its bench). Released one clock-to-output after a REF rising edge, the UP
  flip-flop misses that edge but the DN flip-flop takes the DIV edge 1.6 ns later (the locked
  offset): a first DN pulse of nearly a whole period. Fix: the enable flip-flop clocks on REF's
  falling edge; a scratch run (tt, en rising 14.1 ns and 18.5 ns) shows the first UP and DN
  pulses on the next REF rising edge and the DIV edge after it, no runt.
- **pfd: reset loop 1.13 ns.** With four delay inverters the shortest pulse (DN in lock) was
  1.13 ns at tt, most of it the loop itself (NAND, clear, flip-flop, output inverters). Fix: two
  delay inverters: 0.95 ns tt, 0.72 ns ff, 1.37 ns ss, both outputs still at the rails.

- **hold: no operating point at tt and ss (DR19).** Since the bias block's fast start-up the
  operating point failed at tt and ss ("singular matrix", then "timestep too small"). Cause: not
  the start-up alone. The bench's `.nodeset v(ibc)=0.9` (the cold_low hint, from before the bias
  had a kick) held the pump's bias pin while the bias was still off; with it every search failed
  at tt. Without it ss, ff and cold_low converge by gmin stepping and tt by source stepping. At tt
  gmin stepping also fails with an ideal 20 uA source in place of ptat, and passes with an ideal
  voltage on the pump's dummy node: it is the pump's dummy path (up source, down and offset sinks
  all steered into the held dummy node while en is low) that gmin stepping cannot follow there.
  A one-stage kick and no kick at all fail at tt in the same way (scratch operating points of the
  hold deck at the four corners). Fix: no hint; the bench accepts singular-matrix warnings only
  before an operating-point search reports that it completed (gmin or source stepping), and checks
  that the point found has the bias running (pump bias pin 0.5 to 1.3 V at t = 0). Not fixed: at
  tt the operating point rests on source stepping, because of the pump's dummy path.

## The loop bench (benches/loop.py, top/varsyn.sp)

- **The whole loop on transistors is too slow to settle in a bench.** The first lock run put every
  block on transistors for 1.5 us: 827 PSP MOS and 132 VBIC npn13G2, one Newton load about 14 ms,
  about three loads a time point, 63 ms a point over the first 16 ns (tt, schematic, the bench's
  first version); 262,000 points would take about three hours a corner. Cause: the PSP devices'
  evaluation, most of them in logic (PFD, CMOS divider cells, level shifters) that the loop needs.
  Fix: the two-run form that the specification sets for a corner over 30 minutes (settling run
  with a behavioural ring and divider fitted at the corner; ten reference cycles of the whole IP
  on transistors, started in lock).
- **No DC operating point for the whole IP.** ngspice's gmin stepping, source stepping and
  transient operating point all failed on top/varsyn.sp at tt, with the filter preset or not, with
  the MASH or static program pins, with block operating points as .nodeset; blocks alone converge.
  Fix: the transistor run starts from a power-up (supplies ramp in 1 ns, `uic`), with the filter's
  capacitors preset (the MIM's inner node too: an .ic on its plate alone drives amperes through the
  model's 55 mohm series resistor and stops the run at its first step).
- **Power-up pulls C1.** While vdd ramps, the hold pass gates' junctions pull C1 by about 16 mV
  (tt). Fix: the bench measures the pull in its alignment run and presets C1 that much higher.
- **The bias took 2 us to start after a fast ramp.** With a 1 ns ramp the zero-TC outputs stayed
  under 1 uA for 100 ns, so the transistor run's ring had no tuning current when the pump was
  enabled (no divider edge by 27 ns). Fix: the bias block's start-up (see "Bias start-up").
- **XSPICE tightened the truncation tolerance.** ngspice sets trtol to 1 when a deck holds XSPICE
  A devices, which tripled the settling run's time points (150 ns: 9,535 points, 218 s). Fix: the
  settling run's devices are digital models and bridges only, so it sets `xtrtol=7`; with a 50 ps
  print step it took 2,847 points and 147 s for the same 150 ns.

## Bias start-up (blocks/ptat.sp, benches/ptat.py)

- **Bias took 1.5 us to start.** After a 1 ns ramp of supply and en the outputs stayed under 1 uA
  for 100 ns and settled to 2 % only after about 1.5 us (scratch run, tt). Causes: the 1 uA
  pull-up (0.5u/60u) needed 20 ns to raise the kick gates, and the kick (0.5u/2u) was weak; then
  the PTAT core (a positive-feedback loop, gain about 0.65) had to charge 4 pF on pg (118 output
  gates of 3u/3u plus a 0.6 pF MIM) from 10 uA. Fix: the output legs hang on their own line pgo,
  driven by a 46 uA diode through an NMOS x10 mirror; core and outputs at L = 1 and 2 um; core NMOS
  5u/1u; no MIM on pg or pv; one kick a loop, 2u/0.5u, through a NAND with en. Bench ptat:
  start_fast_ns 18 to 27 over the four corners.
- **Kick never fired (PMOS-copy sensing).** A sense node pulled up by PMOS copies of pg and pv read
  "running" during the 1 ns ramp, because pg and pv lag vdd; the core then started on its own in
  40 ns (scratch, tt). Fix: sense each loop by an NMOS copy on the NMOS side (gate ng or nd, source
  on its own npn diode), and hold the sense node high with a pull-up and a 25 fF MIM from vdd.
- **Long pull-up pumped its drain negative.** A 0.5u/60u PMOS with its gate at vss drew the sense
  node to -0.75 V during the 1 ns ramp (channel charge taken from the drain): no kick. Fix: a
  0.5u/4u pull-up mirrored from two diodes in series across vdd.
- **Shoot-through in the NAND.** The sense node's low level is Vbe (0.55 to 0.8 V), which half-
  opened the NAND's NMOS: 25 uA more at ff. Fix: that NMOS's source on the same npn diode.
- **Zero-TC balance moved.** With the pgo buffer the PTAT share lost slope: ztat_drift_pct 3.8 %
  (tt). Fix: R1 21.24 um (core 11.5 uA), R2 142.6 um, ib_div 48 and ib_buf 24 units: 0.50 to 0.72 %.
- **Bench stopped when en switched.** With the fast kick the start run stopped ("timestep too
  small", npn13G2 load) at 45 us. Fix: at most 1 ns steps in the start run.
- **Not fixed: supply sensitivity.** PTAT outputs move 1.6 to 2.8 % per 0.1 V of supply (was 0.9
  to 1.4 %): XNO's drain follows vdd. A cascode on XNO with its gate on ng brought it to 1.44 %
  at tt but cost 11 % of the current and needed a retrim; not done.
- **Open: the vco bench's operating point fails at ss and ff with the NAND kick.** Scratch op decks
  (ptat + vco + ls + div23cml + obuf, benches/vco.py bench_lines, no .ic) fail at ss and ff
  ("timestep too small" after gmin and source stepping); ptat alone converges at both. Bisection:
  without the kick switches it converges at ss but fails at ff; the NAND's source on vss, the sense
  copies' sources on vss, a weak switch with the NAND kept, a PMOS switch on yb without the
  inverter, and a trickle into ng and nd all still fail. Only removing the NAND and inverter (the
  sense node drives the switch directly, 0.5u/2u) converges at tt, ss, ff and cold_low. Cause, as
  far as seen: the three-gain-stage kick loop (sense, NAND, inverter, switch) jumps during gmin
  stepping. Not fixed: that variant (en low pulls the sense node down, switch 1u/1u) starts in
  44.9 ns at ss and 31.1 ns at cold_low (bench ptat; limit 30), so the NAND kick stays for now.

- **Not fixed: no operating point with the NAND kick at ff devices, slow passives, -40 C,
  3.465 V** (corner crossing `ff_slow_rc`). The hold and pump benches stop in ptat's loop there
  ("timestep too small" at XQB after gmin and source stepping); ptat alone converges and starts in
  25.7 ns. Scratch operating points of the hold deck there: the one-stage kick, no kick and a
  trickle into ng and nd all converge by gmin stepping; the NAND kick fails with and without the
  pump's bias-pin hint, and with ngspice's itl1, gminsteps, srcsteps or noopiter changed. At the
  review corners the NAND kick converges in both benches, and the one-stage kick and no kick fail
  at tt in the hold deck (through the pump's dummy path, see "PFD, pump, filter, level shifter"),
  so no variant tried converges everywhere. Open: a kick whose loop gain stays bounded, fast
  enough at ss (the one-stage kick took 45 ns there), or a power-up start of those two benches.

## Open at the end of the first loop (found by the CI run of 2026-12-20)

- **The hold bench no longer starts at tt and ss.** Its operating point ends in "singular matrix"
  since the bias block's fast start-up (the start-up's NAND and inverter chain flips the kick in
  one jump during gmin stepping; see "Bias start-up"). ff and cold_low still pass. Open: a
  one-stage kick converges at every corner but starts in 45 to 49 ns at ss (limit 30).
- **The ring in the IP runs faster than the oscillator bench predicts.** At tt, band 4 and the
  control voltage that the oscillator bench gives for 3.496 GHz, the whole-IP transistor run
  measured 3.577 GHz (2.3 % high); the loop pulled the control voltage down, each correction of
  the right sign. Cause not found yet (the bench's load estimate for the second divider cell,
  and the filter's recovery after power-up, are the first suspects).
- **The divider bench's sequences miscount at tt.** The rewritten bench (from rest, sequences of
  11, 15-16, 31-32 and 32 at 5.5 GHz) finds 4 wrong counts in 32 at tt on the first design, which
  the whole-IP run counted right in 10 of 10 cycles of moduli 26 to 30. Open (pending).
