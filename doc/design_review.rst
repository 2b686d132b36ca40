Varsyn review table
===================

One table for the findings of the plan's design review ("Design review of the plan": DR1 to DR12
on the first plan, DR13 to DR23 on the first loop) and for the four cases of the second reading of
the plan (below the table). Each line names the test or run that shows the fault absent, its figure
with the run that made it, and its status. Figures come from the schematics (no block is drawn
yet) or from the model, as each line says; jitter and phase noise are not estimated yet.

Runs named below (2026-12-20):

- **[C]** ``bash .ci/run`` on a clean clone with an empty HOME (``make test``: ``signoff run`` on
  ``signoff/varsyn.toml`` and ``signoff/review.toml`` at once), from 22:07 UTC, 64 minutes of wall
  time on 8 cores, on this tree's circuits and benches.
- **[D]** the divider bench of the three-CML-cell chain with DIV retimed, run by hand at each corner
  from 19:52 to 20:58 UTC with the corner's header and cells (schematic; that chain is recorded
  in "Attempts: divider counts" and is not in the tree).
- **[X]** ``make crossings`` in pieces, 14:38 to 16:53 UTC, as listed in "Corner crossings"
  (schematic; outside CI).

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 35 15

   * - #
     - finding
     - test or run
     - figure
     - status

   * - DR1
     - Band search can't hold VCTRL at VDD/2
     - ``hold`` bench, review rows hold_vctrl and hold_pump_current, tt, ss, ff, cold_low
     - hold_vctrl tt 0.20, ss 1.67, ff 1.14, cold_low 0.78 mV; hold_pump_current 0.0004, 0.0046, 0.00006, 0.0016 uA (schematic, [C])
     - met at tt, ss, ff, cold_low
   * - DR2
     - The plan sized the crossover; the rows judge the closed-loop -3 dB bandwidth
     - ``model`` bench: model/loop.py over every band and the channels it serves, the corner's R and C, the half-period delay (rows bw_min, bw_max)
     - bw_min / bw_max: tt 2.334 / 2.753, ss 2.159 / 2.685, ff 2.513 / 2.847 MHz (model fitted to the schematic, [C])
     - met at tt, ss, ff
   * - DR3
     - Phase margin at slow passives and high gain
     - ``model`` bench: pm_min_deg with the corner's R and C (row phase_margin)
     - tt 65.3, ss 64.1, ff 66.1 degrees (model, [C])
     - met at tt, ss, ff
   * - DR4
     - A five-step search leaves up to a full band step
     - ``model`` bench: cold start on every integer channel 14 to 28 and a fractional channel whose control voltage lies farthest from VDD/2, at each corner (row cold_start); ``logic`` bench cases at the band-step edges
     - lock_us 28.588 at tt, ss and ff, every channel locked (model, [C]); logic bench 0 failures of 22 cases ([C])
     - met
   * - DR5
     - Nothing in the divider path works past the control window
     - ``divider`` bench (review row divider_counts): in the tree, the first chain's bench at 5.5 GHz from a source; the bench clocked by the ring at its absolute maximum and 5 % above it went with the retimed chain, which is not in the tree
     - first chain, bench at 5.5 GHz from a source: wrong counts tt 4 of 32, ss 16 of 32, ff 0 of 34, cold_low no DIV edge (schematic, [R]); the retimed chain clocked by the ring at its absolute maximum: tt 9 of 27, ss 0 of 30, ff 6 of 29, cold_low no figure ([C], not in the tree)
     - open: pending (attempts recorded); the ring-clocked bench is recorded, not in the tree
   * - DR6
     - A PTAT tuning current moves the ring with temperature
     - ``ptat`` bench, review row ztat_drift, every corner; a drift sweep of the ring and a model case (calibrate cold, ramp to hot, lock held)
     - ztat_drift tt 0.508, ss 0.504, ff 0.718, cold_low 0.504 % (schematic, [C])
     - met for the bias; the ring's drift sweep and the model case are not built yet
   * - DR7
     - A cell switched into the chain from an arbitrary state miscounts
     - ``divider`` bench stepping 15-16-15 and 31-32-31 on successive cycles (review row divider_counts); the model's count assertion
     - as DR5 (the sequences 15-16-15 and 31-32-31 are in both benches); the model asserts every count (no assertion fired in the logic bench, [C])
     - open: pending (attempts recorded); the ring-clocked bench is recorded, not in the tree
   * - DR8
     - Cell 1's modulus return crosses CML/CMOS twice in one period
     - ``divider`` bench: return-path slack at 4.4 GHz (review row divider_return_slack)
     - tt 155.6, ss 278.2, ff 356.1 ps, cold_low no figure (first chain, [R])
     - open at cold_low: pending
   * - DR9
     - Spur budgeted at the lowest-gain band at typical
     - ``pump`` bench at every corner with the largest measured gain that serves a channel; ten seeds
     - the model prints that gain: kvco_max_mhz_v tt 524.3, ss 416.7, ff 556.2 MHz/V ([C]); no spur figure
     - open: the pump bench is not built yet
   * - DR10
     - The loop bench too long for CI
     - ``loop`` bench prints ms a time point, minutes and cpu_minutes at each corner; make test prints the sum
     - run A 16,021 points at 30.2 ms (tt), 13,768 at 21.6 ms (ss), 18,562 at 21.4 ms (ff); run B 16,308 points at 44.7 ms (tt), 16,303 at 42.4 ms (ss), 16,309 at 49.1 ms (ff); 23.9, 28.0, 28.5 core-minutes ([C])
     - open: the bench costs about twice the plan's 14 core-minutes a corner (row ci-cost)
   * - DR11
     - A lock criterion that can never hold
     - ``loop`` bench prints each part of the criterion beside ``locked``
     - spacing 1.69 (tt), 1.79 (ss), 1.73 (ff) periods (limit 3), 0 of 64 counts wrong, mean difference -0.04, 0.65, 0.37 mV (limit 2), printed part by part ([C])
     - met (the criterion is printed part by part)
   * - DR12
     - The MASH clocked too fast during the search
     - ``logic`` bench (the MASH gated during the search, the counter on DIV/2, fractional channels); the flow's timing
     - logic bench 0 failures ([C]); no flow figure
     - met in the logic; the flow is not built yet
   * - DR13
     - The ring's top band under 3.5 GHz at ss
     - ``vco`` bench at tt, ss, ff (rows range_low, range_high, band_overlap); ``vco_cold`` at cold_low
     - range_low / range_high / band_overlap: tt 1.252 / 5.238 GHz / 68.8 %, ss 0.973 / 3.810 / 69.8, ff 1.602 / 6.910 / 68.2, cold_low 1.068 / 4.951 / 66.2 (schematic, [C]; cold_low once the sweeps start from their control voltage's DC state)
     - met at tt, ss, ff, cold_low
   * - DR14
     - The ring ran 2.3 % fast in the whole-IP run
     - ``vco`` bench: the frequency 64 ns after a supply ramp against the operating point (printed at tt, ss, ff; review row ramp_vs_op at cold_low); ``loop`` run B: the ring against the channel at the enable and the phase error throughout
     - ramp against operating point: tt 0.0069, ss 0.0269, ff 0.0119, cold_low 0.0221 % (schematic, [C]; the old floating bank ran 5.9 % fast after a ramp, tt); run B: the ring -0.180 % (tt), +0.037 % (ss), +0.075 % (ff) off the channel at the enable, phase error within -2.01 to +0.88 oscillator periods (limit +-3) ([C])
     - met at tt, ss, ff, cold_low; about 1.8 % of the IP's excess over the model's table is still unexplained (run B reaches the channel through its measuring runs)
   * - DR15
     - The divider bench ran at a fixed 5.5 GHz
     - ``divider`` bench clocked by the ring itself at its absolute maximum and by a source 5 % above it (with the retimed chain, not in the tree)
     - ring at its absolute maximum: tt 5.608, ss 3.959, ff 7.586, cold_low 5.239 GHz ([C])
     - open: that bench is recorded with the retimed chain, not in the tree
   * - DR16
     - DIV's edge depends on the modulus
     - ``divider`` bench: spread of DIV's delay in oscillator periods (a row at most 0.02 with the retimed chain)
     - first chain: not measured (its bench has no such figure); retimed chain 0.025 tt, 0.019 ss, 0.96 ff ([C], not in the tree)
     - open: the retimed chain is not in the tree
   * - DR17
     - The CML-to-CMOS converter's swing follows its PTAT tail
     - ``divider`` bench at cold_low
     - first chain: no DIV edge at cold_low [R]; the retimed chain's converter swung 0.04 to 0.90 V there and cell 3 toggled (attempts record), not in the tree
     - open
   * - DR18
     - CI took 100 of its 120 minutes with half the specification unbuilt
     - each bench prints cpu_minutes; make test prints the sum
     - 242.0 core-minutes for 34 bench runs (the divider bench at cold_low stopped and printed none), 64 minutes of wall time on 8 cores ([C]): a corner of vco 9.9 to 13.2, model 3.8 to 7.7, loop 23.9 to 28.5, the review benches 17.3 to 20.3 (the divider 12.2 to 14.9), the two faults 38.1 in all
     - open: over the plan's 200 core-minutes and 40 minutes (row ci-cost)
   * - DR19
     - The hold bench finds no operating point at tt and ss
     - ``hold`` bench at every corner
     - as DR1
     - met at tt, ss, ff, cold_low
   * - DR20
     - The search counter's threshold written for DIV, not DIV/2
     - ``logic`` bench cold starts on every kind of channel; ``model`` cold starts
     - logic bench 0 failures of 22 cases; model cold starts: every channel locked at tt, ss, ff ([C])
     - met
   * - DR21
     - The spur row read the largest gain of any band
     - ``pump`` bench with the largest gain among the bands and control voltages that serve a channel; the model prints that gain
     - as DR9
     - open: the pump bench is not built yet
   * - DR22
     - The MASH's update window on the shortest cycle
     - ``divider`` bench on modulus 11 at 1.875 GHz (rows of the window's margins with the retimed chain); the flow's slack
     - first chain: the window stated in "Divider program" (4.2 periods after an 11-cycle) is not measured by its bench; the retimed chain met it at tt, ss, ff ([C], not in the tree)
     - open for the first chain; the flow is not built yet
   * - DR23
     - The first core-minute budget did not add up
     - make test's core-minute sum
     - 242.0 core-minutes for 34 bench runs (the divider bench at cold_low stopped and printed none), 64 minutes of wall time on 8 cores ([C]): a corner of vco 9.9 to 13.2, model 3.8 to 7.7, loop 23.9 to 28.5, the review benches 17.3 to 20.3 (the divider 12.2 to 14.9), the two faults 38.1 in all
     - open: over the plan's 200 core-minutes and 40 minutes (row ci-cost)


Cases of the second reading of the plan
---------------------------------------

Cases found by a second reading of the plan of record and the specification, before anything was
simulated; each is entered in the project's words with what the project did about it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 25 15

   * - case
     - failing case
     - test or run
     - figure
     - status
   * - 1
     - A large step of the frequency word while locked is followed by the loop, not by a new band
       search: the control voltage can settle outside the pump's compliance window, and a large
       step down can clock the MASH faster than it is timed for.
     - The sequencer runs the whole sequence for every accepted word, applied whole (gate the
       MASH, hold, search, load the pump code, close, qualify lock); a write during calibration is
       refused whole. ``logic`` bench: word changes of 12 % and 2:1 with the final band and VCTRL
       checked, and the refused words.
     - 0 failures of 22 cases, around the model with the plan's files ([C])
     - met
   * - 2
     - The specification's corners never pair cold with low supply, where base-emitter voltages
       are highest and the bipolar stages have least headroom.
     - The review configuration's corner cold_low (ss, wcs, -40 C, 3.135 V) for the bias, ring,
       divider, pump, buffer and hold benches; the other crossings by ``make crossings``
       ("Corner crossings").
     - bias, pump, buffer, hold and oscillator met at cold_low ([C]); the divider in the tree gives
       no DIV edge there ([C]); crossings: see "Corner crossings" ([X])
     - open: the divider at cold_low is pending
   * - 3
     - Three control voltages a band can hide the gain's variation (an S-shaped curve).
     - The oscillator bench's local slopes at six points in bands 0, 15 and 31; the model takes
       the ring's gain against VCTRL in every band (a monotone cubic through the measured points)
       and prints the largest gain among the bands and control voltages that serve a channel.
     - local Kvco/f 11.98 to 16.50 %/V at tt, 10.64 to 16.02 ss, 12.50 to 16.72 ff (schematic,
       [C]); largest serving gain 524.3 MHz/V tt, 416.7 ss, 556.2 ff (model, [C])
     - met in the model; the pump bench that uses that gain is not built yet
   * - 4
     - The transistor loop's power leaves out the logic, which draws nothing in ngspice.
     - The loop bench adds the plan's 3 mW logic allocation to run B's power and prints both parts
       with their sources, until the routed logic's power replaces it.
     - tt: 50.64 mW, of which 47.64 mW from the transistors and 3.0 mW the logic allocation ([C])
     - open: the flow is not built yet
