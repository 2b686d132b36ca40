# Attempts: divider counts at the slow and the cold, low-supply corners

Rows: `review:spec:divider_counts` (no wrong count while the modulus steps 15-16-15 and 31-32-31 at
the ring's absolute maximum) and `review:spec:divider_return_slack`, at ss and cold_low. Bench:
`divider` (signoff/review.toml), schematic. Each attempt names its run.

1. First design (cells 1 and 2 in npn13G2 CML with two levels of series gating, sinks degenerated
   by rppd; CML-to-CMOS converter for cell 3's clock in top/divider.sp). `signoff sim
   signoff/review.toml divider --corner ss`: wrong counts in 3 of 3 cycles (17/14 counted for
   16/15), 11 counted as 21; return slack 290.8 ps but the chain miscounting. cold_low: no DIV
   edge; cell 2's `mon` swung 45 mV. tt and ff: 0 wrong counts.
2. npn diodes in place of the sinks' series resistors (at 125 C the resistors left the sinks at
   0.3 V or less; a saturated sink's base current pulled `ib` from 0.92 V to 0.64 V and the cells
   stopped), and a converter with NMOS diode loads and a current-mirror output stage. Scratch run
   of the bench at cold_low: still no DIV edge; at tt 11 was counted as 7.98/14.01 on alternate
   cycles. Reverted.
3. DIV retimed on cell 3's clock (so its edge no longer depends on the modulus). `signoff sim
   ... divider --corner tt`: 11 counted as 11.94/10.06, 15/16 as 14.90/16.10. Reverted.

Best figures: tt 0 wrong counts (first design, first bench); ss 3 of 3 wrong; cold_low no
output. The row stays pending. Next step: retime in the CML domain with a flop clocked by cell
1's output, and a converter whose swing doesn't scale with the PTAT tail.
