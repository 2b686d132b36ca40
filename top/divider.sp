* Varsyn divider: five 2/3 cells (three in CML, two in CMOS), the DIV latch, DIV at 3.3 V and DIVL at 1.2 V
.subckt divider ckp ckn p0 p1 p2 p3 p4 e0 e1 ib div divl vdd vddl vss

* cml cells
X1 ckp ckn p0 mon2 fo1 fon1 mo1 mon1 ib vdd vddl vss div23cml nt=6 nf=4 ll=4.3u
X2 fo1 fon1 p1 mon3 fo2 fon2 mo2 mon2 ib vdd vddl vss div23cml nt=3 nf=2 ll=9.2u
X3 fo2 fon2 p2 mi3 fo3 fon3 mo3 mon3 ib vdd vddl vss div23cml_core nt=2 nf=1 ll=13.3u
* cell 2 runs at half and cell 3 at a quarter of the ring's rate, so their tails are tapered to
* 150 and 100 uA with loads for the same 0.35 V swing
Cwmo1 mo1 vss 2f

* cmos cells
X4 ck4 p3 mo5 e0 fo4 mo4 vddl vss div23
X5 fo4 p4 vddl e1 fo5 mo5 vddl vss div23
Cwfo5 fo5 vss 2f

* cascode gate and nmos line
XRv vdd vcas vss rppd w=0.5u l=192u
XQv vcas vcas vn vss npn13G2 Nx=1
XMv vn vn vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos tail line, 50 uA
XMg pg pg vdd vdd sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMgc pg vcas pgc vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XQg pgc ib eg vss npn13G2 Nx=1
XRge eg vss vss rppd w=1u l=15.2u
Cwpg pg vss 10f

* follower rail, one Vbe under vdd
XQr vdd vdd vdr vss npn13G2 Nx=2
Cvdr vdr vss 50f
* the converters' input followers hang from vdr, which holds their Vce near 1.0 V where vdd gave
* 1.6 to 2.0 V

* cell 4 clock
Xc4 fo3 fon3 pg ib ck4 vcas vdr vdd vddl vss divider_c2c wt=5u
Cwck4 ck4 vss 4f

* cell 3 modulus input, steered into mi3 or vdd
XRm vdd mi3 vss rppd w=0.5u l=19u
XMms ms vn vss vss sg13_hv_nmos w=6u l=1u ng=2 as=1.02p ad=2.04p ps=6.68u pd=12.68u
XMma mi3 mo4 ms vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=2.72p ps=8.68u pd=16.68u
XMmb vdd mo4b ms vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=2.72p ps=8.68u pd=16.68u
Xmi mo4 mo4b vddl vss div23_inv wn=0.5u wp=1u
Cwmi3 mi3 vss 8f
* the nmos line's current follows the supply less vcas, so mi3's 0.5 V drop is a resistor ratio
* times that difference

* DIV latch, open while fo2 is high
Xdl mo3 mon3 fo2 fon2 rt rtb tdl vdd vss div23cml_latd ll=13.3u
XMtd tdl vcas tdc vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XQtd tdc ib etd vss npn13G2 Nx=2
XRtd etd vss vss rppd w=2u l=15.2u

* latch followers
XQf1 vdd rt rtf vss npn13G2 Nx=1
XQf2 vdd rtb rtfn vss npn13G2 Nx=1
XMf1 rtf vcas fs1 vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMf2 rtfn vcas fs2 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XQs1 fs1 ib es1 vss npn13G2 Nx=2
XRs1 es1 vss vss rppd w=2u l=15.2u
XQs2 fs2 ib es2 vss npn13G2 Nx=1
XRs2 es2 vss vss rppd w=1u l=15.2u
Cwrt rtf vss 4f
Cwrtn rtfn vss 4f
* rtf's fall starts DIVL's rise, which the MASH clocks on, so its sink and the DIVL converter's
* follower on it run 100 uA where the others take 50

* DIV at 3.3 V
Xch rtfn rtf pg ib div divb vcas vdr vdd vss divider_c2h wt=20u

