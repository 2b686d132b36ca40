Varsyn review table
===================

One table for the findings of the plan's design review ("Design review of the plan": DR1 to DR12
on the first plan, DR13 to DR23 on the first loop, DR24 to DR39 on the logic, model and corners,
DR40 to DR47 on the drawn PFD and pump) and for the four cases of the second reading of
the plan (below the table). Each line names the test or run that shows the fault absent, its figure
with the run that made it, and its status. Figures come from the extracted PFD and pump with the
other blocks' schematics, from the schematics alone or from the model, as each line says; jitter
and phase noise are not estimated yet.

Runs named below:

- **[K]** ``bash .ci/run`` on a clean clone with an empty HOME, 2026-12-22 from 07:58 UTC, commit
  7727e4b: the PFD and pump from their extraction, the logic routed by ``make flow``.
- **[J]** ``bash .ci/run`` on a clean clone with an empty HOME (``make test``: ``make layout``, then
  ``signoff run`` on ``signoff/varsyn.toml``, ``signoff/review.toml`` and ``signoff/pfdcp.toml`` at
  once), 2026-12-21 from 23:21 UTC, commit f9768e7: the PFD and pump from their extraction in every
  bench.
- **[I]** ``bash .ci/run`` on a clean clone with an empty HOME (``make test``: ``signoff run`` on
  ``signoff/varsyn.toml`` and ``signoff/review.toml`` at once), 2026-12-21 from 16:43 UTC, commit
  c8b5f2c, every block from its schematic (the PFD and pump with their wire estimates).
