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
- **CML-to-CMOS converter's swing (DR17), fixed.** The converter steers its tail into two NMOS
  diodes mirrored onto a push-pull output at vddl, so its swing no longer follows the PTAT tail:
  ck3 swings 0.04 to 0.90 V at vddl = 1.14 V and cell 3 toggles at cold_low (divider bench,
  cold_low, 15:47 UTC run; it was 0.12 to 0.65 V and no DIV edge).
- **Cell 2's modulus return too slow for the new ring.** With the ring's top band raised (3.68
  GHz at ss), its absolute maximum is 7.59 GHz at ff and 5.24 GHz at cold_low: modulus 11 fell
  into a 16/6 pattern at ff and cold_low missed DIV edges (divider bench, ff and cold_low,
  15:29 and 15:47 UTC runs). Cause: fo2 -> ck3 -> mo3 -> mi2 must fit four oscillator periods.
  Open: attempts in "Attempts: divider counts".
- **Window deck stopped on a NaN.** At 14 ps time steps the DIV converter's follower sink
  (npn13G2 self-heating node) went to NaN at the clock's first edge (window deck, tt). Fix: 8 ps.
- **Bench cost.** The first ring-clocked bench ran 7.9 core-minutes at tt, most of it the 27 ns
  supply ramp and ptat's start with the ring running at 50 steps a period; a DC operating point
  fails (NaN in an npn's self-heating node, also with an ideal bias). Fix, in part: 25 steps a
  period, the operating-point attempt dropped; the bench stays over its 3-minute share.

- **The retimed chain broke the whole-IP run.** The chain of the notes above with DIV retimed on
  the ring's clock and DIVL in phase with DIV counted every cycle of the whole-IP run one cycle
  late against the MASH's log at tt (8 of 10 counts wrong, first phase error -4.8 ns, the ring
  pulled 4.4 % low; `bash .ci/run`, 2026-12-20 from 17:12 UTC). Fix for now: the first chain stays
  in the tree; the retimed chain waits until the loop bench, the model's divider and the MASH's
  contract follow its DIV and DIVL timing ("Attempts: divider counts").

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
- **Coarse power-up guide stopped.** first_op's own guide (for callers without the bench's
  power-up run) at a third of the bench's step stopped at 8 ns, "timestep too small" in obuf's
  XQ2 (temperature limiter NaN), and the op fell back to the held start after 99 s (scratch, tt).
  Fix: the guide runs at the bench's step (50 a period), 40 ns.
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
- **Power-up run alone on the critical path.** The 64 ns power-up run ran before anything else:
  102 s of one core at tt with the second worker idle, 4.2 min at ff in the loaded CI (`signoff
  sim signoff/varsyn.toml vco --corner tt`, 2026-12-21 01:36 UTC: cpu_minutes 7.60, 4.74 min).
  Fix: ngspice pauses the run at 30 ns (`stop when`), writes every node for the Newton guide and
  resumes; the corner's operating point and the continuation run beside it, and the sweeps take
  every free worker (the stored nodes cost 3 % more CPU: 110.8 against 107.5 s, paired scratch
  runs at tt).
- **Power-up run longer than the ring needs.** Power-up runs traced period by period (scratch,
  01:43 to 01:58 UTC) settle within 0.02 % of the op-started twin by 48 ns at tt and ff and 54 ns
  at ss (the bias's slow start); cold_low still reads +0.11 % at 42 ns and +0.05 % at 54 ns with
  its bias current settled (within 0.01 % from 42 ns): the off plates' rhigh pull-downs, slowest
  at -40 C. Fix: the run ends per corner (48 ns tt and ff, 54 ns ss; 64 ns kept at cold_low).
- **Cheaper runs that moved the figures.** 40 steps a period in the sweeps moved the grid by
  -0.07 % on average (largest -0.16 %); held operating points without the devices' inner nodes
  (3x cheaper) let the thermal nodes settle at stage 1's held-apart dissipation: ramp_vs_op
  0.17 %, fmax -0.27 % (tt). Both dropped; see "Attempts: the oscillator bench at the slow, fast
  and cold, low-supply corners", attempt 7.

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
- **Bias and buffer benches over their share of CI.** At CI of 2026-12-20 (17:38 UTC) the bias
  bench took 1.0 to 1.2 core-minutes a corner and the buffer bench 0.7, of about 3 for the four
  small review benches together. Causes: the bias bench's start run stepped at 1 ns over its
  60 us (60,000 points, 56 of its 60 s at tt); the buffer's runs started with one input high, so
  every coupling capacitor began half a swing away from its switching average and the duty
  needed about 9 ns (12 at cold_low) before the 16 measured cycles. Fix: the start run at 5 ns
  steps, with en's two edges written as points 1 ns apart on the same straight line (breakpoints,
  so the step stays at 1 ns where en switches the idle loads; 20 ns steps stalled in the supply
  ramp at ss and ff); the buffer's inputs start at the common mode half-way up their first edge
  (the balanced pair's operating point), 10 ns of settling, 17 cycles, 50 points a cycle. Rows
  unchanged at the four corners (bias identical; duty within 0.05 %, power within 0.2 %), 0.22 to
  0.30 and 0.36 to 0.39 core-minutes a corner.
- **Buffer bench crashed after its runs.** When the singular-matrix rule moved into spice.run, the
  bench stopped keeping run_many's results, which its input-capacitance figure reads (NameError at
  every corner). Fix: it keeps them.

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
- **Hold and pump benches over their share of CI.** At CI of 2026-12-20 (17:38 UTC) the hold
  bench took 4.3 to 4.9 core-minutes a corner and the pump bench 0.9 to 2.0, of about 3 for the
  four small review benches together. Causes: the hold bench's two 1 us runs carry 125 REF and
  DIV periods through the kit buffers, level shifters and the PFD's flip-flops, about 8,000 to
  10,000 points a run at 5 to 6 Newton iterations each, nearly all on the clocks' edges (with the
  clocks held still a run takes 3 iterations a point); each of the pump bench's 51 operating-point
  searches began with 100 Newton iterations that failed before gmin stepping. Fix: the hold deck
  at trtol 40 (50 stopped at ss, "timestep too small" at 173 ns from both starts); the pump's
  searches start at gmin stepping (noopiter). Figures unchanged at the four corners; side by side
  under the same load, a hold run at ss takes 90 s against 106 s (45,179 iterations against
  48,808) and the pump bench at cold_low 97 s against 101 s (60,823 against 67,490). Tried and
  not kept: the pump's code table as a sweep of two code bits in one analysis (each point searched
  its operating point anew: a code bit's level shifter flips), a whole-node `.nodeset` from the
  nominal code (46 of 51 searches still stepped gmin), a quasi-static transient through the 48
  states (at tt half the searches' iterations with 1 us a state, but 0.3 us a state read the
  currents 0.8 % off, so each corner would need its own settling check); for the hold deck
  200 ps source edges and trtol 100 (under 5 % fewer iterations than trtol 50). Not fixed: the
  hold bench stays near 3 core-minutes a corner and the pump bench 0.6 to 1.6: the four benches
  take about 4 to 5.5 core-minutes a corner together, not 3. What is left is the hold bench's
  250 clock periods through about 340 PSP devices, which its span and its two starts fix.

