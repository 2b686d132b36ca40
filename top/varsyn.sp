.subckt varsyn ref on en hold cnten gate b0 b1 b2 b3 b4 c0 c1 c2 c3 p0 p1 p2 p3 p4 e0 e1 divl div2 clkout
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

* bias
xbias on_h ib_vco ib_cp ib_div ib_buf vdd vss ptat

* phase detector, pump, filter
xpfd ref_h div en_h up upb dn dnb vdd vss pfd
xcp  up upb dn dnb en_h cpout ch0 ch1 ch2 ch3 ib_cp vdd vss cp
xlf  cpout vctrl hold_h hold_hb vdd vss lf

* ring, divider, output buffer
* gate is a 1.2 V logic input and needs no level shifter, because obuf gates CLKOUT in its 1.2 V stage
xvco vctrl bh0 bh1 bh2 bh3 bh4 ib_vco ckp ckn vdd vss vco
xdiv ckp ckn p0 p1 p2 p3 p4 e0 e1 ib_div div divl vdd vddl vss divider
xd2  divl cnten div2 vddl vss div2
xob  ckp ckn ib_buf gate clkout vdd vddl vss obuf
.ends varsyn
