* Varsyn top level: the analog loop with its level shifters, bias, divider and output buffer.
* The logic (MASH, sequencer, calibrations, registers) sits outside this subcircuit at 1.2 V and
* reaches it through the ports below; every 1.2 V control enters through a level shifter `ls`.
* Leaf blocks come from the cells' netlist that signoff writes; blocks/*.sp are never included here.
*
* Ports (1.2 V CMOS unless noted):
*   ref        125 MHz reference
*   on         bias enable (sequencer: bias first)
*   en         PFD and pump enable (low: PFD held reset, pump steered into its dummy)
*   hold       loop-filter hold to VDD/2 (band search)
*   cnten      band counter enable: div2's rstb (high lets DIV/2 toggle; low holds it at 0)
*   b0..b4     oscillator band (b4 MSB)
*   c0..c3     pump current code (c3 MSB)
*   p0..p4     divider program bits from the MASH
*   e0 e1      divider chain length from the MASH
*   divl       divider output, 1.2 V: the MASH clock and div2's input
*   div2       DIVL/2 for the band-search counter
*   clkout     output clock, 1.2 V CMOS
*   vdd vddl vss   3.3 V, 1.2 V, ground
.subckt varsyn ref on en hold cnten b0 b1 b2 b3 b4 c0 c1 c2 c3 p0 p1 p2 p3 p4 e0 e1 divl div2 clkout
+ vdd vddl vss

* level shifters into the 3.3 V domain
xls_ref  ref  ref_h  ref_hb  vddl vdd vss ls
xls_on   on   on_h   on_hb   vddl vdd vss ls
xls_en   en   en_h   en_hb   vddl vdd vss ls
xls_hold hold hold_h hold_hb vddl vdd vss ls
xls_b0   b0   bh0    bh0b    vddl vdd vss ls
xls_b1   b1   bh1    bh1b    vddl vdd vss ls
xls_b2   b2   bh2    bh2b    vddl vdd vss ls
xls_b3   b3   bh3    bh3b    vddl vdd vss ls
xls_b4   b4   bh4    bh4b    vddl vdd vss ls
xls_c0   c0   ch0    ch0b    vddl vdd vss ls
xls_c1   c1   ch1    ch1b    vddl vdd vss ls
xls_c2   c2   ch2    ch2b    vddl vdd vss ls
xls_c3   c3   ch3    ch3b    vddl vdd vss ls

* bias: zero-TC for the ring's tuning and the pump, PTAT for the CML stages and the buffer
xbias on_h ib_vco ib_cp ib_div ib_buf vdd vss ptat

* phase detector, offset-current pump, filter
xpfd ref_h div en_h up upb dn dnb vdd vss pfd
xcp  up upb dn dnb en_h cpout ch0 ch1 ch2 ch3 ib_cp vdd vss cp
xlf  cpout vctrl hold_h hold_hb vdd vss lf

* banded ring, divider chain, output buffer
xvco vctrl bh0 bh1 bh2 bh3 bh4 ib_vco ckp ckn vdd vss vco
xdiv ckp ckn p0 p1 p2 p3 p4 e0 e1 ib_div div divl vdd vddl vss divider
xd2  divl cnten div2 vddl vss div2
xob  ckp ckn ib_buf clkout vdd vddl vss obuf
.ends varsyn