- **cp: the dummy waited at VDD/2 and sagged below out.** In the loop bench's run A (tt) the
  transistor pump delivered 12.7, 11.5, 9.6 and 7.4 fC less than its own currents give for each
  period's phase error in the first four periods after the enable, then 3 to 5 fC less: the
  model, started from the same state, ran 8 to 12 mV above it in its per-period control voltage
  (step_err_pct 35 %). Cause: each switch's cascode node (nup, ndn, about 40 fF) sits at the
  dummy's level while it is steered off and shares its charge with out when it is handed over.
  The dummy was held at VDD/2 while en was low, so after the enable it started 0.2 V below out
  (1.85 V) and its 40 uA buffer took eight periods to bring it up; and that buffer's output
  resistance (1/gm of its pair) left it 33 mV below out in lock, where it must source Icp/5 on
  average. A scratch bench (pump and bias, out held at 1.854 V, the enable at 1 ns, then pulses
  at the model's balance point, tt, code 1) gave 15.8, 11.5, 8.4, 6.4 fC short in the first
  periods and 3.0 fC from the tenth on. Fix (blocks/cp.sp): the buffer's input is out whatever
  en (the VDD/2 divider and the two transmission gates removed), and its tail is 80 uA in a
  40u/1u pair: 0.4 fC short in the first period, 0.8 fC in lock, dum 11 mV below out. cp and hold
  at tt still meet their rows (mismatch 0.16 %, offset ratio 0.07 %; hold 0.20 mV, 0.0004 uA).

- **Hold bench at 3.8 to 4.1 core-minutes a corner, of about 4.5 for the divider and hold
  together.** Profile (tt, from 0.4 V, first 200 ns, `rusage all`, 01:43 UTC): 1,745 points and
  9,319 iterations with the clocks toggling, against 234 points and 711 iterations with them at
  rest; the operating point takes about 7 s of a run's 117 s. Each clock edge starts from a
  source breakpoint, after which ngspice cuts the step to a tenth and regrows it, so the four
  edges a period set about 67 points. Tried and not kept: smooth (tanh) source edges in a
  behavioural source, which set no breakpoints (stopped at 107 ns, "timestep too small" at the
  pump's bias pin); Gear (27 % more points); a larger maximum step (no change); the operating
  point by source stepping alone (`gminsteps=0 noopiter`, 2 s less a run at tt and the same
  point, but no operating point at ss, ff and cold_low, where gmin stepping finds it). Fix: the
  clocks toggle over the last 0.3 us only (37 periods of each, the last three of the five
  current windows and the instant at which vctrl is judged); the filter still settles for the
  whole microsecond. `signoff sim signoff/review.toml hold`, before (tt 01:42 UTC; ss, ff,
  cold_low from the CI run of 22:07 UTC) and after (tt, ss, ff, cold_low one at a time from
  02:18 UTC): vctrl_err_mv 0.20194 / 1.67416 / 1.14027 / 0.784443 before and after; i_out_ua
  0.000372 / 0.004622 / 0.0000555 / 0.001635 before, 0.000376 / 0.004611 / 0.0000584 /
  0.001640 after; points a run 8,440 / 7,889 / 8,674 / 8,016 before, 3,259 / 3,074 / 3,326 /
  3,113 after; cpu_minutes 3.90 / 3.76 / 4.06 / 4.09 before, 1.91 / 1.72 / 1.82 / 1.63 after,
  with the machine's load at 5 to 6 on 8 cores (the same decks at ss, ff and cold_low took 0.96
  to 1.19 at 01:46 UTC: a point's CPU time follows the load). The largest window mean is the first window's, the
  tail of the hold's slew; the last two windows' means lie within 0.03 nA of zero at every
  corner. The bench now fails when fewer than 30 REF or DIV edges reach the PFD's inputs in
  that span.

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

- **Run A's divider fired a time step late.** The first phase-domain divider made DIV an analog
  function of the oscillator's phase (high between two targets that a Verilator model moved at
  the divider's rate). ngspice's truncation control never saw the edge: the charge it moves into a
  kit buffer's input is under chgtol, so the solver stepped over it and the edge landed up to a
  step (250 ps) late, counts read 26.87/27.29 cycles and one edge was lost (tt, 200 ns). Fix: the
  divider is its own phase, f(VCTRL)/N integrated by XSPICE's d_osc, whose events sit on the
  phase's crossing; N is latched at each DIV edge (benches/behavioural/div_phase.v).
- **A d_cosim output vector of 33 bits.** Bit 31 of the Verilator model's output followed bit 32
  (tt, scratch deck): keep a Verilator model's outputs within 32 bits.
- **d_osc at zero frequency.** With the modulus bits unknown at the operating point the divider's
  control was f/0; d_osc replaced it by 1e-16 Hz and ngspice grew until it was killed. Fix: the
  control is clamped (modulus at least 8, 10 MHz to 1 GHz).
- **Run A held at 30 to 70 ps steps between edges.** Not the oscillator: the logic's femtofarad
  nodes (PFD, level shifters) kept the truncation error near the 10 fC charge tolerance. Fix:
  chgtol 0.1 pC (tt, 60 ns: 1,048 points against 561; C1 within 0.1 mV, DIV edges within 40 ps)
  and 1 ns largest step (300 ns: 2,776 points and 74 s of CPU against 1,700 and 60 s). Run A still
  takes about 6.6 Newton iterations a point (rusage, tt), the OP about 11 s.
- **No whole-IP operating point, again.** With the oscillator bench's operating point as
  .nodeset (renamed into the IP) gmin stepping, source stepping and the transient operating point
  failed or ran past 300 s (tt). Fix: run B starts from a start-up transient, and each later run
  from the earlier one's state: every circuit node of a saved time point as .ic (no uic), so the
  operating point only solves the devices' inner nodes.
- **Run B's start-up on coarse steps stopped.** NaN in the output buffer's npn13G2 thermal node
  (x1.xob.xq2, "timestep too small") with steps of 24 ps at band 4 and of 15 to 30 ps at band 31
  and 1.0 V (trap or gear). Fix: the start-up at 25 steps an oscillator period in the channel's
  band (11.4 ps at tt).
- **A snapshot of the whole IP was 100 MB.** `wrdata all` wrote 6,304 vectors, 5,157 of them the
  devices' inner nodes. Fix: the start-up keeps its last time point only, and the measuring runs
  save the 1,148 circuit nodes by name.
- **DR14, the ring fast in the IP (first blocks).** Run B's measuring run at tt found the ring at
  3.6312 GHz with VCTRL 1.547 V, band 4, where the oscillator bench's table gave about 3.47 GHz
  (+4.6 %); C1 had also fallen from the 1.596 V preset to 1.547 V over the start-up. A single
  correction by the bench table's slope (0.51 GHz/V) put the ring at 3.5616 GHz at the enable
  (+1.9 %): the IP's slope there was about half the table's, and run B drifted to -3.4
  oscillator periods by its tenth cycle (counts and signs right). Fix: a second measuring run
  at the corrected voltage and the IP's own slope (secant) when the first is over 0.2 % off.
- **DR14 with the bank plates held (not fixed: its cause).** With every bank plate pulled to 0 V
  (the ring's change), the IP's ring still runs fast: at tt, band 7, run B needed VCTRL 1.693 V
  for the channel where the model's table (the oscillator bench's circuit) gives 1.824 V, about
  +1.9 % at one voltage (loop bench, tt, 15:02 UTC). So the floating plates were not the whole
  cause. Not checked yet: the bias's ZTAT output feeding the ring (ptat's outputs move with their
  loads and supply, "Bias start-up") and the real divider's load on the ring against the bench's
  estimate. Run B itself is right: its two measuring runs put the ring at 3.49275 GHz at the
  enable (-0.096 %), and its phase error stayed within -2.75 to +1.67 oscillator periods of t_off.
- **Model against transistors on a step: 54 % (not fixed).** Run A and the model (model/sim.py,
  run_step) on the same step (tt: band 7, code 2, VCTRL preset 1.8576 V for +0.5 %, first
  compared DIV edge 0.458 ns past t_off, 10.65 ns of offset sink before the first REF edge in
  both): the model's per-period mean of VCTRL runs 7 to 9 mV above the transistors' in the first
  four periods and 10 to 18 mV below them from period 5 to 20, then within +-5 mV; 18.3 mV in
  period 9 against a 34.2 mV step (step_err_pct 53.6, row limit 20). The transistors' loop
  settles in about 25 periods, the model's in about 8. Cause not found; attempt recorded in
  docs/attempts/model_agreement.md.

- **Run A's operating point failed at ff.** "Transient op failed" in the bias block's
  npn (xbias.xqb) after gmin and source stepping (ff, the bench's run A, 16:07 UTC). Tried: run A
  from rest like run B's start-up (supplies ramp in 1 ns, filter preset, first compared edge
  after 30 ns): at tt the DIV level shifter's output then stayed near 1.69 V and no DIV edge
  reached the PFD (reverted). Fix: the bias block's node voltages from the model stage's guided
  operating point of the same corner (model/measure.py's first_op) as .nodeset; run A's
  operating point then converged at ff after dynamic gmin stepping (30 ns scratch run, 16:29 UTC).
- **Run A stopped on trap's ringing.** With 250 ps steps the level shifters' stiff outputs rang
  by 0.1 to 0.2 V around their high level (trap) until Newton failed at a REF edge (tt, 335 ns;
  itl4 = 40 and minbreak changed nothing). Fix: gear for run A, which holds no oscillator among
  its transistors (tt: 17,526 points and 7.2 CPU minutes for 1.5 us, through).
- **Run B's correction signs judged against t_off.** In the ten cycles at tt each period's filter
  charge rose with the phase error at 75 fC/ns (the pump's 55 uA, code 1) but balanced at a lag
  0.6 ns beyond t_off: about 45 fC a period less than the ideal pump (its switches' edges). So a
  period 437 ps late gave -9.8 fC and was counted as a wrong sign (8 of 9 right, `locked` 0; loop
  bench, tt, 15:54 UTC). Fix: the sign is judged against the balance point that the ten periods
  give (the charge's regression on the phase error), whose slope must lie within 0.5 to 2 Icp.

- **Run B's start-up ended before the bias had settled.** The 36 ns start-up (trap, 25 steps an
  oscillator period) left the pump's bias still moving: ib_cp 0.805 V at 36 ns, 0.934 V at
  45 ns, 0.824 V at 80 ns and 0.822 V at 100 ns, and the output buffer's HBTs still warming
  (thermal node 9.5 at 36 ns, 11.3 at 100 ns), so the measuring runs and the ten cycles ran on
  a pump current that was still changing (tt, the same start-up on Gear with 100 ps steps,
  scratch run, 20:03 UTC; its state at 36 ns matched the trap start-up's within 40 uV on the
  bias nodes). Cause: the ptat bench's 18 to 27 ns is the bias's start alone; in the IP the
  pump's bias input overshoots and settles in about 80 ns. Fix: the start-up runs 100 ns on Gear
  in steps up to 100 ps, where the ring is not resolved (it rests at its balanced point), and
  the first measuring run starts the ring by holding its first stage 0.3 V apart in its
  operating point (scratch run with REF running: 1,724 points for 100 ns against 3,150 for
  36 ns; in the bench, REF held low, 0.47 minutes of wall at tt against 2.8 before). With 500 ps steps the
  start-up stopped at 9 ns (NaN in the output buffer's xq2 thermal node); the bench falls back
  to trap at 25 steps a period if Gear stops.
- **Run A's cost is its transistors' edges, not the oscillator.** Profile of run A's deck (tt,
  200 ns, one core, `rusage all`, 19:52 UTC): 2,805 time points of which 439 rejected (16 %),
  15,198 Newton iterations (5.4 a point), the device load 83 % of the time at 2.1 ms an
  iteration for its about 450 PSP and VBIC devices. The points crowd the first 6 ns after each
  REF edge (REF and DIV through the 3.3 V level shifters, the PFD's 132 devices, the pump's
  switches, the filter's relaxation): about 60 a reference period beyond the 250 ps largest
  step, at 5 to 6 iterations each. Tried, 200 ns each: largest step 0.5 ns (-3 % points, same
  iterations); chgtol 1 pC (-34 % points but 15 iterations a point, more CPU); itl4 40
  (identical: no point hit the iteration limit); abstol 0.1 nA or vntol 10 uV (-0.1 % and -2 %
  iterations); the behavioural divider's bridges on 30 ps edges instead of 1 ps (no change);
  KLU (refuses the restarts' .ic on nodes it has no matrix element for, so not for run B). Kept: the MASH drives the behavioural divider's modulus
  latch as digital nets and is clocked by the digital DIVL (both are bench models; no kit
  buffers, bridges or threshold crossings on P/E and DIVL): -8 % points, -5 % iterations.
  A point costs about 16 ms on a quiet core and 28 ms when every core is busy (CI).
- **A short second measuring run put run B's enable 0.37 % off.** With the second measuring
  run cut to 3.5 ns (the frequency from 1 ns on) and the divider's phase carried over from the
  first, the IP's slope came out at 0.355 GHz/V and the secant put the ring at -0.371 % at the
  enable (loop bench, tt, 20:08 UTC; limit 0.3 %). Cause: after a step of the control voltage
  at a restart the ring's frequency does not settle in 1 ns but has a tail of several ns
  (tt, 44 mV step: 3.4903 GHz at 0.2 ns, 3.4777 at 2.0, 3.4684 at 4.3, the control voltage
  constant), so a short run reads it too high. Fix: the second measuring run stays 9 ns long,
  its frequency over 1 to 9 ns, and the transistor run starts from its row (as before).
- **Fewer steps an oscillator period in run B (not taken).** The first measuring run at 35
  steps a period read the ring 0.13 % slower than at 50 (3.54097 against 3.54564 GHz, tt, the
  same state and control voltage) with a period-to-period scatter of 0.1 %: not converged for
  a run that must put the ring within 0.3 % of the channel; run B stays at 50.
- **Run B's first REF edge was not compared.** The PFD leaves reset on the first REF falling
  edge after its enable, but run B's REF source started low and rose first at the edge meant to
  be compared, so the PFD compared from the next one: the first of the ten periods only carried
  the offset sink's charge (-88.9 fC at tt, 17:56 UTC run). Fix: ref_source keeps the train's
  earlier edges back to 1.5 ns, falling ones too (REF then starts high), so a falling edge comes
  half a period before the first compared edge, after the enable.
- **Run B started 0.22 ns early instead of 0.25 ns late.** REF was placed at its source for a
  lag of t_off + 0.25 ns, while the phase errors are read at the PFD's inputs, after REF's kit
  buffer and level shifter (0.47 ns at tt): the first compared error read -217 ps, and with the
  MASH's start from reset the worst error reached -3.07 oscillator periods (tt, 20:40 UTC; limit
  +-3). Fix: run B reads REF's delay to the PFD in the measuring run and places REF that much
  earlier. Run A places its first edges the same way (its initial error reads 0.51 ns for the
  1 ns it sets); it is left so, since the model's step starts from the error that run A reads.
- **An operating point for run B's first measuring run failed.** The IP's operating point with
  the filter preset and the ring's first stage held apart (no guide) failed gmin and source
  stepping and the transient operating point (tt, 80 s); with the bias, ring and buffer held at
  the model stage's DC state (renamed into the IP) gmin stepping ran past 150 s; `uic` from that
  partial state stopped at its first step (1,111 iterations). Fix: the Gear start-up above.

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

## Found by the CI run at the end of the first loop (2026-12-20), and where each stands

- **The hold bench no longer started at tt and ss.** Cause: a stale `.nodeset` on the pump's bias
  pin, and the pump's dummy path, which gmin stepping can't follow at tt (not the bias block's
  start-up, as first thought). Fix: in the bench ("PFD, pump, filter, level shifter" above); the
  bench meets DR1's rows at tt, ss, ff and cold_low.
- **The ring in the IP ran 2.3 % faster than the oscillator bench predicted.** The floating bank
  plates were one cause (the old bank ran 5.9 % fast after a supply ramp against its operating
  point, tt; the plates are now pulled down: "Ring oscillator" above). With the plates defined,
  the whole-IP ring still runs about 1.8 % above the model's table at tt (loop bench); run B
  reaches the channel within 0.3 % through its own measuring runs. The rest of the cause is not
  found (the ring's loads in the IP against the bench's estimate are the suspects: the retimed
  divider's flops load the ring's clock more than the oscillator bench's one cell does).
- **The divider bench's sequences miscounted at tt.** The chain is redesigned ("Divider chain"
  above); counts at the ring's absolute maximum are still wrong at tt, ff and cold_low (pending,
  with the attempts).

## Logic (rtl/: band_search, cp_table, lock_detect, sequencer, regs, varsyn_ctrl; tests/rtl/tb_logic.sv)

- **Lock indication outlived the open loop.** `locked` came from the lock detector, which stops a
  REF period after the sequencer leaves LOCKED: after a word change `locked` stayed high for two REF
  periods with `en` low, and a user polling it would have taken the new word as locked (unit bench
  around the stand-in: four word-change cases missed, "locked with en low"). Fix: `locked` is a
  sequencer flip-flop, high only in LOCKED.
- **Pump code and `en` changed on the same edge.** The code was loaded by a registered pulse one
  period after the search ended, on the edge on which `en` rose (unit bench, pump-table case: "band
  or code changed with en high"). Fix: the code is loaded on the edge that enters LOAD, a REF period
  before `en` rises.
- **MASH word changed P/E at any time against DIV.** The word was copied into the MASH in the REF
  domain; while the MASH was stopped P/E decode N_int combinationally, so they changed at an
  arbitrary point of the divider cycle, and the model's divider asserted 4 P/E changes inside the
  chain's sampling burst in the main suite (logic bench around the model with the plan's files).
  The loop is open then, but a cell can miscount. Fix: the REF copy crosses with a toggle handshake
  and is loaded into DIVL flops on DIVL's rising edge, inside the chain's update window.
- **The MASH missed its 5.5 ns cycle (rtl/mash111.sv).** The path from the third accumulator through
  its 20-bit carry, the sum of the carries (y), N_int + y and the P/E decode took 5.66 ns against
  5.08 ns required at the slow Liberty corner (1.08 V, 125 C) after OpenROAD's `repair_design` and
  `repair_timing` on a Yosys netlist, before placement (slack −0.58 ns; a pre-layout estimate, not
  the flow). Fix, same function: only the third carry comes from this cycle's adder, so the sum of
  the registered carries, both possible moduli and their decodes are formed beside the carry chain
  and the carry only selects; the MASH's own bench passes unchanged (48 checks), and the same
  estimate leaves the 20-bit carry chain into that select as the worst DIVL path (slack +0.01 ns):
  tight, the flow's placement and derate decide it.

## Model (model/*.sv, model/sim.py, tests/model/check_model.py)

- **Step bench hung.** The step bench's start waited on an expression of `$isunknown` over the
  preset words; Icarus never woke it, so REF never started and the pump's sink ran the loop open
  (68 MB record before it was stopped; plan files). Fix: the words are set and the models' `loaded`
  flags waited on in one initial block, with no wait on a system function.
- **Power-on reset missed.** `rst_n` declared with the value 0 makes no edge, so the logic's
  asynchronous resets never fired and the band search returned X after its first step (cold start,
  plan files, channel 27 + 31/32). Fix: `rst_n` starts high and falls at 1 ps.
- **Unknown band reported at t = 0.** The bias preset woke the ring before the band's port had
  taken its value (zero-time ordering). Fix: the check waits 1 ps before it counts.
- **Slow closed loop.** 100 µs of closed loop took 15 s of CPU: every evaluation of vctrl's closed
  form converted seven packed words with `$bitstoreal` in automatic functions (15 µs a call in
  Icarus 13). Fix: the segment is unpacked once when the filter publishes it and the exponentials
  at the event are kept, so an evaluation takes two `$exp`; 20 µs of closed loop in 1.2 to 1.9 s
  (machine shared), a cold start of 29 µs in 1.4 to 1.9 s (plan files).
- **Step record rounded to 1 ps.** Times written with `%.6e` differ from the simulation's by up to
  0.5 ps at 2 µs; the self-check's rebuild then differed by 0.87 ps in DIV and 0.029 mV in vctrl.
  Fix: `%.9e` (1 fs); the rebuild agrees within 0.006 ps and 1 nV.
- **Frequency-range assertion fired on every close at 1.75 GHz.** Checked as the output range with
  5 % to spare, it counted six errors on channel 14.0 (plan files): at the close the offset sink
  pulls the pump node down before the first comparison and the ring dipped to 1.653 GHz (5.5 %
  low) for 30 ns, a transient of a working loop judged against a static coverage figure. Fix: the
  assertion checks what the ring's frequency can break, the logic's clocks: the MASH's cycle of
  5.5 ns with the loop closed and the band counter's DIV/2 period of 4 ns.
- **A goal hit twice.** The ring treated a goal at or behind its phase as passed and fired at once,
  so after a hit any later event (a new vctrl segment) fired the same goal again while the divider
  had not moved it (block bench: the table's clamp counted twice at one instant). In the loop the
  divider always moves its goal on, so no run was affected. Fix: the goal last hit is kept and is
  never hit again.
- **The pump and the filter woke each other at one instant.** With the loop closed on a ring six
  bands too fast, the pump node fell below the pump's compliance into its roll-off, where the
  pump's current depends on the node's voltage; the filter model recomputed its state from the
  closed form at zero elapsed time, which moved the node by rounding, and the two models woke each
  other without end at t = 28.375 us (logic bench, case `lock_timeout`, killed by its guard).
  Fix: at the instant of its last event the filter keeps its state as it is (lf_model).

## The model bench (benches/model.py, model/measure.py, model/fit.py, model/loop.py, model/fit_cp_table.py)

- **Pump measured by 51 operating points.** Reusing the pump bench's deck whole, every code in
  three static states, cost 50 s of CPU at tt: each `dc` starts from zero and goes through gmin
  stepping (1 s each). One DC sweep through the codes failed too: in the static up and down states
  the current steered into the dummy exceeds its buffer's 40 uA and the dummy rails, and the code
  bits' level shifters are latches with no continuous path between their states. Fix: one
  transient from one operating point, up and down pulses of 2 and 6 ns on every code (the dummy
  holds about 2 ns, blocks/cp.sp), each current the difference of the two pulses' charges over
  4 ns, so the edges' charge cancels: 25 s at tt, Icp within 1 % of the pump bench's DC figure
  (code 6: 79.7 and 79.3 uA against 80.4 and 80.5 uA), Ioff within 0.3 %. With 3 and 9 ns pulses
  the offset current read after a pulse moved by up to 2 Icp/10 for tens of ns at ff (the dummy
  rails during a long pulse): the pulses now stay within what the dummy holds, and that move is
  printed (`pump_a_drift_pct`), not used.
- **Ring fitted from three bands.** A quadratic in the band code through bands 0, 16 and 31
  missed band 8 by 2.08 % in period at tt (the bank's bits are not in exact ratio); a straight mix
  of the two ends' tuning missed band 16's gain against VCTRL by about 6 % (band 16's share of
  bank delay tunes faster than band 31's). Fix (model/fit.py): each band's mid-window period from
  the bank's measured shape (bands 0, 8, 16, 24, 31 at 1.65 V, monotone cubic between), its tuning
  from the quadratic through 0, 16 and 31 at each VCTRL; band 8 at 2.3 V, measured and not used
  by the fit, is within 0.28 % in period on the first ring and 0.47 % on the ring of commit
  468b222 (tt).
- **One Newton solve a point at ss.** Each ring point as its own transient after its own
  operating point cost 37 s of CPU at ss (the operating point alone about 30 s, 4000 iterations
  and gmin stepping even from the corner's own node voltages as .nodeset), 6 s at tt: 20 points
  would take 12 minutes of the bench's 3 at ss. Fix: one DC sweep over the VCTRL points by
  continuation (next note), and each point's operating point with every
  node held (.ic) at its VCTRL's state except the band's own (bits, level shifters, bank plates):
  about 18 s a point at ss. Not fixed: a held operating point still takes 11 to 15 s at ss (gmin
  stepping even with every node held, the devices' inner nodes free: .ic can't reach them), so
  the bench runs over its budget of 3 core-minutes there (its cpu_minutes, and its CPU by stage).
- **No operating point to sweep from at ss and ff.** On the ring of commit 468b222 the
  oscillator bench's first_op, called without a guide, failed at ss (its own power-up guide at a
  step of a fifteenth of a period stopped at 11.7 ns, "timestep too small" in the output
  buffer's xq2; plain, held and supply-swept Newton each cut at 90 s). Fix: the DC states come
  from one continuation sweep that raises every supply and VCTRL from 0 V and then moves VCTRL
  (9.5 s at ss). At ff (-40 C) that sweep stops when the supplies are about half up (the bias's
  start-up folds; holding the 1.2 V supply and VCTRL up while the 3.3 V supply rises, as the
  oscillator bench's supply sweep does, stopped it at ss as well), and a sweep of VCTRL from the
  guided operating point stops at once; there the bench falls back to one operating point a
  point, guided by first_op's power-up run (62 s at ff).
- **Ring window from the period estimate.** At ss band 0 ran 9 % slower than the oscillator
  bench's period estimate and its counting window held too few steady periods ("no frequency at
  band 0"). Fix: the window starts 4 estimated periods /0.85 after the start and runs 3.2 /0.8.
- **Loop gain at the plan's pump current.** With code 6 (80 uA) in every band the closed-loop
  bandwidth reached 3.93 MHz at tt (model bench, tt, 14:21 UTC; limit 3.5 MHz): the plan's
  crossover of 1.6 MHz assumed a ring gain near 10 %/V, and the ring measures 13.4 to 15.7 %/V
  (local, every band, tt). Fix: the pump table fitted at typical (model/fit_cp_table.py), codes 1
  to 4, 55 to 70 uA; refitted on the ring of commit 468b222 (13.9 to 16.2 %/V at tt).
- **Model stage over its 3 core-minutes at ss and ff.** With the continuation from 0 V stopped
  (the bias's start-up folds as the supplies rise: "timestep too small" at 0.54 of the ramp, ss)
  the ring fell back to the oscillator bench's power-up guide (62 s of CPU at ss), its operating
  point (30 s) and one operating point a point, 19 of them, each from gmin stepping that fails
  (an HBT's temperature limiter gets NaN) before source stepping converges: 950 s of CPU for the
  ring at ss, 460 s at ff (CI run, 17:20 UTC). Tried on the way: a VCTRL step inside a transient
  settles in 15 to 20 ns (the tuning's mirror and replica lines), b3's and b4's steps inside a
  transient in over 3 ns at ss (the level shifter into their wide switches), so neither saves an
  operating point; a power-up at 25 steps a period stopped at 11.5 ns (the buffer's xq2); a
  continuation with gmin stepping off stops at its first point even at tt. Fix
  (model/measure.py): the guide is a power-up in the slowest band at 1.0 V (36 ns, 20 s at ss);
  the operating points try Newton and then source stepping with gmin stepping off (12 s against
  34 s a point at ss), the sweeps skip the first Newton where the corner's own point needed
  source stepping (8 s), and hold the bias block at the corner's solution (from the guide alone
  band 16 at 2.3 V found no point at tt); bands 24 and 31 share a transient at 1.65 V (b0..b2
  switched on). Ring at ss 312 s of CPU (dev run of model/measure.py's ring at ss, 20:34 UTC),
  frequencies within 6e-4 of the CI run's (17:20 UTC, one operating point a point; the period's
  scatter is about 4e-4). Not fixed: the continuation's failure still costs about 100 s
  at ss before the sweeps start, and each of the eighteen operating points about 8 s there.
- **Name clash.** benches/loop.py (the loop bench) and model/loop.py are both `loop` on the
  model bench's path; the bench imported the loop bench. Fix: model/loop.py is loaded by path
  under another name.
- **Model stage over its 3 core-minutes (second pass).** Before (commit 578e3aa, `VARSYN_JOBS=2
  signoff sim signoff/varsyn.toml model --corner C`, 2026-12-21 01:36 to 01:49 UTC): cpu_minutes
  2.15 (tt), 6.51 (ss), 4.62 (ff), of which the ring 96, 354 and 242 s of CPU. At ss and ff the
  continuation from 0 V stopped after about 100 and 120 s before the guided points started; at ss
  each of the eighteen guided points took an operating point by source stepping (7 s) and 450 to 590
  time points; band 31 at 1.65 V shared a transient with band 24 and ran at band 24's step, 62 a
  period. Fix (model/measure.py, model/fit.py): the continuation is tried only at tt, where it gets
  through (2 s); elsewhere the power-up guide and the corner's operating point, and where Newton
  solves that (ff) a chain of four Newton operating points gives each VCTRL point's DC state; every
  point starts with stage 1 held 0.3 V apart (from that state held but for the band's nodes where it
  exists, else by source stepping) and counts from four periods after the release, its window sized
  for a ring 5 % slower than its estimate (a short window runs again wider); 16 points instead of
  19: band 16 at 1.0, 1.65 and 2.3 V only (its place between bands 0 and 31, linear in VCTRL, gave
  its period at 1.325 and 1.975 V within 4e-4 at tt, ss and ff), band 0 at vdd dropped (it fed only
  the printed fabsmax_ghz, the oscillator bench's figure), and band 31 in a transient of its own at
  its own step; the pump's transient at a 1 ns largest step; the guide a 24 ns power-up (36 before).
  About 410 time points a point (6,507 to 6,533 a corner against 9,208 at tt before). After (commit
  03b207e, same command, 03:07 to 03:13 UTC, load average 2.7 to 4.6): cpu_minutes 1.79 (tt), 3.24
  (ss), 2.20 (ff); before and after (commit 02eaab3, its guide 36 ns) at once, one job each (02:40
  and 02:46 UTC): 5.92 against 3.10 (ss), 4.84 against 3.12 (ff). The figures stayed within their
  noise: moving every counting window one period later moved bw_min and bw_max by 0.012 to 0.016 MHz
  (tt), and the ff and ss changes of bw_max (-0.060 and +0.009 MHz) are the old band 31 at 1.65 V:
  the old measurements with that point taken 8.5e-4 slower (its own step) give 2.785 and 2.697 MHz
  against 2.787 and 2.693 now. Not fixed: at ss every point still needs its own operating point by
  source stepping (sixteen, 5 to 9 s each with the load; a held state takes gmin stepping, 10 to 15
  s), which keeps the bench at 3.1 to 5.1 core-minutes there with the machine's load; what was tried
  is in "Attempts: the model stage's cost".

## Divider chain with three CML cells (top/divider.sp, blocks/div23cml.sp, blocks/div23.sp, benches/divider.py)

- **Cell 2's modulus return could not be made fast enough through CMOS.** fo2 -> converter -> CMOS
  cell 3 -> converter -> mi2 had to fit four oscillator periods, and missed them above about
  5.5 GHz at tt even after the converter and latch speed-ups above, against a ring whose absolute
  maximum is 5.65 GHz at tt and 7.65 GHz at ff. Fix: cell 3 in CML (`div23cml_core`, half
  current, sharing the bias diodes of cells 1 and 2), so the crossing into CMOS sits after it,
  where cell 3's return has eight periods; DIV from cell 3's modulus output through one CML latch
  on cell 2's rising clock edge, DIVL its complement as before (the MASH's latency unchanged):
  no wrong count at tt, ff and cold_low from the ring and 5 % above it (divider bench, runs by
  hand, "Attempts: divider counts").
- **A released cell 4 missed its first swallow at cold_low.** With E stepping 00 -> 01 for a
  cycle of 31, cell 4 counted 23: its enable latch releases it in the same clock phase in which
  its L4 takes p, and en came four gates into that phase, after L4 had closed (divider bench,
  cold_low, ring at 5.29 GHz). Fix: L4 takes the E pin itself, settled by then (the program
  window); the hold side still clears q4 while the cell is frozen.
- **Saved start-up state with the ring's bias input open.** The start-up deck (no ring in it) left
  ib_vco unloaded: ptat's output rose to 3.13 V, the ring deck's operating point held it there,
  and the ring deck stopped at 3.1 ns ("timestep too small" at cell 1's tail sink, ss). Fix: the
  decks without the ring load ib_vco with the ring's input diode, and the ring deck leaves ib_vco
  to its operating point.
- **DIV's delay follows `ls`'s history (DR16, open).** The DIV latch's edge stays within 1 ps of
  its clock edge; the 1.2 V converter adds under 10 ps of spread, but `ls` takes 45 ps longer
  after DIV's long low phases (31, 32) than after short ones at cold_low (18 ps at tt): spread
  0.37 periods at cold_low, 0.15 at tt (divider bench). A converter from the CML latch straight
  to 3.3 V (the 1.2 V converter's current steering, hv devices) would take `ls` out of DIV's path;
  not built yet.
- **The whole-IP start-up stopped with this chain (open).** Run B's start-up deck (loop bench,
  tt) stopped at 27.91 ns on "timestep too small" at obuf's input npn, as a DIV edge rose; the
  same deck with the first chain ran through (by hand, 20:44 UTC), and so did this chain's deck
  with reltol 1e-4 or with half the time step (by hand, 21:09 UTC): a numerical stop of the
  start-up's coarse settings, not a fault of the circuit. Not fixed here: the stop repeats with a
  small change of DIV's load, and the start-up deck's settings belong to the loop bench.
- **Divider bench at 7.6 to 9.9 core-minutes a corner, of about 4.5 for the divider and hold
  together.** Profile (signoff sim of 2026-12-20 23:22 UTC at each corner; iterations from the
  tt decks rerun with `rusage all`, 02:08 to 02:16 UTC): ring 6,229 points and 30,003 Newton
  iterations (237 s at tt), source 5,869 and 23,982 (118 s), window 7,858 and 26,763 (94 s),
  start 620 points; a ring-deck iteration costs about twice another's (the ring's 44 PSP MOS and
  84 resistors). The same count held at the four corners (points within 3 %). Found on the way:
  the order check let the held first entry go uncounted, and at ss and ff the ring and source
  decks counted no 11 (the first DIV edge after `go` was skipped). Fix, each without a row's
  meaning changed: the first cycle after `go` is counted (P and E change only on DIVL's edges)
  and the order check fails without an 11; the table ends 31-32-31 (the final 32 repeated the
  31 -> 32 step, and 32 is counted inside 31-32-31); `go` at 2.5 ns (the ring runs at full swing
  and frequency within 0.3 ns of the start-up state at every corner) and the run length for a
  ring 3 % slower than its measured maximum, with a 3-period tail (5 % and 10 periods before);
  the 4.4 GHz return slack in its own deck, read over the two cycles from `go` (the same within
  4 ps from 0.5 ns, 2.5 ns and 2 or 4 cycles later, tt), the window deck at 1.875 GHz alone;
  both clocked by sines, which set no breakpoints (trapezoids cost the ret deck 39 % more points
  at tt, and the window deck 16 % more iterations at ss with the same window figures). Result at tt: 64,783 iterations against 80,748 (ring 24,077, source 19,638, window
  15,673, ret 5,395) and 15,763 points against 19,956; at ss, ff and cold_low the points fall
  alike (15,800, 15,940, 15,733 against 19,999, 20,166, 19,915). `signoff sim
  signoff/review.toml divider`, one corner at a time from 02:22 UTC with the machine's load at 4
  to 6 on 8 cores: cpu_minutes 5.69 / 8.27 / 9.19 / 5.02 (tt, ss, ff, cold_low) against 7.64 /
  8.41 / 9.94 / 7.76 before; a deck's CPU time for the same points moved by up to 1.6 times with
  the load (the ring deck at tt took 157 to 250 s for its 5,013 points), so the iterations are
  the comparison. Figures before and after (tt, ss, ff, cold_low): f_ring_ghz 5.6513 / 3.9930 /
  7.6400 / 5.2941 and 5.6510 / 3.9926 / 7.6399 / 5.2944; count errors 0 and 0; width 4.50 /
  4.30 / 4.56 / 3.39 and the same; window open/close unchanged (1.94/10.12, 1.29/9.58,
  2.34/10.44, 1.31/9.62 and 1.30/9.62); return slack 320.4 / 287.8 / 352.2 / 287.5 and 316.2 /
  282.6 / 348.4 / 292.1 ps (a sine's slower edge; over the cycles read it varies by 4 ps); delay
  spread 0.1488 / 0.2408 / 0.0886 / 0.3669 and 0.1492 / 0.2497 / 0.0940 / 0.3672 (at ss and ff
  the 11s now counted add their delays); power at tt 17.95 and 18.10 mW (its average now spans
  the table without the last 32). Tried and not kept: 20 steps a period in the ring and source
  decks (20 % fewer points, no less CPU: more Newton iterations a point; source 94 s at both,
  the ring slower); the window and ret decks at 12 to 16 ps (the converters' PMOS tail sink,
  xdut.xqg, went to NaN in its npn13G2 self-heating node at 1.3 ns in the window deck at 16 ps,
  trapezoid or sine, and at 11.6 ns in the sine ret deck at 12 ps; tt, scratch runs). Not fixed:
  the bench stays near 5 to 6 core-minutes a corner on a quiet machine (estimated from the
  iterations), over its share. What is left is the table itself: the ring and the source decks
  each run the 176 periods that 11, 11, 15, 16, 15, 31, 32, 31 and `go` need, at 25 steps a
  period, and the ring deck's iterations cost twice; the window deck's 8 ps step at 1.875 GHz
  (67 points a period) is held there by the NaN above.

## The oscillator bench at cold_low and its cost (benches/vco.py)

- **Sweeps' operating points at cold_low.** The first sweep deck (vctrl 2.3 V, bands 16 to 23)
  stopped with "timestep too small" at the transient's first point in the divider's latch
  (xdiv.xl1.xqa), after gmin and source stepping had failed (`signoff sim signoff/review.toml
  vco_cold --corner cold_low`, 19:46 UTC); the other decks' sweeps passed through gmin stepping.
  Cause: the bench, not the ring: each sweep's Newton started from the corner's operating point
  (band 0, 1.65 V) as .nodeset, with the level shifters and the bank flipped by the sweep's bits
  and vctrl moved, and the search ended in the divider's latch (the same bench passed at 15:20
  UTC; since then the divider cell and the output buffer changed, the ring did not). Fix: every
  sweep holds every node at its vctrl's DC state (.ic) except the band's (bits, level
  shifters, plates), which Newton solves alone; the states come from a chain of operating points
  in vctrl steps of 0.35 V or less from the corner's. The same ring then gave the earlier form's
  figures at cold_low (fmin 1.0679, fmax 4.9490 GHz, overlap 66.27 %, scratch run of the sweeps).
- **A DC sweep ignores the nodeset at its first point.** A `dc` sweep of vctrl from the corner's
  operating point went through gmin, source stepping and a transient op at its first point at ff
  and failed, while `op` from the same .nodeset converged at once (scratch decks, ff). Fix: the
  continuation is a chain of `op` runs, each guided by the last one's node voltages.
- **The chain to vctrl = vdd at ff.** From 3.17 V the operating point at 3.465 V failed (gmin and
  source stepping, ff). Fix: the point at vdd keeps the nodeset-guided operating point of the
  corner, as before; the chain covers the control window only.
- **Power-up run in two parts.** The first 48 ns at twice the step, then 16 ns at the step from
  every node's voltage (.ic), cost as much CPU as the single run at tt (77 s for the first part:
  the coarse step took more Newton iterations a point once the ring ran), and at three times the
  step it stopped at 9.5 ns on an HBT's temperature limiter (NaN, obuf's xq2, tt). Dropped: the
  power-up run is one run at the step.
- **The op-started twin's period creeps.** From a kick or from stage 1 held apart alike, the
  ring's period moves by about 5e-4 over its first ten periods (cold_low, scratch), a share of
  ramp_vs_op's 0.1 %. Fix: the twin counts from its twelfth period.
- **Held operating points at ss.** With every node held at its vctrl's DC state, a sweep's
  operating point at ss still went through dynamic gmin stepping (10 to 15 s: the devices' inner
  nodes start at 0 V and an HBT's temperature limiter gets NaN), and the continuation's own
  operating points took 30 s each; the bench cost 16.1 core-minutes at ss against 12.2 before
  (`signoff sim signoff/varsyn.toml vco --corner ss`, 20:35 UTC). Fix: where the corner's
  operating point needed gmin stepping, the sweeps keep the nodeset-guided operating point
  straight to source stepping (10 s) and no continuation is run.

## Run B's start-up with the retimed divider chain (benches/loop.py, top/divider.sp)

- **The start-up stopped just after DIVL's first edge.** With the chain of three CML cells and
  the CML DIV latch, run B's start-up from rest stopped with "timestep too small" at a step of
  1.4e-23 s, naming the output buffer's x1.xob.xq2 and printing the HBT temperature limiter's
  NaN: at 7.7 ns (Gear, 50 ps), 9.9 ns (Gear, 100 ps) and 10.39 ns (trap, 11.4 ps), about 1 ns
  after DIV's first rise, while ib_buf was still rising (0.66 V). The buffer's nodes were quiet
  there (its pair barely biased, collectors at vdd, thermal nodes at 0.08): the device named is
  the first one checked, not where the trouble starts. Cause, as far as found: the MASH's
  co-simulation glue (adc_bridge, d_cosim, dac_bridge) in a run where DIVL now toggles (the
  chain runs once the ring has started; the first chain gave no DIVL edge inside the start-up).
  The same trap deck with the MASH's seven outputs tied to its held word ran through 12 ns
  (scratch, tt, 22:10 UTC); with `rshunt=1e12` added instead it stopped at the same 10.3873 ns.
  Which of the three glue models forces the step was not isolated. Fix: the start-up drives
  the MASH's held word (run low selects N_int combinationally in the MASH) as static levels
  through the same 200 ohm source resistance and kit buffers, on the same nets; the measuring
  runs keep the co-simulated MASH. Open: the Gear start-up still stops with the held word
  (`signoff sim signoff/varsyn.toml loop --corner tt`, 22:24 UTC), so the bench falls back to
  trap at 11.4 ps steps, which ran 100 ns in 6.77 minutes of wall against about 0.5 for Gear
  with the first chain. That run (22:14 to 22:46 UTC, schematic) locked and counted right
  (locked 1, run B's counts 10 of 10, corrections 10 of 10 on the right side, the ring 0.187 %
  below the channel at the enable, step_err_pct 11.41; cpu_minutes 30.16), but signoff voided
  every row: the fallback's message quotes ngspice's "Error". Fix: the start-up runs on trap at
  25 steps an oscillator period from the start, with no Gear attempt.

## The loop bench's cost (benches/loop.py)

- **Run B's start-up ran 100 ns for the pump's bias line.** The 100 ns start-up (trap, 11.4 ps
  steps, about 8,750 points) was most of run B's pre-roll. What in the IP needs that long: the
  pump's bias line ib_cp, the gate line of the pump's NMOS cells charged from the bias's 20 uA,
  rises for 40 ns, overshoots (0.917 V at 50 ns) and settles near 0.822 V by 80 to 100 ns, and the
  pump's dummy node, held at out by its amplifier, was still 0.26 V below out at 100 ns (1.536
  against 1.793 V), so the ten cycles started on a dummy still catching up. The bias's core is
  within 2 mV of its 100 ns state at 40 ns and the ring's HBTs within 0.2 K of their temperature
  (the output buffer's within 1.1 K) (scratch start-up, tt, 60 ns, 01:38 UTC, against the 100 ns
  state in the loop bench's measuring run deck of the run from 22:47 UTC). The IP has no enable that
  stops the ring or the divider while the bias starts (`on` is the bias's own enable), so the
  start-up's steps stay at 25 an oscillator period. Tried first: the bias's and the pump's nodes
  left free in the first measuring run's operating point, `.nodeset` from a 30 ns start-up: with the
  bias alone free, ib_cp went to 3.3 V (the pump's cascode gate was held at its early, low value);
  with the pump free too, dynamic gmin stepping ran past 3 minutes with the HBT temperature
  limiter's NaN (tt, scratch, 01:44 UTC). Fix: the start-up runs 40 ns, and the first measuring run
  takes the pump's nodes and ib_cp from the pump's own operating point (run A's transistor blocks at
  DC with the enable low and the filter held at the channel's voltage, 5 s), and the filter at the
  channel's voltage. That operating point agrees with the 100 ns start-up on the pump's bias chain
  (ib_cp 0.8216 against 0.8220 V, pb 2.4799 against 2.4793, nd 0.7845 against 0.7850) and puts the
  dummy 18 mV below out. The first measuring run at VCTRL 1.7926 V read 3.54558 GHz (2 to 10.5 ns)
  from the 40 ns state against 3.54661 from the 100 ns state (-0.03 %: the ring's HBTs still warm
  for about 5 ns; from 6 ns on the two agree within 0.01 %); from a 30 ns state -0.045 %, from 25 ns
  -0.09 % (scratch runs, tt, 01:45 to 01:53 UTC). Loop bench at tt, `VARSYN_JOBS=2 signoff sim
  signoff/varsyn.toml loop --corner tt` (01:52 UTC, schematic): run B 14.56 minutes against 18.72
  (the run from 22:47 UTC), its start-up 2.23 minutes against 6.86; cpu_minutes 22.61 against 27.37;
  locked 1.
- **Run A's points crowd the edges (not cut).** Over 300 ns of run A (tt, scratch decks, 01:39 to
  02:05 UTC): largest step 0.5 ns 3.6 % fewer points than 0.25 ns, DIV edges within 18 ps and C1
  within 0.08 mV of it, where 0.24 ns against 0.25 ns moves them by 16 ps and 0.07 mV (the step's
  own noise); 1 ns 6 % fewer, but REF's crossings, read between points, moved by 70 ps; xtrtol 14
  stopped at 174 ns ("timestep too small" at a REF edge in its kit buffer); reltol 2e-3 19 % fewer
  but DIV edges moved by 197 ps. With 0.5 ns the whole run A at tt moved little (`signoff sim ...
  loop --corner tt`, 02:10 UTC: 15,332 points against 16,021, settle_dvctrl_mean_mv -0.039 against
  -0.042, step_err_pct 10.95 against 11.41), but at ss (02:51 UTC) settle_dvctrl_mean_mv went from
  0.647 to 1.304 mV (limit 2) and settle_vctrl_ns from 828 to 860: a move of the lock criterion's
  control-voltage figure that the 300 ns runs could not show to be noise. Run A stays at 0.25 ns.
- **The pump's dummy left behind by a restart.** With the pump from its operating point in the first
  measuring run only, the second measuring run moved the filter from 1.821 to 1.695 V and the pump's
  dummy, which its amplifier holds at out, was still 75 mV above out when the ten cycles started
  from that run's row (1.757 against 1.682 V; tt, loop bench from 01:52 UTC; in the 100 ns form it
  had been 10 mV below, catching up from the start-up). Fix: every restart of run B (both measuring
  runs and the ten cycles) takes the pump and its bias line from their operating point at its own
  filter voltage (dummy 16 mV below out, its amplifier's offset). Loop bench, `VARSYN_JOBS=2 signoff
  sim signoff/varsyn.toml loop --corner C`, schematic, run B in this form: tt (02:32 UTC; run A
  there on 0.5 ns steps): locked 1, counts 10 of 10, corrections 9 of 9 on the right side (the tenth
  within 10 ps of the balance point, not judged), the ring -0.215 % off the channel at the enable,
  run B 14.77 minutes; ss (03:35 UTC, the bench as committed): locked 1, 10 of 10 and 10 of 10,
  -0.096 %, run B 15.57 minutes against 21.26 (no second measuring run: the first read -0.16 %),
  cpu_minutes 27.77 against 31.76, minutes 20.6 against 25.8; ff (03:10 UTC, the bench as
  committed): locked 1, 10 of 10 and 10 of 10, +0.035 %, run B 18.91 minutes against 23.92,
  cpu_minutes 28.38 against 34.67, minutes 22.2 against 28.2 (ss and ff against the runs from 23:22
  UTC).

## CI's cost between two whole runs (make test, 2026-12-21)

- **The same tree over the budget in its second run.** `bash .ci/run` took 193.2 core-minutes and
  39.5 minutes from 03:57 UTC (commit 1870ba2) and 251.5 core-minutes and 50.5 minutes from 05:24
  UTC (commit ba6e14f: the same circuits and benches, a refactor of two shared helpers that gave
  identical figures at tt). The oscillator, divider, model and loop benches took 21 to 45 % more
  CPU time for the same time points; the Icarus logic bench did not move. Cause: the machine's
  CPU time per ngspice point varies between runs (also seen by each helper, 15 to 60 % with load);
  a 7 core-minute margin does not cover it. Fix: not built; the benches' own shares (row
  `ci-bench-budgets`) must come down so that the sum holds with that spread (row `ci-cost`).

## Lock, the pump's gain and the divider's edge (issue of the third review, 2026-12-21)

Runs named here are `signoff sim` on one bench at one corner from the helpers' branches of that
day (schematic; model where said), and [G], the whole CI run at the end ("Results" in README).

- **Repeated losses not flagged.** The first lock detector counted only 2 of 4 disturbances as
  losses: it learned its locked window from the last slip on, so settling values were in it and a
  later one-cycle slip stayed inside. Fix: the window is learned over the second half of the 1024
  qualifying periods (`tests/rtl/run_logic_unit.sh`, 08:37 UTC).
- **A one-cycle slip the model never made.** A one-band kick for 0.3 us was absorbed by the
  2.5 MHz loop with less than a cycle of phase. Fix: the slip case kicks two bands for 0.1 us, which
  gives exactly one cycle (swept from one to three bands, 0.1 to 0.4 us; logic bench, 09:14 UTC).
- **The logic bench crashed under its fault.** With `search-sign` applied, the mid-lock reset case
  never reaches lock and the reset test's `$fatal` ended the bench before it printed a figure. Fix:
  an unreachable reset case is a miss of the bench (`reset_lock`), so the fault fails the row
  (33 failures) instead of crashing it.
- **The pump node below compliance while its slope was measured.** The first loop-conditions deck
  set the filter with `.ic`; the homotopies failed and ngspice's transient operating point drops
  `.ic`, so the pump node sat at 0.83 V and the slope read 0.75 to 0.82 of DC. Fix: the filter is
  set to VDD/2 by `lf`'s own hold buffer, released at 0.2 ns, and the measurement fails if the node
  is more than 50 mV off (model bench, tt, about 08:44 UTC).
- **Charge carried from one lag to the next.** The pump node relaxes through R1 in about a period
  and the pump's own 0.11 pF carries charge across window edges, which biased the slope. Fix: that
  capacitance times the node's move is added to each window's charge and the lags are ordered so
  that neighbours are uncorrelated; two orders then agree within 1 %.
- **The table still at the DAC's floor after the first re-centring.** With the measured slope at
  0.93 of the DC current, 40 + 4 x code uA put the tt codes at 4 and 5. Fix: Icp = 36 + 3 x code uA;
  the tt table is 12 to 7 (model bench, 09:05 UTC).
- **The model's ring table off next to a bank carry.** Run B at tt ran 1.8 % above the table
  (band 7, 1.82 V), a DR14 residual. The oscillator bench's circuit with the IP's divider chain and
  pump moves by less than 0.01 % (`scripts/ring_loads.py`, 10:09 UTC), so it was not a load: the
  monotone cubic between bands 0 and 8 missed band 7 below the b3 carry (and band 12 at ff by
  0.83 %). Fix: the model stage measures both sides of every carry of b2 and above; the IP then
  sits within 0.06 % of the table at tt and ss (loop bench, 08:58 and 09:15 UTC).
- **The output buffer's pair past vce_max in the ring's own bench.** 1.72 V at ff in every
  oscillator sweep, none in the buffer bench: its PTAT tail's drop and the ring's common mode, lower
  than the buffer bench assumed. npn13G2v raised the input capacitance from 9.4 to 38 fF and was
  dropped. Fix: `ib_buf` zero-TC and a larger common drop (oscillator bench, ff, 10:06 UTC).
- **CLKOUT's gate too slow at 4.4 GHz.** The enable's synchroniser settled in more than a half
  period at ss and cold_low, which let runts through; three variants are in the attempts. The gate
  is clean to 3.5 GHz at every corner and at 4.4 GHz at tt and ff (row `obuf_gate_runts`, open).
- **No operating point with the gate closed from time 0.** At ff and cold_low the gate's
  flip-flops sit with their clocks at mid-rail; the buffer bench starts with the gate open and
  closes it after the duty window.
- **A rate from the first 1000 points priced heavy decks three times too high.** The divider's ring
  deck spent 167 of 208 s in its operating point, whose iterations cost about 22 times a transient
  one. Fix: rates from ngspice's transient figures alone, with a separate operating-point rate, and
  each run scaled by its equation count (`make rates`, 10:12 UTC).
- **The new divider takes the ring's operating point away at ff.** With the cascoded `div23cml` as
  the ring's load, Newton failed at ff from the power-up guide (an HBT's temperature limiter got NaN
  on the first iteration), and so did gmin and source stepping; the same deck converged at 27 C, at
  3.3 V, or with the tail cascodes shorted, and failed or passed with unrelated changes (npn13G2
  against npn13G2v cascodes), so the Newton path failed, not the circuit. Fix: the oscillator bench
  and the model stage solve band 0 at 1.65 V with the supplies at 3.3 V first and the corner's point
  from there (18 iterations); it agrees with the power-up run's state and frequency (+0.0015 %).
  Model bench at ff (commit 6e01b29, 15:13 UTC) and loop bench at ff (locked 1, 15:27 UTC).
- **The divider miscounted at ff after its power cuts.** DIVL rose too late at 8 GHz for the MASH's
  word (16 after 11 counted 18), and with the DIV converter's rtf follower at 50 uA the converter's
  delay after an 11-cycle fell 0.55 periods short of its delay after longer ones, so the source deck
  counted a 15 as 16. Fix: the edges that start DIVL's rise at 100 uA with its converter's tail at
  150 uA, the rtf follower at 100 uA, and cell 2 at 150 uA to pay for them (14.44 mW at tt). Divider
  benches at tt, ss, ff and cold_low, 0 wrong (commits e4c3fdd to 2d3058f, 14:41 to 15:26 UTC).
- **The oscillator bench's sweeps found no operating point at tt and cold_low.** With the cascoded
  divider cell the corner's operating point needed gmin stepping at tt and cold_low too, so every
  sweep's point was guided and, by the old rule for ss, went straight to source stepping, which
  failed ("timestep too small" in the bias's XQB at band 31 and 2.3 V; the whole CI run from 15:36
  UTC on commit 3b44dcc). The same deck converged by Newton from the guide with ngspice's default
  sequence (scratch run of that deck, 16:33 UTC). Fix: guided sweep points take the whole sequence;
  `vco` at tt and `vco_cold` at cold_low then met every row (commit c8b5f2c's change, 16:35 to 16:42 UTC).
- **Cascodes on the ring's tails.** hv NMOS cascodes over every bias, tail and follower sink held
  the ring inside vce_max at power-up in scratch decks, but with them on the tails Newton found no
  operating point at ff from the power-up guide; that ring change is not merged ("Attempts: the
  ring's HBTs at power-up"). Attempt 8 tried the nominal-supply route that mended the divider's
  case: the steps at 3.3 V down to -40 C converged, the step to 3.465 V did not, and whether it
  does hangs on sub-millivolt differences in the start (oscillator bench at ff, 15:40 to 16:18 UTC).
  Not fixed; the ring's tails stay uncascoded.
- **The slip case slipped no cycle in the merged model.** With the pump measured in the loop's
  conditions in the model, the logic bench's two-band kick for 0.1 us moved the phase less than a
  cycle: the detector flagged a loss but the bench counted 0 cycles (`slip_while_locked` missed in
  [G]). Kicks of two bands for 0.12 to 0.2 us and three for 0.1 to 0.15 us each slip one cycle
  (scratch `vvp` runs of the slip suite, 12:10 UTC). Fix: 0.15 us; the logic bench then ran its 42
  cases with none missed (`signoff sim signoff/varsyn.toml logic`, commit e2e1637, 12:11 UTC).
- **The drawn pump and PFD failed DRC at first.** NW.e1: the NWell enclosed the ntap rail's ends
  by 0.6 um where 0.62 is needed; M3.d: a net with one strap got a Metal3 track under minimum
  area. Fix: the well 0.8 um past the rail, tracks at least 0.6 um long; both cells then passed
  (`signoff run signoff/pfdcp.toml --only drc`, 16:58 UTC, layout).
- **Every cell of a multiplied device drawn alone.** The pump extracted as 324 MOS, which every
  bench simulating the extraction would pay for. Fix: devices drawn as 16 um pieces, 151 MOS in
  the pump's extraction and less capacitance on nup, ndn and nof (Magic extraction of the
  layout, 16:56 UTC).
- **The extracted PFD bent the pump's charge against phase.** With the drawn PFD in the pump bench
  the charge of a period moved by 0.5 to 27 fC for each oscillator period of lag, against 12.6 to
  16.6 fC on the schematic, and run B's pump gain fell to 0.77 of the model's, so the loop bench
  at tt reported no lock (`signoff sim signoff/varsyn.toml loop --corner tt`, 20:52 to 21:09 UTC,
  commit 118f510). Every net of the PFD ran a Metal2 strap across a channel of some fifty Metal3 tracks:
  50 to 100 fF a net, much of it coupling from the DN side's nets to the UP side's, and REF to its
  output took 2.1 ns against 0.85. With the coupling grounded the curve came back nearly straight,
  and with no wiring at all it matched the schematic (scratch decks of the sweep with mixed
  netlists, 21:00 to 21:12 UTC). Fix: nets whose tracks don't overlap share a row (the channel from fifty
  rows to about a dozen, the cell from 16,660 to 6,409 um2), and the enable flip-flop and the div
  line's copy of its load beside their own inputs, so refb and divb no longer run side by side:
  steps of 11.9 to 18.4 fC (pump bench at tt, 21:14 UTC, commit 716b985's tree). Every PFD gate
  was then drawn twice as wide, so the wiring no longer sets the delays: REF to UP 1.02 ns, the
  reset pulse 1.24 ns (schematic 0.77 and 0.94), and steps of 15.4 to 16.6 fC within two periods
  of t_off (scratch decks of the sweep, 22:02 UTC).
- **Run B judged one correction wrong at ff on the extraction.** A period 188 ps past t_off gave
  -1.1 fC where the model stage's balance (1759 ps) asked for a positive charge, so the loop bench
  reported no lock at ff (`signoff sim signoff/varsyn.toml loop --corner tt,ss,ff`, 22:08 to 22:38
  UTC, commit 43c20a1's parent). Run B's own fit balanced 42 to 56 ps later than the model stage at
  every corner: in the IP, DIV reaches the PFD from the divider's output inverter (1u over 4u),
  whose edge into the wider PFD input is slower than the level shifter's that the model stage's
  pump deck and run A still used. Fix: both decks and the pump bench take DIV through a copy of
  that output stage; run B's fit and the model stage then differ by 10 to 25 ps, 10 of 10
  corrections are right at each corner and `step_err_pct` is 13.06, 10.72 and 12.85 % (the same
  command, 22:44 to 23:13 UTC, commit 43c20a1).
- **The whole CI run [J] hung in the loop and divider benches.** Run A, run B and the divider's
  decks logged "mash.vvp: Unable to open input file" and then waited without end: the clone lay
  under /work/ciJ, and ngspice lowercased the d_cosim model's path to /work/cij (`bash .ci/run`
  from 23:21 UTC on commit f9768e7, stopped at 00:53). Fix: the co-simulation files are named from
  the deck's own folder (`./mash.vvp`, `./div_phase.so`, `./seq.vvp`); a MASH co-simulation then ran
  from /tmp/Up_Test (scratch deck, 00:52 UTC) and the loop and divider benches ran from /work/ciJ
  (`signoff sim` at tt, from 00:53 UTC, commits b1b0d7e and 5ef2f3b): the same figures as before.
- **The hold bench found no operating point at cold_low on the extraction.** Dynamic and true gmin
  stepping and source stepping all failed under KLU, singular at the bias resistor's inner node, so
  the bench printed nothing there ([J], and `signoff sim signoff/review.toml hold --corner cold_low`,
  01:05 UTC). The same deck without KLU converged by dynamic gmin stepping (scratch run, 01:07 UTC).
  Fix: the default solver; tt, ss and ff give [J]'s figures again and cold_low 0.784 mV and
  0.0022 uA (`signoff sim signoff/review.toml hold --corner tt,ss,ff,cold_low`, 01:08 UTC).

## CI's time on the drawn tree (make test, signoff/*.toml, 2026-12-22)

- **The loop benches started 37 minutes into a CI run of 115.9 minutes.** `signoff run` starts a
  configuration's bench runs in the order of its rows, and the locked file lists the oscillator,
  model and pump rows ahead of the loop's, so with `-j 3` the three loop benches (the longest chains
  of runs) waited behind 19 others. Fix: each models configuration starts every bench run at once
  (`-j 32`), and every ngspice run queues for a core slot by its bench's `VARSYN_PRIORITY`, the loop
  bench first (`benches/lib/spice.py`, `core_slot`). The three loop benches then ended 21, 24 and
  28 minutes after the start, and the whole run took 45 minutes beside two helpers' runs (run [M]
  in README, commit fd6d6f3).
- **The band-bit fault reran the whole oscillator bench at three corners, one after another at
  the end** (7.8, 9.9 and 11.0 minutes). Fix: the `bank` bench of the review configuration runs the
  bands each side of every carry of b3 and b4 at both ends of the window, and the fault aims at
  its row. Clean, 71.46 % at tt (`signoff sim signoff/review.toml bank --corner tt`, 05:59 UTC);
  under the fault, -270.88 % (the same on a patched copy, 06:06 UTC); in [M] the fault was caught
  at every corner in 1.8 to 3.6 minutes each, beside the other configuration's runs.
- **The drawn block's spur bench timed out in [M].** Its runs waited in the slot queue behind the
  models configurations' and passed the bench's 10-minute limit before they started. Fix: the
  limit is 120 minutes, as for the other benches that wait in the queue.
- **The pump bench's gain was not the largest serving gain (DR46).** It took the band that serves
  3.5 GHz mid-window, 5 % under the model stage's largest at ss. Fix: the bench runs the model
  stage's ring sweep and fit itself, then measures the fit's three steepest bands directly about
  their voltages. The direct figures are larger than the fit's: band 7 at tt 563.6 against
  526.3 MHz/V, band 11 at ff 583.1 against 553.1 MHz/V, so the largest gain at ff lies in band 11
  and at ss in band 3, not in the fit's first choice (`signoff sim signoff/varsyn.toml pump
  --corner tt,ss,ff --samples 0`, 07:25 to 07:32 UTC). The model's own bandwidth rows use the same
  fit and so read the ring's gain up to 7 % low; this was not changed here.
- **The routed logic missed setup on P and E** (−0.084 ns at the slow corner after four builds of
  the flow, `make flow` and `signoff sim signoff/varsyn.toml flow`, 06:00 to 06:49 UTC). Cause: the
  MASH's output select `run & act` was one gate driving seven multiplexers between the flops and the
  P and E ports, 0.08 ns past the 1.29 ns update window. Fix: the select is a flop of its own on the
  raw DIVL (`mash_select`), equal to `run & act` and falling with `run`; +0.140 ns setup, +0.080 ns
  hold, 0 violations in the whole CI run [K] (README). Details in "Attempts: setup slack of the
  routed logic".

## Documents against the design (docs/interfaces.md, rtl/cp_table.sv, model/loop.py, README, 2026-12-22)

- **Pump table's reset and range stated from the plan.** The register table gave code 6 in every
  band at reset and `cp_table`'s comment gave Icp = 50 + 5 code µA, both the plan's values, after
  the RTL had taken its reset from the table fitted at typical (`rtl/cp_table_reset.svh`) and the
  pump had become Icp = 36 + 3 code µA. Fix: both stated from the generated table and the pump's
  port table.
- **Bandwidth rows without their kind.** The README's bw_min and bw_max did not say which
  bandwidth they hold, so a reader taking the open loop's unity-gain crossover, which lies below
  the closed-loop −3 dB frequency, would read bw_min as missed. Fix: the rows name the closed-loop
  −3 dB bandwidth.
- **Lock lost after the die cools.** At typical process and 3.3 V, band 7 chosen at 125 C for
  channel 25 (3.125 GHz) runs above that channel at −40 C even at VCTRL 0 V (the ring and its bias
  on their schematics, a case outside the benches whose run is not kept). Cause: the band is
  chosen once at calibration and held, and the model's comment claimed the loop could hold a band
  anywhere in the window as temperature moves. Fix: none in the design. The interface page states
  the case and asks for CTRL.recal after a large change of die temperature, and the model's comment
  is narrowed to what it evaluates. The change of temperature that lock survives has not been
  measured (DR6's drift sweep and model case are not built).
