.subckt cp up upb dn dnb en out c0 c1 c2 c3 ib vdd vss

* reference
XMIBC ib nbc ibs vss sg13_hv_nmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMIB ibs ib vss vss sg13_hv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 4 cells at 20 uA: ib is the gate line of every NMOS cell

* cascode gate lines
XMB1 pb1 ib vss vss sg13_hv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 pb1 pb1 vdd vdd sg13_hv_pmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB3 nbc pb1 vdd vdd sg13_hv_pmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB4 nbc nbc vss vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; weak diode puts nbc near 1.2 V, each cell's Vds near 0.35 V
XMB5 pbc ib vss vss sg13_hv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB6 pbc pbc vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; weak diode puts pbc near vdd - 1.25 V

* DAC: (12 + code) cells of 5 uA from the PMOS diode line pb
XMD0 d0s ib vss vss sg13_hv_nmos w=4u l=2u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD0C d0c nbc d0s vss sg13_hv_nmos w=4u l=0.5u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD0S pb vdd d0c vss sg13_hv_nmos w=2u l=0.45u m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; always on, so the fixed cells see the coded cells' drop
XMD1A d1s ib vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD1C d1c nbc d1s vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD1S pb c0 d1c vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2A d2s ib vss vss sg13_hv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2C d2c nbc d2s vss sg13_hv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2S pb c1 d2c vss sg13_hv_nmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3A d3s ib vss vss sg13_hv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD3C d3c nbc d3s vss sg13_hv_nmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD3S pb c2 d3c vss sg13_hv_nmos w=2u l=0.45u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4A d4s ib vss vss sg13_hv_nmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD4C d4c nbc d4s vss sg13_hv_nmos w=4u l=0.5u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD4S pb c3 d4c vss sg13_hv_nmos w=2u l=0.45u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD pds pb vdd vdd sg13_hv_pmos w=8u l=1u m=20 as=2.72p ad=2.72p ps=16.68u pd=16.68u       ; 20 cells against 12 in each copy: Icp = 0.6 x DAC = 36 + 3 x code uA, which puts the table near code 7
XMPDC pb pbc pds vdd sg13_hv_pmos w=8u l=0.5u m=20 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* copy of Icp into the NMOS diode line nd
XMPB pbs pb vdd vdd sg13_hv_pmos w=8u l=1u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPBC nd pbc pbs vdd sg13_hv_pmos w=8u l=0.5u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNBC nd nbc nbs vss sg13_hv_nmos w=4u l=0.5u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB nbs nd vss vss sg13_hv_nmos w=4u l=2u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* up source, down sink and offset sink
XMUP ups pb vdd vdd sg13_hv_pmos w=8u l=1u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMUPC nup pbc ups vdd sg13_hv_pmos w=8u l=0.5u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDN dns nd vss vss sg13_hv_nmos w=4u l=2u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDNC ndn nbc dns vss sg13_hv_nmos w=4u l=0.5u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOF ofs nd vss vss sg13_hv_nmos w=4u l=2u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 3 of the down sink's 15 cells, so ioff = icp/5 at every code
XMOFC nof nbc ofs vss sg13_hv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering switches
XMSUO out gpo nup vdd sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMSUD dum gpd nup vdd sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMSDO out gno ndn vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSDD dum gnm ndn vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSOO out eni nof vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSOD dum enbi nof vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* enable buffer
XIE1N enbi en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIE1P enbi en vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIE2N eni enbi vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIE2P eni enbi vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch drives, one NAND2 and one NOR2 a side so up and down see the same two gates
XGPON1 gpo up gpox vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPON2 gpox eni vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPOP1 gpo up vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPOP2 gpo eni vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPDN1 gpd upb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGPDN2 gpd enbi vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGPDP1 gpdx upb vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGPDP2 gpd enbi gpdx vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGNON1 gno dnb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGNON2 gno enbi vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGNOP1 gnox dnb vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGNOP2 gno enbi gnox vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGNDN1 gnm dn gndx vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGNDN2 gndx eni vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGNDP1 gnm dn vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGNDP2 gnm eni vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dummy buffer
* The buffer holds dum at out whatever en, because a switch's cascode node that waits at another
* level shares its charge with out when it is handed over (every mV is 0.04 fC an edge).
XMBT tail ib vss vss sg13_hv_nmos w=4u l=2u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 80 uA: sources the icp/5 that dum gives up on average
XMB1I o1 out tail vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u        ; wide pair: its 1/gm sets dum's offset below out, and the tail stays saturated down to out = 1.0 V
XMB2I dum dum tail vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMB1L o1 o1 vdd vdd sg13_hv_pmos w=8u l=1u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB2L dum o1 vdd vdd sg13_hv_pmos w=8u l=1u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCD dum vss cap_cmim w=52u l=52u      ; 4 pF holds dum while a pulse borrows a source

.ends cp
