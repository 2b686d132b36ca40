.subckt pfd ref div en up upb dn dnb vdd vss

* input buffers, equal on both sides
XIR1N refb ref vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; ref: one small gate on the input net
XIR1P refb ref vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIR2N refi refb vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u       ; drives the UP flip-flop; refb also clocks the enable flip-flop
XIR2P refi refb vdd vdd sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XID1N divb div vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; div: the same two inverters
XID1P divb div vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XID2N divi divb vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XID2P divi divb vdd vdd sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* UP flip-flop (clock refi) and DN flip-flop (clock divi), cleared by clr
XUAN1 u1 u4 uax vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; UP flip-flop, D = 1; every gate twice the schematic's first cut, because the drawn cell's 25 to 65 fF a net made REF to UP 1.35 ns and bent the pump's charge against phase
XUAN2 uax u2 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUAP1 u1 u4 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUAP2 u1 u2 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUBN1 u2 u1 ubx1 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XUBN2 ubx1 refi ubx2 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XUBN3 ubx2 clr vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XUBP1 u2 u1 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUBP2 u2 refi vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUBP3 u2 clr vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUCN1 u3 u2 ucx1 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XUCN2 ucx1 refi ucx2 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XUCN3 ucx2 u4 vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XUCP1 u3 u2 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUCP2 u3 refi vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUCP3 u3 u4 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUDN1 u4 u3 udx vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUDN2 udx clr vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUDP1 u4 u3 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUDP2 u4 clr vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUEN1 qu u2 uex vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUEN2 uex qub vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUEP1 qu u2 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUEP2 qu qub vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUFN1 qub qu ufx1 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XUFN2 ufx1 u3 ufx2 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XUFN3 ufx2 clr vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XUFP1 qub qu vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUFP2 qub u3 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XUFP3 qub clr vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDAN1 d1 d4 dax vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; DN flip-flop, the same
XDAN2 dax d2 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDAP1 d1 d4 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDAP2 d1 d2 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDBN1 d2 d1 dbx1 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDBN2 dbx1 divi dbx2 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDBN3 dbx2 clr vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDBP1 d2 d1 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDBP2 d2 divi vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDBP3 d2 clr vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDCN1 d3 d2 dcx1 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDCN2 dcx1 divi dcx2 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDCN3 dcx2 d4 vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDCP1 d3 d2 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDCP2 d3 divi vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDCP3 d3 d4 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDDN1 d4 d3 ddx vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDDN2 ddx clr vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDDP1 d4 d3 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDDP2 d4 clr vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDEN1 qd d2 dex vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDEN2 dex qdb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDEP1 qd d2 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDEP2 qd qdb vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDFN1 qdb qd dfx1 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDFN2 dfx1 d3 dfx2 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDFN3 dfx2 clr vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDFP1 qdb qd vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDFP2 qdb d3 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDFP3 qdb clr vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* enable: cleared by en, released on REF's next falling edge
XEAN1 e1 e4 eax vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; enable flip-flop: D = 1, cleared by en
XEAN2 eax e2 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XEAP1 e1 e4 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEAP2 e1 e2 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEBN1 e2 e1 ebx1 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XEBN2 ebx1 refb ebx2 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XEBN3 ebx2 en vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XEBP1 e2 e1 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEBP2 e2 refb vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEBP3 e2 en vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XECN1 e3 e2 ecx1 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XECN2 ecx1 refb ecx2 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XECN3 ecx2 e4 vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XECP1 e3 e2 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XECP2 e3 refb vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XECP3 e3 e4 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEDN1 e4 e3 edx vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XEDN2 edx en vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XEDP1 e4 e3 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEDP2 e4 en vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEEN1 ens e2 eex vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XEEN2 eex ensb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XEEP1 ens e2 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEEP2 ens ensb vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEFN1 ensb ens efx1 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XEFN2 efx1 e3 efx2 vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XEFN3 efx2 en vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XEFP1 ensb ens vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEFP2 ensb e3 vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEFP3 ensb en vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* the div side carries the same load on divb: the two clock inputs of the enable flip-flop's gates
XFLN1 vss divb vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u        ; dummy gate: as the clock input of EB (NAND3 NMOS)
XFLP1 vdd divb vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; as the clock input of EB (NAND3 PMOS)
XFLN2 vss divb vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u        ; as the clock input of EC
XFLP2 vdd divb vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* reset: clr = not(qu and qd), delayed, and-ed with ens
XRAN1 rb0 qu rax vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; both high: start the reset
XRAN2 rax qd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRAP1 rb0 qu vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRAP2 rb0 qd vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRD1N rd1 rb0 vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; two inverters, L = 0.6u: the reset's added delay
XRD1P rd1 rb0 vdd vdd sg13_hv_pmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRD2N rbd rd1 vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRD2P rbd rd1 vdd vdd sg13_hv_pmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRBN1 clrb rbd rbx vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; clr low when reset or not enabled
XRBN2 rbx ens vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRBP1 clrb rbd vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRBP2 clrb ens vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRCN clr clrb vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u         ; drives six clear inputs
XRCP clr clrb vdd vdd sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* outputs: true through two inverters, complement through a pass gate and one inverter
XOU1N qui qu vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOU1P qui qu vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XOU2N up qui vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; up to the pump's two gates
XOU2P up qui vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XTU qup vdd qu vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; always-on pass gate: matches one inverter delay
XTUP qup vss qu vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XOU3N upb qup vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XOU3P upb qup vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XOD1N qdi qd vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOD1P qdi qd vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XOD2N dn qdi vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XOD2P dn qdi vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XTD qdp vdd qd vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTDP qdp vss qd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XOD3N dnb qdp vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XOD3P dnb qdp vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends pfd
