Varsyn review table
===================

One table for the findings of the plan's design review ("Design review of the plan": DR1 to DR12
on the first plan, DR13 to DR23 on the first loop) and for the four cases of the second reading of
the plan (below the table). Each line names the test or run that shows the fault absent, its figure
with the run that made it, and its status. Figures come from the schematics (no block is drawn
yet) or from the model, as each line says; jitter and phase noise are not estimated yet.

Runs named below:

- **[E]** ``bash .ci/run`` on a clean clone with an empty HOME (``make test``: ``signoff run`` on
  ``signoff/varsyn.toml`` and ``signoff/review.toml`` at once), 2026-12-21 from 03:57 UTC, commit
  1870ba2, 39.5 minutes of wall time on 8 cores, on this tree's circuits and benches.
- **[X]** ``make crossings``, as listed in "Corner crossings" (schematic; outside CI).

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
     - hold_vctrl tt 0.20, ss 1.67, ff 1.14, cold_low 0.78 mV; hold_pump_current 0.0004, 0.0046, 0.00006, 0.0016 uA (schematic, [E])
     - met at tt, ss, ff, cold_low
   * - DR2
     - The plan sized the crossover; the rows judge the closed-loop -3 dB bandwidth
     - ``model`` bench: model/loop.py over every band and the channels it serves, the corner's R and C, the half-period delay (rows bw_min, bw_max)
     - bw_min / bw_max: tt 2.342 / 2.745, ss 2.144 / 2.693, ff 2.511 / 2.787 MHz (model fitted to the schematic, [E])
     - met at tt, ss, ff
   * - DR3
     - Phase margin at slow passives and high gain
     - ``model`` bench: pm_min_deg with the corner's R and C (row phase_margin)
     - tt 65.4, ss 64.0, ff 66.3 degrees (model, [E])
     - met at tt, ss, ff
   * - DR4
     - A five-step search leaves up to a full band step
     - ``model`` bench: cold start on every integer channel 14 to 28 and a fractional channel whose control voltage lies farthest from VDD/2, at each corner (row cold_start); ``logic`` bench cases at the band-step edges
     - lock_us 28.588 at tt, ss and ff, every channel locked (model, [E]); logic bench 0 failures of 22 cases ([E])
     - met
   * - DR5
     - Nothing in the divider path works past the control window
     - ``divider`` bench (review row divider_counts): the chain clocked by the ring at its corner's absolute maximum (top band, VCTRL at vdd) and by a source 5 % above it
     - wrong counts 0 of 23 (tt), 0 of 21 (ss), 0 of 22 (ff), 0 of 22 (cold_low); ring 5.651, 3.993, 7.640, 5.294 GHz (schematic, [E])
     - met at tt, ss, ff, cold_low
   * - DR6
     - A PTAT tuning current moves the ring with temperature
     - ``ptat`` bench, review row ztat_drift, every corner; a drift sweep of the ring and a model case (calibrate cold, ramp to hot, lock held)
     - ztat_drift tt 0.508, ss 0.504, ff 0.718, cold_low 0.504 % (schematic, [E])
     - met for the bias; the ring's drift sweep and the model case are not built yet
   * - DR7
     - A cell switched into the chain from an arbitrary state miscounts
     - ``divider`` bench stepping 15-16-15 and 31-32-31 on successive cycles (review row divider_counts); the model's count assertion
     - as DR5 (the sequences 15-16-15 and 31-32-31 are in the divider bench and the logic bench); the model asserts every count (no assertion fired in the logic bench, [E])
     - met at tt, ss, ff, cold_low
   * - DR8
     - Cell 1's modulus return crosses CML/CMOS twice in one period
     - ``divider`` bench: return-path slack at 4.4 GHz (review row divider_return_slack)
     - tt 316.2, ss 282.6, ff 348.4, cold_low 292.1 ps (schematic, [E])
     - met at tt, ss, ff, cold_low
   * - DR9
     - Spur budgeted at the lowest-gain band at typical
     - ``pump`` bench at every corner with the largest measured gain that serves a channel; ten seeds
     - the model prints that gain: kvco_max_mhz_v tt 527.2, ss 417.1, ff 557.2 MHz/V ([E]); no spur figure
     - open: the pump bench is not built yet
   * - DR10
     - The loop bench too long for CI
     - ``loop`` bench prints ms a time point, minutes and cpu_minutes at each corner; make test prints the sum
     - run A 16,019 points at 19.3 ms (tt), 13,782 at 18.0 ms (ss), 18,559 at 18.1 ms (ff); run B (a 40 ns start-up, two measuring runs, ten cycles) 16,304 points at 36.4 ms (tt), 16,303 at 38.9 ms (ss), 16,303 at 47.0 ms (ff); 21.2, 22.7, 26.5 core-minutes ([E])
     - over the plan's 14 core-minutes a corner (row ci-bench-budgets); CI's whole budget as DR18
   * - DR11
     - A lock criterion that can never hold
     - ``loop`` bench prints each part of the criterion beside ``locked``
     - spacing 1.69 (tt), 1.76 (ss), 1.73 (ff) periods (limit 3), 0 of 64 counts wrong, mean difference 0.21, 0.19, 0.42 mV (limit 2), printed part by part ([E])
     - met (the criterion is printed part by part)
   * - DR12
     - The MASH clocked too fast during the search
     - ``logic`` bench (the MASH gated during the search, the counter on DIV/2, fractional channels); the flow's timing
     - logic bench 0 failures ([E]); no flow figure
     - met in the logic; the flow is not built yet
   * - DR13
     - The ring's top band under 3.5 GHz at ss
     - ``vco`` bench at tt, ss, ff (rows range_low, range_high, band_overlap); ``vco_cold`` at cold_low
     - range_low / range_high / band_overlap: tt 1.252 / 5.238 GHz / 68.8 %, ss 0.973 / 3.810 / 69.8, ff 1.602 / 6.910 / 68.2, cold_low 1.068 / 4.951 / 66.2 (schematic, [E])
     - met at tt, ss, ff, cold_low
   * - DR14
     - The ring ran 2.3 % fast in the whole-IP run
     - ``vco`` bench: the frequency after a supply ramp (48 ns tt and ff, 54 ns ss, 64 ns cold_low: where the ring has settled at the corner) against the operating point (printed at tt, ss, ff; review row ramp_vs_op at cold_low); ``loop`` run B: the ring against the channel at the enable and the phase error throughout
     - ramp against operating point: tt 0.0095, ss 0.0009, ff 0.0058, cold_low 0.0242 % (schematic, [E]; the old floating bank ran 5.9 % fast after a ramp, tt); run B: the ring -0.216 % (tt), -0.054 % (ss), +0.031 % (ff) off the channel at the enable
     - met at tt, ss, ff, cold_low; about 1.8 % of the IP's excess over the model's table is still unexplained (run B reaches the channel through its measuring runs)
   * - DR15
     - The divider bench ran at a fixed 5.5 GHz
     - ``divider`` bench clocked by the ring itself at its absolute maximum and by a source 5 % above it
     - ring at its absolute maximum: tt 5.651, ss 3.993, ff 7.640, cold_low 5.294 GHz; source 5.934, 4.192, 8.022, 5.559 GHz; 0 counts wrong (schematic, [E])
     - met at tt, ss, ff, cold_low
   * - DR16
     - DIV's edge depends on the modulus
     - ``divider`` bench: spread of DIV's delay in oscillator periods (review row divider_delay_spread, at most 0.02); DIV retimed by a CML latch on cell 2's clock
     - tt 0.149, ss 0.250, ff 0.094, cold_low 0.367 periods (schematic, [E]); the CML-to-CMOS converter after the latch carries most of it ("Attempts: divider counts")
     - open: pending at every corner
   * - DR17
     - The CML-to-CMOS converter's swing follows its PTAT tail
     - ``divider`` bench at cold_low (converters whose swing does not follow the tail)
     - cold_low: 0 of 22 counts wrong, return slack 292.1 ps; DIV high 3.39 periods against the row's 4 (review row divider_width) (schematic, [E])
     - counts met at cold_low; DIV's width at cold_low pending
   * - DR18
     - CI took 100 of its 120 minutes with half the specification unbuilt
     - each bench prints cpu_minutes; make test prints the sum
     - 193.2 core-minutes for 35 bench runs, 39.5 minutes of wall time on 8 cores ([E]): a corner of vco 7.8 to 10.6, model 2.3 to 4.0, loop 21.2 to 26.5, the review benches 9.7 to 10.5 (the divider 7.2 to 7.7), the two faults 35.6 in all
     - within CI's whole budget (200 core-minutes, 40 minutes) in [E], not reliably: a second whole run on the same machine (from 05:24 UTC, commit ba6e14f) took 21 to 45 % more CPU time in the same benches, 251.5 core-minutes and 50.5 minutes in all (row ci-cost); the benches' shares are pending (row ci-bench-budgets)
   * - DR19
     - The hold bench finds no operating point at tt and ss
     - ``hold`` bench at every corner
     - as DR1
     - met at tt, ss, ff, cold_low
   * - DR20
     - The search counter's threshold written for DIV, not DIV/2
     - ``logic`` bench cold starts on every kind of channel; ``model`` cold starts
     - logic bench 0 failures of 22 cases; model cold starts: every channel locked at tt, ss, ff ([E])
     - met
   * - DR21
     - The spur row read the largest gain of any band
     - ``pump`` bench with the largest gain among the bands and control voltages that serve a channel; the model prints that gain
     - as DR9
     - open: the pump bench is not built yet
   * - DR22
     - The MASH's update window on the shortest cycle
     - ``divider`` bench on modulus 11 at 1.875 GHz, at the fastest band that serves that channel (review rows divider_window_open and divider_window_close); the flow's slack
     - margins open / close: tt 0.56 / 0.82, ss 1.21 / 0.28, ff 0.16 / 1.14, cold_low 1.20 / 0.32 oscillator periods (schematic, [E]); the window is written in "Divider program"
     - met in the divider; the flow is not built yet
   * - DR23
     - The first core-minute budget did not add up
     - make test's core-minute sum
     - as DR18 ([E])
     - as DR18: open (rows ci-cost, ci-bench-budgets)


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
     - 0 failures of 22 cases, around the model with the plan's files ([E])
     - met
   * - 2
     - The specification's corners never pair cold with low supply, where base-emitter voltages
       are highest and the bipolar stages have least headroom.
     - The review configuration's corner cold_low (ss, wcs, -40 C, 3.135 V) for the bias, ring,
       divider, pump, buffer and hold benches; the other crossings by ``make crossings``
       ("Corner crossings").
     - bias, pump, buffer, hold, oscillator and the divider's counts met at cold_low ([E]); DIV's
       width and delay spread there missed ([E]); crossings: see "Corner crossings" ([X])
     - open: the divider's width and spread at cold_low are pending
   * - 3
     - Three control voltages a band can hide the gain's variation (an S-shaped curve).
     - The oscillator bench's local slopes at six points in bands 0, 15 and 31; the model takes
       the ring's gain against VCTRL in every band (a monotone cubic through the measured points)
       and prints the largest gain among the bands and control voltages that serve a channel.
     - local Kvco/f 11.98 to 16.50 %/V at tt, 10.64 to 16.02 ss, 12.50 to 16.72 ff (schematic,
       [E]); largest serving gain 527.2 MHz/V tt, 417.1 ss, 557.2 ff (model, [E])
     - met in the model; the pump bench that uses that gain is not built yet
   * - 4
     - The transistor loop's power leaves out the logic, which draws nothing in ngspice.
     - The loop bench adds the plan's 3 mW logic allocation to run B's power and prints both parts
       with their sources, until the routed logic's power replaces it.
     - tt: 55.26 mW, of which 52.26 mW from the transistors and 3.0 mW the logic allocation ([E])
     - open: the flow is not built yet
