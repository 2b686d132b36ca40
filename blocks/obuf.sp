.subckt obuf inp inn ib gate out vdd vddl vss

* bias
XNIB ib ib vss vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u           ; L=1u for ratio accuracy
XNT tail ib vss vss sg13_hv_nmos w=5u l=1u m=26 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* input pair
* The loads hang 0.53 V below vdd on a zero-TC tail, so the off device stays under 1.6 V at ff and
* cold_low while the on device keeps Vbc under 0.4 V at ss. A PTAT tail moved that drop 0.8x to
* 1.27x and could not meet both.
XQ1 ca inp tail vss npn13G2 Nx=1
XQ2 cb inn tail vss npn13G2 Nx=1
XRCM vdd x vss rppd w=4u l=6.0u
XRLA x ca vss rppd w=4u l=5.4u
XRLB x cb vss rppd w=4u l=5.4u

* replica for the PMOS gate bias
* Each lv stage has its own coupling capacitor and bias on each gate, because a trip-biased
* inverter has no gain at ss, -40 C and 1.14 V, where Vtn + |Vtp| is near vddl.
XNR pr ib vss vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPR pr pr vddl vddl sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* path a, from cb
XACN1 an1 cb cap_cmim w=5u l=5u
XACP1 ap1 cb cap_cmim w=5u l=5u
XARN1 a1 an1 vss rhigh w=0.5u l=10u
XARP1 pr ap1 vss rhigh w=0.5u l=10u
XA1N a1 an1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA1P a1 ap1 vddl vddl sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
XACN2 an2 a1 cap_cmim w=5u l=5u
XACP2 ap2 a1 cap_cmim w=5u l=5u
XARN2 a2 an2 vss rhigh w=0.5u l=10u
XARP2 pr ap2 vss rhigh w=0.5u l=10u
XA2N a2 an2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XA2P a2 ap2 vddl vddl sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.76u
XACN3 an3 a2 cap_cmim w=5u l=5u
XACP3 ap3 a2 cap_cmim w=5u l=5u
XARN3 a3 an3 vss rhigh w=0.5u l=10u
XARP3 pr ap3 vss rhigh w=0.5u l=10u
XA3N a3 an3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XA3P a3 ap3 vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* duty loop
* The inverter takes its gate's DC from the average of its own output, so a long high time lowers
* itself again. It sits ahead of the gate so the loop keeps its state while CLKOUT is off.
XAC4 ag4 a3 cap_cmim w=10u l=10u
XAR4 d4 ag4 vss rhigh w=0.5u l=4u
XA4N d4 ag4 vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.4u pd=9.76u
XA4P d4 ag4 vddl vddl sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=28.2u pd=19.04u

* gate synchronizer
* Two flip-flops take the gate on the rising edge of d4, and a latch open while d4 is low passes it
* to the NAND, so the enable moves only in the clock's low phase. a3 serves as the inverted clock
* because it leads d4 slightly. An inverter from d4 lags by 50 ps at ss, which leaves the slave and
* the latch too little of a 4.4 GHz half period.
XGBN gb gate vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGBP gb gate vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XF1 gb q1 d4 a3 vddl vss obuf_dff
XF2 q1 q2 d4 a3 vddl vss obuf_dff
XLIN q2 a3 lt vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLIP q2 d4 lt vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XENN enable lt vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XENP enable lt vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XLKN lk enable vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLKP lk enable vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLFN lk d4 lt vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLFP lk a3 lt vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gated output
XNAN nd d4 nx vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=28.2u pd=19.04u
XNAE nx enable vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=28.2u pd=19.04u
XNAP nd d4 vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XNAQ nd enable vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; holds nd high only while closed
XA5N out nd vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.1u pd=16.3u
XA5P out nd vddl vddl sg13_lv_pmos w=25u l=0.13u ng=4 as=6.63p ad=4.75p ps=38.6u pd=26.5u

* path b, from ca
* Its first stage balances the collectors, and its second stage the first stage's load.
XBCN1 bn1 ca cap_cmim w=5u l=5u
XBCP1 bp1 ca cap_cmim w=5u l=5u
XBRN1 b1 bn1 vss rhigh w=0.5u l=10u
XBRP1 pr bp1 vss rhigh w=0.5u l=10u
XB1N b1 bn1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB1P b1 bp1 vddl vddl sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u
XBCN2 bn2 b1 cap_cmim w=5u l=5u
XBCP2 bp2 b1 cap_cmim w=5u l=5u
XBRN2 b2 bn2 vss rhigh w=0.5u l=10u
XBRP2 pr bp2 vss rhigh w=0.5u l=10u
XB2N b2 bn2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XB2P b2 bp2 vddl vddl sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.76u
XBCD b2 vss cap_cmim w=5u l=5u

* wire estimates
CWIP inp vss 5f
CWIN inn vss 5f
CWT tail vss 10f
CWCA ca vss 8f
CWCB cb vss 8f
CWPR pr vss 5f
CWA1 a1 vss 3f
CWB1 b1 vss 3f
CWA2 a2 vss 3f
CWB2 b2 vss 3f
CWA3 a3 vss 3f
CWA4 ag4 vss 3f
CWD4 d4 vss 5f
CWEN enable vss 5f
CWND nd vss 5f
CWG gate vss 10f
CWO out vss 10f
.ends obuf

.subckt obuf_dff d q ck ckb vddl vss

* master, open while ck is low
XMIN d ckb m vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP d ck m vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVN mb m vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMVP mb m vddl vddl sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMKN mk mb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKP mk mb vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFN mk ck m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFP mk ckb m vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slave, open while ck is high
XSIN mb ck s vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSIP mb ckb s vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSVN q s vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSVP q s vddl vddl sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSKN sk q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSKP sk q vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSFN sk ckb s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSFP sk ck s vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends obuf_dff
