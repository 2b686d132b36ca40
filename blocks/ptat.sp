.subckt ptat en ib_vco ib_cp ib_div ib_buf vdd vss

* enable
XMIE enb en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP enb en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP pg en vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; weak, for a gentle turn-off
XMOO pgo en vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOV pv en vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMON ng enb vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOD nd enb vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ptat core
XPA pg pg vdd vdd sg13_hv_pmos w=1u l=1u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB ng pg vdd vdd sg13_hv_pmos w=1u l=1u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA pg ng na vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; small gates on ng keep the core's slow mode short
XNB ng ng qb vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; equal to XNA, so the sources are forced equal
XR1 na qa vss rppd w=1u l=21.24u    ; about 4.7 kohm, VT ln(8) / 11.5 uA
XQB qb qb vss vss npn13G2 Nx=1
XQA1 qa qa vss vss npn13G2 Nx=1    ; 8 units of the 1x diode
XQA2 qa qa vss vss npn13G2 Nx=1
XQA3 qa qa vss vss npn13G2 Nx=1
XQA4 qa qa vss vss npn13G2 Nx=1
XQA5 qa qa vss vss npn13G2 Nx=1
XQA6 qa qa vss vss npn13G2 Nx=1
XQA7 qa qa vss vss npn13G2 Nx=1
XQA8 qa qa vss vss npn13G2 Nx=1

* ptat output line pgo
XPC nc pg vdd vdd sg13_hv_pmos w=1u l=1u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNC nc nc vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO pgo nc vss vss sg13_hv_nmos w=1u l=1u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; x10 into XPO, its Vds error trimmed by XPO's count
XPO pgo pgo vdd vdd sg13_hv_pmos w=1u l=2u m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 24 units hold pgo's pole near 4 ns against its legs

* vbe/r loop
XPV pv pv vdd vdd sg13_hv_pmos w=2u l=2u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPD nd pv vdd vdd sg13_hv_pmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XND nd nd qd vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; same density as XNE
XNE pv nd r2 vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; copies Vbe(XQD) onto R2
XQD qd qd vss vss npn13G2 Nx=1
XR2 r2 vss vss rppd w=1u l=142.6u    ; about 39 kohm, Vbe / 18.6 uA, same rppd as R1 so the mix is zero-TC

* start-up
XMPR pb pb vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNRD pb pb vss vss sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; long: sets the 1.5 uA
XNS1 sn1 ng qs1 vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; copy of XNB, so the core's current and not ng's voltage pulls sn1 down
XQS1 qs1 qs1 vss vss npn13G2 Nx=1
XMPU1 sn1 pb vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCU1 vdd sn1 cap_cmim w=4u l=4u    ; sn1 follows a fast supply ramp, so the kick starts at once
XGP1a yb1 sn1 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGP1b yb1 en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN1b yb1 en gx1 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN1a gx1 sn1 qs1 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; source on qs1: sn1's low level is a Vbe, so the NAND draws no current
XIP1 y1 yb1 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN1 y1 yb1 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1 pg y1 ng vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; kick: pg down, ng up
XNS2 sn2 nd qs2 vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; copy of XND
XQS2 qs2 qs2 vss vss npn13G2 Nx=1
XMPU2 sn2 pb vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCU2 vdd sn2 cap_cmim w=4u l=4u
XGP2a yb2 sn2 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGP2b yb2 en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN2b yb2 en gx2 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN2a gx2 sn2 qs2 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 y2 yb2 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN2 y2 yb2 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 pv y2 nd vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; kick: pv down, nd up

* outputs
* ib_vco, ib_cp and ib_buf mix pgo and pv legs in the ratio that cancels their slopes.
XODV ib_div pgo vdd vdd sg13_hv_pmos w=1u l=2u m=48 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOBP ib_buf pgo vdd vdd sg13_hv_pmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOBV ib_buf pv vdd vdd sg13_hv_pmos w=1.4u l=0.5u m=2 as=0.48p ad=0.48p ps=3.48u pd=3.48u    ; short L keeps the load on pv and the start-up time as they were
XOBD vdd pgo vdd vdd sg13_hv_pmos w=1u l=2u m=14 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; gate load only: pgo keeps the legs its diode was sized for
XOVP ib_vco pgo vdd vdd sg13_hv_pmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOVV ib_vco pv vdd vdd sg13_hv_pmos w=2u l=2u m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOCP ib_cp pgo vdd vdd sg13_hv_pmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOCV ib_cp pv vdd vdd sg13_hv_pmos w=2u l=2u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
CWPG pg vss 10f
CWPO pgo vss 30f
CWPV pv vss 20f
CWV ib_vco vss 60f
CWC ib_cp vss 60f
CWD ib_div vss 80f
CWB ib_buf vss 60f
.ends ptat