- **[G]** the same, from 11:16 UTC, commit 30c176f, on the tree before its divider (DIV through
  ``ls``).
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
     - hold_vctrl tt 0.20, ss 1.67, ff 1.14, cold_low 0.78 mV; hold_pump_current 0.0004, 0.0046, 0.00006, 0.0016 uA (schematic, [I])
     - met at tt, ss, ff, cold_low
   * - DR2
     - The plan sized the crossover; the rows judge the closed-loop -3 dB bandwidth
     - ``model`` bench: model/loop.py over every band and the channels it serves, the corner's R and C, the half-period delay (rows bw_min, bw_max)
     - bw_min / bw_max: tt 2.357 / 2.665, ss 2.124 / 2.553, ff 2.379 / 2.684 MHz (model fitted to the schematic, [I])
     - met at tt, ss, ff
   * - DR3
     - Phase margin at slow passives and high gain
     - ``model`` bench: pm_min_deg with the corner's R and C (row phase_margin)
     - tt 65.6, ss 64.6, ff 66.5 degrees (model, [I])
     - met at tt, ss, ff
   * - DR4
     - A five-step search leaves up to a full band step
     - ``model`` bench: cold start on every integer channel 14 to 28 and a fractional channel whose control voltage lies farthest from VDD/2, at each corner (row cold_start); ``logic`` bench cases at the band-step edges
     - lock_us 35.756 at tt, ss and ff, every channel locked (model, [I]); logic bench 0 failures of 42 cases ([I])
     - met
   * - DR5
     - Nothing in the divider path works past the control window
     - ``divider`` bench (review row divider_counts): the chain clocked by the ring at its corner's absolute maximum (top band, VCTRL at vdd) and by a source 5 % above it
     - wrong counts 0 of 22 (tt), 0 of 20 (ss), 0 of 21 (ff), 0 of 20 (cold_low) in the main decks and 0 of 17 or 18 in the channel decks; ring 5.645, 3.993, 7.657, 5.290 GHz (schematic, [I])
     - met at tt, ss, ff, cold_low
   * - DR6
     - A PTAT tuning current moves the ring with temperature
     - ``ptat`` bench, review row ztat_drift, every corner; a drift sweep of the ring and a model case (calibrate cold, ramp to hot, lock held)
     - ztat_drift tt 0.508, ss 0.504, ff 0.718, cold_low 0.504 % (schematic, [I])
     - met for the bias; the ring's drift sweep and the model case are not built yet; a band
       chosen at 125 C misses channel 25 at -40 C (a case outside the benches), so the interface
       page asks for recal after a large change of temperature
   * - DR7
     - A cell switched into the chain from an arbitrary state miscounts
     - ``divider`` bench stepping 15-16-15 and 31-32-31 on successive cycles (review row divider_counts); the model's count assertion
     - as DR5 (the sequences 15-16-15 and 31-32-31 are in the divider bench and the logic bench); the model asserts every count (no assertion fired in the logic bench, [I])
     - met at tt, ss, ff, cold_low
   * - DR8
     - Cell 1's modulus return crosses CML/CMOS twice in one period
     - ``divider`` bench: return-path slack at 4.4 GHz (review row divider_return_slack)
     - tt 152.2, ss 124.5, ff 279.3, cold_low 135.3 ps (schematic, [I]; cell 2 tapered to 150 uA took about 120 ps of it at tt)
     - met at tt, ss, ff, cold_low
   * - DR9
     - Spur budgeted at the lowest-gain band at typical
     - ``pump`` bench at every corner with the largest measured gain that serves a channel (rows ref_spur, ref_spur_mismatch); ten seeds at tt
     - spur_dbc -42.29 (tt), -46.75 (ss), -39.33 (ff) dBc, ten seeds at tt -42.86 to -41.79, with 566.4, 407.0, 582.5 MHz/V in bands 7, 0, 12 at codes 8, 12, 7 (extracted PFD and pump, [J]); the drawn block alone (row ref_spur_drawn) the same decks
     - met at tt, ss, ff and over ten seeds
   * - DR10
     - The loop bench too long for CI
     - ``loop`` bench prints ms a time point, minutes and cpu_minutes at each corner; make test prints the sum
     - run A 15,985 points at 39.3 ms (tt), 13,733 at 30.7 ms (ss), 18,570 at 33.7 ms (ff); run B's ten cycles 16,309 points at 69.0 ms (tt), 16,307 at 72.6 ms (ss), 16,307 at 74.9 ms (ff); 41.3, 47.5, 50.6 core-minutes, the bench's points 58,474, 55,150, 64,450 ([I], the machine loaded by both configurations)
     - over the plan's 14 core-minutes a corner (row ci-bench-budgets); CI's whole budget as DR18
   * - DR11
     - A lock criterion that can never hold
     - ``loop`` bench prints each part of the criterion beside ``locked``
     - spacing 1.64 (tt), 1.76 (ss), 1.72 (ff) periods (limit 3), 0 of 64 counts wrong, mean difference -0.04, 0.88, 0.22 mV (limit 2), printed part by part ([I])
     - met (the criterion is printed part by part)
   * - DR12
     - The MASH clocked too fast during the search
     - ``logic`` bench (the MASH gated during the search, the counter on DIV/2, fractional channels); the flow's timing
     - logic bench 0 failures of 42 cases ([I]); no flow figure
     - met in the logic; the flow is not built yet
   * - DR13
     - The ring's top band under 3.5 GHz at ss
     - ``vco`` bench at tt, ss, ff (rows range_low, range_high, band_overlap); ``vco_cold`` at cold_low
     - range_low / range_high / band_overlap: tt 1.252 / 5.236 GHz / 68.7 %, ss 0.973 / 3.812 / 69.8, ff 1.603 / 6.911 / 68.2, cold_low 1.068 / 4.950 / 66.2 (schematic, [I])
     - met at tt, ss, ff, cold_low
   * - DR14
     - The ring ran 2.3 % fast in the whole-IP run
     - ``vco`` bench: the frequency after a supply ramp (48 ns tt and ff, 54 ns ss, 64 ns cold_low: where the ring has settled at the corner) against the operating point (printed at tt, ss, ff; review row ramp_vs_op at cold_low); ``loop`` run B: the ring against the channel at the enable and the phase error throughout
     - ramp against operating point: tt 0.0478, ss 0.0120, ff 0.0015, cold_low 0.0678 % (schematic, [I]; the old floating bank ran 5.9 % fast after a ramp, tt); run B: the ring +0.045 % (tt), -0.001 % (ss), +0.005 % (ff) off the channel at the enable, preset from the model stage's table alone
     - met at tt, ss, ff, cold_low; the 1.8 % left was the model stage's table at the bank's carries (DR30)
   * - DR15
     - The divider bench ran at a fixed 5.5 GHz
     - ``divider`` bench clocked by the ring itself at its absolute maximum and by a source 5 % above it
     - ring at its absolute maximum: tt 5.645, ss 3.993, ff 7.657, cold_low 5.290 GHz; source 5.928, 4.193, 8.040, 5.555 GHz; 0 counts wrong (schematic, [I])
     - met at tt, ss, ff, cold_low
   * - DR16
     - DIV's edge depends on the modulus
     - ``divider`` bench: spread of DIV's delay in oscillator periods (review row divider_delay_spread, at most 0.02); DIV retimed by a CML latch on cell 2's clock
     - at 3.5 GHz (moduli 25 to 32): tt 0.0028, ss 0.0036, ff 0.0026, cold_low 0.0060 periods; at 1.875 and 2.5 GHz (11 to 18, 17 to 24), the larger: 0.0020, 0.0080, 0.0039, 0.0146 (schematic, [I]); edge times within 0.21 ps (0.0004 to 0.0007 periods), shown against a run at half the step and a tenth of reltol
     - met at tt, ss, ff, cold_low
   * - DR17
     - The CML-to-CMOS converter's swing follows its PTAT tail
     - ``divider`` bench at cold_low (converters whose swing does not follow the tail)
     - cold_low: 0 of 20 counts wrong (main decks) and 0 of 18 (channel decks), return slack 135.3 ps; DIV high at least 4.75 and 4.40 periods (schematic, [I])
     - met at cold_low
   * - DR18
     - CI took 100 of its 120 minutes with half the specification unbuilt
     - each bench prints cpu_minutes; make test prints the sum
     - 444.4 core-minutes of CPU for 39 bench runs and 92 minutes of wall time on 8 cores ([I]); a corner of vco 14.8 to 21.7, model 6.6 to 12.3, loop 41.3 to 50.6, the review benches 27.0 to 32.3 a corner (the two divider benches 20.9 to 25.6), the two faults 81.0 in all; [G] had 345.2 and 88
     - open: over CI's budget (rows ci-cost, ci-bench-budgets); counts in DR33
   * - DR19
     - The hold bench finds no operating point at tt and ss
     - ``hold`` bench at every corner
     - as DR1
     - met at tt, ss, ff, cold_low
   * - DR20
     - The search counter's threshold written for DIV, not DIV/2
     - ``logic`` bench cold starts on every kind of channel; ``model`` cold starts
     - logic bench 0 failures of 42 cases ([I]); model cold starts: every channel locked at tt, ss, ff ([I])
     - met
   * - DR21
     - The spur row read the largest gain of any band
     - ``pump`` bench: the ring measured in the band that serves 3.5 GHz mid-window at five control voltages, its steepest Kvco/f in the window taken at 3.5 GHz; the table's code for that band; the model prints the largest serving gain beside it
     - 566.4 (tt), 407.0 (ss), 582.5 (ff) MHz/V against the model's largest serving gain 526.3, 427.5, 556.9 MHz/V; at ss the bench's figure is the lower, because the model's largest gain lies in band 2 (1.82 V, 3.38 GHz), which tunes steeper than band 0 (pump bench and model, [J])
     - met at tt and ff; open at ss: the bench's gain is 5 % under the model's (pending item bench-pump-gain-search)
   * - DR22
     - The MASH's update window on the shortest cycle
     - ``divider`` bench on modulus 11 at 1.875 GHz, at the fastest band that serves that channel (review rows divider_window_open and divider_window_close); the flow's slack
     - margins open / close: tt 0.54 / 1.04, ss 0.77 / 0.96, ff 0.39 / 1.10, cold_low 0.72 / 1.09 oscillator periods (schematic, from a source at 1.875 GHz with the ring's levels, [I]); the window is written in "Divider program"
     - met in the divider; the flow is not built yet
   * - DR23
     - The first core-minute budget did not add up
     - make test's core-minute sum
     - as DR18 ([I])
     - as DR18: open (rows ci-cost, ci-bench-budgets)

   * - DR24
     - The lock detector allowed a whole cycle of wander
     - ``logic`` bench: loops settling +0.2, +0.7, -0.7 and +1 % off the channel, a one-cycle slip while locked; ``model`` prints the lock flag's time, the loop criterion's time and the pull-in at each corner
     - logic bench 0 failures of 42 cases ([I]); lock flag 1024 slip-free reference periods after the last slip; model lock_us 35.756 us at tt, ss and ff on the worst channel, the loop criterion met at 29.49, 29.58, 28.92 us, pull-in 0 (no channel slips after the close) (model, [I])
     - met
   * - DR25
     - A lock time-out re-searched and closed again on the same band without end
     - ``logic`` bench: a band that reaches the channel at VDD/2 but not at the window's end; four losses on one word
     - FAIL after the second time-out and after the fourth loss, loop open, VCTRL held, status bit ``lock_fail`` (logic bench, [I])
     - met
   * - DR26
     - No case near the reach limit
     - ``logic`` bench: the end band at 1.055 and 1.07 of the channel (0.945 and 0.93 at the top), each with the default reach word and with another written through the registers
     - as DR24 ([I])
     - met
   * - DR27
     - The reset test's stopped-clock case inherited the running case's values
     - reset test in four runs of their own: the stopped clock from time 0, running clocks, reset asserted mid-search and mid-lock with the outputs checked while held
     - logic.unknown_outputs = 0 ([I]); a DIVL flop without reset, planted by hand in a scratch copy, was flagged (``p`` unknown)
     - met
   * - DR28
     - The model's pump was measured into an ideal source
     - ``model``: PFD and pump, PFD-shaped pulses at five lags from t_off - 2 to t_off + 2 oscillator periods, into ``lf`` with the ring's input, DIV through a copy of the divider's output stage, the charge through a 0 V source; slope and balance into ``model/loop.py`` and ``cp_model``; row model_agreement
     - slope over DC Icp at code 7 0.879 (tt), 0.843 (ss), 0.891 (ff) on the extraction ([J]; 0.928, 0.907, 0.924 on the schematics, [I]); step_err_pct 13.06 (tt), 10.72 (ss), 12.85 (ff) % against 20 (model against the extracted PFD and pump, [L])
     - met at tt, ss, ff
   * - DR29
     - Run B's pump check normalised to nominal C and Icp
     - ``loop`` run B: charge with the corner's C from the model stage's AC probe, divided by the measured Icp (cp_gain_ratio times the code's DC current); signs against cp_balance within two time steps; gain window +-15 %
     - gain over Icp 1.018 (tt), 1.011 (ss), 1.019 (ff): 53.7, 54.7, 58.4 uA of slope against 52.7, 54.0, 57.3 uA; signs 10 of 10, 10 of 10 and 9 of 9 right within 11.4 ps of the designed balance (1752, 1713, 1777 ps) (extracted PFD and pump, [L]); with DIV into the model stage's PFD through the level shifter, run B balanced 42 to 56 ps later and one sign at ff was wrong ("Design failures")
     - met at tt, ss, ff (locked = 1 at each, [L])
   * - DR30
     - The model's ring and divider were never held against the transistors
     - ``loop``: the model replays run B's ten cycles from run B's state with its own ring and divider (goal on row model_replay, 1 oscillator period); ``tests/model/replay_test.py``
     - replay_err_periods 0.039 (tt), 0.154 (ss), 0.108 (ff) oscillator periods against 1 ([I]); the 1.8 % was the model stage's table between bands 0 and 8 missing band 7 below the b3 carry, not a load (the oscillator bench's circuit with the IP's divider chain and pump moved by less than 0.01 %); the table now takes both sides of every carry of b2 and above
     - met at tt, ss, ff
   * - DR31
     - HBTs beyond vce_max
     - ``.option warn=1`` in every deck, ``soa_warnings`` printed by every bench; review rows soa_divider, soa_hold, soa_cp, soa_ptat, soa_obuf, soa_vco_cold; goals on rows soa_vco and soa_loop
     - warnings over each bench: divider (both benches), pump, hold, bias and buffer 0 at every corner; oscillator 33736 (tt), 29417 (ss), 36455 (ff), 33980 (cold_low); loop 11550 (tt), 23778 (ss), 20577 (ff) ([I]), all in the ring and the buffer's pair while the supply ramps before the bias starts; the divider's PTAT sinks cascoded on a fixed gate, its switched sinks steered, its converters' followers on a rail one Vbe down; eight attempts on the ring ("Attempts: the ring's HBTs at power-up")
     - met for the divider, the pump, the hold, the bias and the buffer; open for the ring (goals soa_vco and soa_loop, row soa_vco_cold pending)
   * - DR32
     - DIV retimed before 730 ps of history-dependent circuitry
     - ``divider`` bench: spread of DIV's delay (review row divider_delay_spread)
     - DIV timed at the CML DIV latch and taken by one converter straight to 3.3 V at the PFD, DIVL beside it: spread as DR16, at most 0.0146 periods (cold_low, 2.5 GHz) ([I])
     - met at tt, ss, ff, cold_low
   * - DR33
     - CI's cost in CPU seconds moved by a third between runs
     - every bench prints ``points``, ``iterations``, ``soa_warnings`` beside ``cpu_minutes``; ``make test`` prints their sums and the core-minutes at each bench's recorded rate; at most one ngspice process a core (lock-file slots)
     - 936,015 points and 4,331,265 iterations over 39 bench runs, 615.0 core-minutes at the recorded rates (307.5 minutes on 2 cores) against 200 (and 100), the loop at ff 194.6 of them (its model stage's failed first operating-point try priced at the transistor deck's operating-point rate); 444.4 core-minutes measured ([I])
     - open (rows ci-cost, ci-bench-budgets)
   * - DR34
     - The pump's range put every band at code 1
     - pump Icp = 36 + 3 x code uA; ``model`` prints the table's codes; ``make step-test``: the ring's gain raised 25 %
     - tt table 12 to 7 (codes 7 in bands 11 to 31); raised gain 2.98 to 3.55 MHz with the reset table, trimmed 2.28 to 2.76 MHz, 65.3 degrees (model, [I])
     - met
   * - DR35
     - A 3.3 V flop can't retime DIV
     - as DR32
     - as DR32
     - met
   * - DR36
     - lock_us judged by the loop criterion would ease the row
     - ``model``: lock_us to the logic's flag on the worst channel, the criterion's time and the pull-in beside it
     - lock_us 35.756 us at tt, ss and ff on the worst channel, the loop criterion met at 29.49, 29.58, 28.92 us, pull-in 0 (no channel slips after the close) (model, [I])
     - met at tt, ss, ff
   * - DR37
     - A collector resistor can't hold a PTAT sink within 1.6 V
     - soa rows at ff and in the start-up decks (bias off)
     - the divider's sinks under cascodes on a fixed gate (0 warnings at ff and with the bias off in its start-up deck); the ring as DR31
     - met for the divider; open for the ring (as DR31)
   * - DR38
     - A slip restarted the search with CLKOUT running
     - ``logic`` bench: a slip while locked (loop kept closed, requalified), the gate through a cold start and a relock; ``obuf`` bench: the gate closed and opened at six phases at 1.75, 3.5 and 4.4 GHz (rows obuf_gate_runts, obuf_gate_closed_edges, obuf_gate_missed_openings)
     - no edge while closed and no missed opening at any corner; runts 0 at tt and ff, 2 at ss and 1 at cold_low, all at 4.4 GHz (shortest 20.6 % and 30.8 % of a period; 47.3 % or more at 1.75 and 3.5 GHz everywhere) (schematic, [I]); logic bench gate cases as DR24 ([I])
     - met for the logic and to 3.5 GHz; obuf_gate_runts pending at ss and cold_low
   * - DR39
     - Counts priced at an idle rate
     - ``make rates``: two copies of a bench's heaviest deck pinned to two cores with taskset, the slower kept, with the deck's equation count; a rate whose deck changed is reported stale
     - ``benches/rates.csv``: the loop, pump, spur, pump-DC and hold benches measured on the extraction's decks (their equation counts changed with the drawn cells), 23:19 UTC, the machine otherwise idle: the loop's run B 44.7 ms a point, the pump bench 18.8 ms; the oscillator and model benches on [I]'s decks, unchanged
     - open (as DR33)
   * - DR40
     - The ring's bias carries the PTAT block's noise unfiltered
     - review row ``vco_bias_noise`` (``.noise`` of a stage's tail current at every corner)
     - not built yet (the noise budget's issue)
     - open
   * - DR41
     - The ring's bias path was missing from the noise budget
     - ``model`` prints the ring's bias path and its own devices apart
     - not built yet (the noise budget's issue)
     - open
   * - DR42
     - The offset-sink fault would not reach the extracted pump, and the floor hid the fold
     - ``fault-offset-sink-open`` fails ``mismatch_noise`` at ss
     - not built yet (the noise budget's issue)
     - open
   * - DR43
     - A 5.5 ns clock on the MASH timed only its accumulator loop
     - ``flow`` bench: setup slack with P and E's output delay against DIVL and the raw DIVL at 2 ns
     - setup slack +0.140 ns (slow), hold +0.080 ns (fast), 0 violations; P and E switch from the MASH's register and its own select flop ([K])
     - met
   * - DR44
     - The loop bench would read the flow bench's power from a file
     - ``loop`` bench at tt: ``report_power`` on the netlist that ``make flow`` built, activity from its own Icarus run
     - 57.94 mW at tt: 50.95 mW transistors and 6.98 mW routed logic, both printed ([K])
     - met
   * - DR45
     - The noise budget's share did not cover its kicks
     - ``make test`` prints ``model``'s points
     - not built yet (the noise budget's issue)
     - open
   * - DR46
     - The pump bench's gain was not the largest serving gain at ss
     - ``pump`` prints the band and voltage of the gain it used at every corner
     - band 7 at 1.71 V (563.6 MHz/V) tt, band 3 at 1.83 V (428.7) ss, band 11 at 1.43 V (583.1) ff, the steepest of the fit's three steepest bands measured directly; spur -42.33, -46.95, -39.33 dBc; seeds at band 7, 1.71 V, worst -41.77 dBc (extraction, [K])
     - met
   * - DR47
     - CI took 115.9 of its 120 minutes
     - ``make test`` prints its start and end; the band-bit fault on the short ``bank`` bench (review configuration, every corner); every bench run started at once, ngspice runs queued for the core slots with the loop bench first
     - ``make test`` 37 minutes on 8 cores, 230.9 core-minutes of CPU; the fault caught at every corner ([K])
     - met for the 80 minutes on 8 cores; the plan's 200 core-minutes open (ci-cost)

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
     - 0 failures of 42 cases, around the model with the plan's files ([I])
     - met
   * - 2
     - The specification's corners never pair cold with low supply, where base-emitter voltages
       are highest and the bipolar stages have least headroom.
     - The review configuration's corner cold_low (ss, wcs, -40 C, 3.135 V) for the bias, ring,
       divider, pump, buffer and hold benches; the other crossings by ``make crossings``
       ("Corner crossings").
     - bias, pump, buffer, hold, oscillator and the divider met at cold_low ([I]); crossings: see
         "Corner crossings" ([X], before this tree's divider)
     - open: the divider's width and spread at cold_low are pending
   * - 3
     - Three control voltages a band can hide the gain's variation (an S-shaped curve).
     - The oscillator bench's local slopes at six points in bands 0, 15 and 31; the model takes
       the ring's gain against VCTRL in every band (a monotone cubic through the measured points)
       and prints the largest gain among the bands and control voltages that serve a channel.
     - local Kvco/f 11.98 to 16.52 %/V at tt, 10.67 to 16.02 ss, 12.51 to 16.73 ff (schematic,
       [I]); largest serving gain 526.3 MHz/V tt, 427.5 ss, 556.9 ff (model, [I])
     - met in the model; the pump bench measures its largest serving gain in its own run (DR46)
   * - 4
     - The transistor loop's power leaves out the logic, which draws nothing in ngspice.
     - The loop bench adds the plan's 3 mW logic allocation to run B's power and prints both parts
       with their sources, until the routed logic's power replaces it.
     - tt: 57.94 mW, of which 50.95 mW from the transistors and 6.98 mW the routed logic's ``report_power`` ([K])
     - met
