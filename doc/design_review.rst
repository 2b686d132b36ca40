Design review, second round
===========================

Cases found by a second reading of the plan of record and the specification (nothing had been
simulated then). Each case that held for the plan is entered here in the project's words, with
what the project did about it. The first round's findings (DR1 to DR12) are in the project's
review table ("Varsyn review table").

1. Frequency word changes without a band search
   A large step of the frequency word while locked is followed by the loop, not by a new band
   search, so the control voltage can settle outside the pump's compliance window (1.0 to 2.3 V)
   where gain and matching are no longer as budgeted; a large step down can also clock the MASH
   faster than it is timed for. Rule for the sequencer: every accepted frequency word, applied
   whole, runs the full sequence (gate the MASH, hold, search, close). The sequencer is not built
   yet; the case stands on the pending list, with word steps of 12 % and 2:1 planned for the logic
   bench (final band and control voltage checked).

2. Bipolar stages cold at low supply
   The specification's corners pair low supply with heat and cold with high supply, but
   base-emitter voltages are highest cold, so the bipolar stages have least headroom at 3.135 V
   and -40 C with slow devices. The project's review configuration adds that corner (cold_low) and
   holds the bias, ring, divider cells, pump and output buffer there to the same function and range
   limits as at the specification's corners.

3. Three control voltages per band can hide gain variation
   A current-steering tuning stage gives an S-shaped curve whose three points (window ends and
   middle) lie on a line, so the reported gain hides the slope in the middle and at the ends. The
   oscillator bench also measures the local slope at seven points across the window in bands 0, 15
   and 31 and prints the least and greatest. The model, not built yet, must take the ring's gain
   against the control voltage and use the largest slope for the spur; that part stands on the
   pending list.

4. The power row and the logic's share
   The transistor loop's power comes from ngspice, where the SystemVerilog logic draws nothing.
   Until the routed logic's power (OpenROAD netlist, locked-state activity at 125 MHz) exists, the
   loop bench adds the plan's logic allocation (3 mW) to the transistors' power and prints both
   parts with their sources; the routed figure replacing it stands on the pending list.
