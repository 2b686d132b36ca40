# Attempts: the oscillator bench at the slow, fast and cold, low-supply corners

Rows: `varsyn:spec:range_low`, `range_high`, `band_overlap` at tt, ss and ff;
`review:spec:range_low_cold`, `range_high_cold`, `band_overlap_cold` at cold_low, and
`review:spec:ramp_vs_op` at every corner. Bench: `vco` (and `vco_cold`), schematic. Each attempt
names its run.

1. First ring (three-stage npn13G2 CML, replica-set loads, one transient per operating point with
   stage 1 held apart by an .ic during the operating point). `signoff sim signoff/varsyn.toml vco
   --corner tt`: fmin 1.289, fmax 5.242 GHz, overlap 74.6 % (all met); ss: killed at the bench's
   20-minute limit after 125 of 133 points (from its data files, not bench output: fmin 1.024,
   fmax 3.866 GHz, overlap 72.4 %); ff: operating points failed (the .ic hold stops Newton).
2. Cascoded ring (Vce of every npn13G2 under 1.6 V), one transient per group of eight bands
   stepped through the level shifters, a 2 fF kick instead of the hold. tt (09:37 run): fmin
   1.209, fmax 4.601 GHz, overlap 73.59 %, all met; ss and ff: no operating point (Newton stops in
   the bias block's start-up after its 09:35 change). The whole-IP run at ss found band 0 reaching
   3.334 GHz at 2.3 V (range_high unmet there).
3. Same ring; the operating point guided by the bias block's own fix attempts: not converged at ss
   and ff (see "Bias start-up" in the failure notes).
4. Bank plates pulled to 0 V (rhigh), fixed collector capacitor 35 to 20 fF, Vsw 0.60 to 0.68 V
   with the tails 13 % up; the bench trimmed to the plan's sweep, its operating point guided by a
   power-up transient (every node, inner and thermal nodes too), source stepping where the
   corner's op needs it. Runs, schematic, 2026-12-20 (UTC):
   - tt, `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml vco --corner tt` (14:39 to 14:48): fmin
     1.2515, fmax 5.234 GHz, overlap 69.62 %, largest band step 6.62 %, Kvco/f 11.96 to 16.52 %/V,
     power 19.97 mW at 3.47 GHz, fabsmax 5.660 GHz, least swing 0.326 V, ramp_vs_op 0.028 %,
     cpu_minutes 8.27.
   - ff, `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml vco --corner ff --out build/signoff/vco_ff`
     (14:49 to 15:01, period table of this attempt, growth windows before their trim): fmin 1.6025,
     fmax 6.904 GHz, overlap 69.25 %, step 6.59 %, Kvco/f 12.44 to 16.73 %/V, power 28.75 mW at
     3.50 GHz, fabsmax 7.657 GHz, least swing 0.330 V, ramp_vs_op 0.017 %, cpu_minutes 11.45.
   - ss (14:39, one job): cut at the bench's 20-minute limit after 21 of 28 decks' sweeps: every
     sweep's operating point went through gmin and source stepping, about 30 s each.