* DIVL at 1.2 V
Xcd rtf rtfn pg ib wide vcas vdr vdd vddl vss divider_c2c wt=15u nfp=2 nfn=1
Xwl wide divl vddl vss div23_inv wn=1u wp=2u
Cwdivl divl vss 10f
Cwwide wide vss 3f
.ends divider

* CML to 1.2 V CMOS, out in phase with inp, swing independent of the tail
.subckt divider_c2c inp inn pg ib out vcas vdr vdd vddl vss params: wt=10u nfp=1 nfn=1

* input followers, 50 uA a unit of nfp and nfn
XQa1 vdr inp fl vss npn13G2 Nx=1
XQa2 vdr inn fln vss npn13G2 Nx=1
XMb1 fl vcas fs1 vss sg13_hv_nmos w={nfp*3u} l=0.45u ng=1 as={nfp*1.02p} ad={nfp*1.02p} ps={nfp*6u+0.68u} pd={nfp*6u+0.68u}
XMb2 fln vcas fs2 vss sg13_hv_nmos w={nfn*3u} l=0.45u ng=1 as={nfn*1.02p} ad={nfn*1.02p} ps={nfn*6u+0.68u} pd={nfn*6u+0.68u}
XQb1 fs1 ib eb1 vss npn13G2 Nx={nfp}
XRb1 eb1 vss vss rppd w={nfp*1u} l=15.2u
XQb2 fs2 ib eb2 vss npn13G2 Nx={nfn}
XRb2 eb2 vss vss rppd w={nfn*1u} l=15.2u

* steering pair, tail 10 uA per um of wt
XMt ts pg vdd vdd sg13_hv_pmos w={wt} l=0.45u ng=2 as={wt*0.17u} ad={wt*0.34u} ps={wt+1.36u} pd={2*wt+1.36u}
XMp1 da fl ts vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=12u pd=12u
XMp2 db fln ts vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=12u pd=12u

* diodes and 1:2 mirrors
XMda da da vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdb db db vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMna out da vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=8.68u
XMnb pd db vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpd pd pd vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpo out pd vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=16.68u
Cwda da vss 2f
Cwdb db vss 2f
Cwpd pd vss 2f
Cwout out vss 3f
.ends divider_c2c

* CML to 3.3 V CMOS for the PFD, out the complement of inp
.subckt divider_c2h inp inn pg ib out outb vcas vdr vdd vss params: wt=20u

* input followers
XQa1 vdr inp fl vss npn13G2 Nx=1
XQa2 vdr inn fln vss npn13G2 Nx=1
XMb1 fl vcas fs1 vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMb2 fln vcas fs2 vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XQb1 fs1 ib eb1 vss npn13G2 Nx=2
XRb1 eb1 vss vss rppd w=2u l=15.2u
XQb2 fs2 ib eb2 vss npn13G2 Nx=2
XRb2 eb2 vss vss rppd w=2u l=15.2u

* steering pair
XMt ts pg vdd vdd sg13_hv_pmos w={wt} l=0.45u ng=2 as={wt*0.17u} ad={wt*0.34u} ps={wt+1.36u} pd={2*wt+1.36u}
XMp1 da fl ts vdd sg13_hv_pmos w=15u l=0.45u ng=3 as=3.4p ad=3.4p ps=21u pd=21u
XMp2 db fln ts vdd sg13_hv_pmos w=15u l=0.45u ng=3 as=3.4p ad=3.4p ps=21u pd=21u
* the pair steers about 85 % of the tail, so both diodes carry current and no node of the
* converter is left floating between DIV's edges

* diodes, 1:3 mirror down and 1:2 up
XMda da da vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdb db db vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMna outb da vss vss sg13_hv_nmos w=6u l=0.45u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMnb pd db vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpd pd pd vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpo outb pd vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 as=1.36p ad=2.72p ps=8.68u pd=16.68u
* outb falls through the nmos mirror alone (inp falling steers the tail into da), so DIV's rising
* edge, the one the PFD compares, takes the short path

* output inverter
XMon out outb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMop out outb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cwda da vss 2f
Cwdb db vss 2f
Cwpd pd vss 2f
Cwoutb outb vss 3f
.ends divider_c2h
