# Attempts: the oscillator bench at the slow, fast and cold, low-supply corners

Rows: `varsyn:spec:range_low`, `range_high`, `band_overlap` at ss and ff, and
`review:spec:range_low_cold`, `range_high_cold`, `band_overlap_cold` at cold_low. Bench: `vco`
(and `vco_cold`), schematic.

1. First ring (three-stage npn13G2 CML, replica-set loads, one transient per operating point with
   stage 1 held apart by an .ic during the operating point). `signoff sim signoff/varsyn.toml vco
   --corner tt`: fmin 1.289, fmax 5.242 GHz, overlap 74.6 % (all met); ss: killed at the bench's
   20-minute limit after 125 of 133 points (from its data files, not bench output: fmin 1.024,
   fmax 3.866 GHz, overlap 72.4 %); ff: operating points failed (the .ic hold stops Newton).
2. Cascoded ring (Vce of every npn13G2 under 1.6 V), one transient per group of eight bands
   stepped through the level shifters, a 2 fF kick instead of the hold. tt (09:37 run): fmin
   1.209, fmax 4.601 GHz, overlap 73.59 %, all met; ss and ff: no operating point (Newton stops in
   the bias block's start-up after its 09:35 change).
3. The bias block's operating point at ss and ff: under way when this was written (see the note
   on the issue).

The rows at ss, ff and cold_low stay pending.
