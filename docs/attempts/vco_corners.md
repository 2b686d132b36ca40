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
5. Attempt 4's design with the bench's longer wait where b2 switches (final bench). Runs,
   schematic, 2026-12-20 (UTC), each `VARSYN_JOBS=2`:
   - ss, `signoff sim signoff/varsyn.toml vco --corner ss --out build/signoff/vco_ss` (15:13 to
     15:20): fmin 0.9727, fmax 3.8091 GHz, overlap 69.77 %, step 6.26 %, Kvco/f 10.64 to 16.02
     %/V, power 19.92 mW at 3.47 GHz, fabsmax 3.997 GHz, least swing 0.323 V, ramp_vs_op 0.027 %,
     cpu_minutes 11.49 (28 operating points by source stepping, about 10 s each).
   - cold_low, `signoff sim signoff/review.toml vco_cold --corner cold_low --out
     build/signoff/vco_cold` (15:20 to 15:28): fmin 1.0679, fmax 4.9488 GHz, overlap 66.27 %,
     step 7.23 %, Kvco/f 12.46 to 16.97 %/V, power 16.72 mW at 3.53 GHz, fabsmax 5.295 GHz, least
     swing 0.316 V, ramp_vs_op 0.058 %, cpu_minutes 12.71.
   - tt, `signoff sim signoff/varsyn.toml vco --corner tt --out build/signoff/vco_tt` (15:28 to
     15:33): fmin 1.2514, fmax 5.2357 GHz, overlap 68.81 %, step 6.62 %, Kvco/f 11.95 to 16.51
     %/V, power 19.97 mW at 3.47 GHz, fabsmax 5.661 GHz, least swing 0.328 V, ramp_vs_op 0.040 %,
     cpu_minutes 7.12.
   - ff, `signoff sim signoff/varsyn.toml vco --corner ff --out build/signoff/vco_ff` (15:39 to
     15:47): fmin 1.6026, fmax 6.905 GHz, overlap 68.23 %, step 6.69 %, Kvco/f 12.51 to 16.72 %/V,
     power 28.74 mW at 3.50 GHz, fabsmax 7.657 GHz, least swing 0.330 V, ramp_vs_op 0.012 %,
     cpu_minutes 11.14.

Every range, overlap and ramp row is met at the corners run. Not met: the plan's 5 core-minutes a
corner (7 to 13 here: the 64 ns power-up run at 50 steps a period and, at ss, the operating points
by source stepping), and Kvco/f 12 to 15 %/V in every band (band 0 runs 11 to 13, bands 15 and 31
15 to 17: the bank-off bands keep a share of delay that does not scale with current).

