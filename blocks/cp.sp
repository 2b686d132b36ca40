* cp -- Varsyn offset-current charge pump (sg13_hv, 3.3 V).
*
* up upb dn dnb  3.3 V complementary pulses from pfd (up high: source Icp into out; dn high: sink Icp)
* en             3.3 V; high: pump live, offset sink Ioff always into out.  Low: up, down and offset
*                all steered into the dummy node, which the buffer holds at out in both states;
*                every source keeps flowing, so nothing steps at hand-over.  The switch drives are
*                gated with en here too.
* out            to lf.in; compliance 1.0 to 2.3 V
* c3..c0         4-bit current code (3.3 V CMOS from ls): Icp = 50 uA + code x 5 uA, 50..125 uA;
*                code 6 = 80 uA nominal
* ib             20 uA zero-TC from ptat.ib_cp, sunk in a diode here (pin near 0.85 V)
*
* Current plan (units of one NMOS cell W/L = 4u/2u, 5 uA at the ib density):
*  - ib (4 cells) is itself the NMOS gate line; a binary DAC of switched NMOS cells (10 fixed + 1,2,4,8)
*    sinks Icp from the PMOS diode line pb (12 cells W/L = 8u/1u).
*  - pb drives the up source (12 PMOS cells, 1:1) and branch B (12 cells) into the NMOS diode line nd
*    (15 cells); nd drives the down sink (15 cells, 1:1) and the offset sink (3 cells): Ioff = Icp/5
*    by cell count, from the same DAC.
*  - Every source is a low-voltage cascode (cascode gates nbc, pbc from weak diodes), so up/down
*    match holds over 1.0..2.3 V; headroom at vdd = 3.135 V, out = 2.3 V is 0.83 V for PMOS cell,
*    cascode and switch.
*  - Current steering: each source drain goes either to out or to the dummy node dum; a unity-gain
*    OTA holds dum at out whatever en, so the off branch never collapses and a switch's cascode
*    node (nup, ndn, about 40 fF) sits at out's level when it is handed over: every mV between dum
*    and out is 0.04 fC moved into out at each switch edge.  Hazard: a dum that waits at another
*    level (it was held at VDD/2 while en was low) costs 16 fC in the first period after the
*    enable and decays over eight (tt, out at 1.85 V), which the loop reads as a phase error.
*  Supply current about 0.35 mA at code 6 (1.2 mW at 3.3 V, tt, pulses off; ib counted in ptat):
*  0.33 mA measured with the 40 uA buffer and the VDD/2 divider, plus 40 uA of tail, less 16 uA.

.subckt cp up upb dn dnb en out c0 c1 c2 c3 ib vdd vss

* ---- reference: ib into a wide-swing cascoded diode (ib pin = Vgs of the cell, about 0.85 V) ----
XMIBC ib nbc ibs vss sg13_hv_nmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; cascode of the reference, same Vds as every sink cell
XMIB ibs ib vss vss sg13_hv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 4 cells = 20 uA: the ib pin is the gate line of every NMOS cell
* cascode gate lines: weak diodes at 10 uA put each cell's Vds near 0.35 V
XMB1 pb1 ib vss vss sg13_hv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 10 uA for the PMOS bias diode
XMB2 pb1 pb1 vdd vdd sg13_hv_pmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u       ; PMOS bias diode, 5 uA a cell
XMB3 nbc pb1 vdd vdd sg13_hv_pmos w=8u l=1u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u       ; 10 uA into the NMOS cascode diode
XMB4 nbc nbc vss vss sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; W/L = 1/3: Vgs about Vth + 0.55 V -> nbc about 1.2 V
XMB5 pbc ib vss vss sg13_hv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 10 uA out of the PMOS cascode diode
XMB6 pbc pbc vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; W/L = 1: Vsg about |Vth| + 0.6 V -> pbc about vdd - 1.25 V

* ---- DAC: Icp = (10 + c0 + 2 c1 + 4 c2 + 8 c3) x 5 uA, sunk from the PMOS diode line pb ----
XMD0 d0s ib vss vss sg13_hv_nmos w=4u l=2u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; 10 fixed cells: 50 uA floor
XMD0C d0c nbc d0s vss sg13_hv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; cascode, as the reference
XMD0S pb vdd d0c vss sg13_hv_nmos w=2u l=0.45u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; always-on switch: fixed cells see the same drop as the coded ones
XMD1A d1s ib vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; bit c0: 1 cell
XMD1C d1c nbc d1s vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD1S pb c0 d1c vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; code switch
XMD2A d2s ib vss vss sg13_hv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; bit c1: 2 cells
XMD2C d2c nbc d2s vss sg13_hv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2S pb c1 d2c vss sg13_hv_nmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; code switch
XMD3A d3s ib vss vss sg13_hv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; bit c2: 4 cells
XMD3C d3c nbc d3s vss sg13_hv_nmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD3S pb c2 d3c vss sg13_hv_nmos w=2u l=0.45u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; code switch
XMD4A d4s ib vss vss sg13_hv_nmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; bit c3: 8 cells
XMD4C d4c nbc d4s vss sg13_hv_nmos w=4u l=0.5u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD4S pb c3 d4c vss sg13_hv_nmos w=2u l=0.45u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; code switch
XMPD pds pb vdd vdd sg13_hv_pmos w=8u l=1u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u       ; PMOS diode line pb (wide-swing): 12 cells W/L = 8u/1u, Vov about 0.25 V at 80 uA
XMPDC pb pbc pds vdd sg13_hv_pmos w=8u l=0.5u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; its cascode

* ---- branch B: a PMOS copy of Icp into the NMOS diode line nd (15 cells) ----
XMPB pbs pb vdd vdd sg13_hv_pmos w=8u l=1u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u       ; 1:1 copy of Icp
XMPBC nd pbc pbs vdd sg13_hv_pmos w=8u l=0.5u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNBC nd nbc nbs vss sg13_hv_nmos w=4u l=0.5u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; wide-swing NMOS diode line nd: 15 cells at Icp
XMNB nbs nd vss vss sg13_hv_nmos w=4u l=2u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- up source (Icp), down sink (Icp), offset sink (Icp/5): cascoded cells ----
XMUP ups pb vdd vdd sg13_hv_pmos w=8u l=1u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u       ; up: 12 PMOS cells, as MPD
XMUPC nup pbc ups vdd sg13_hv_pmos w=8u l=0.5u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDN dns nd vss vss sg13_hv_nmos w=4u l=2u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; down: 15 NMOS cells, as MNB
XMDNC ndn nbc dns vss sg13_hv_nmos w=4u l=0.5u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOF ofs nd vss vss sg13_hv_nmos w=4u l=2u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; offset: 3 of the 15 cells, Ioff = Icp/5 for every code
XMOFC nof nbc ofs vss sg13_hv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- steering switches: out side and dummy side, equal devices ----
XMSUO out gpo nup vdd sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u       ; up into out while gpo low
XMSUD dum gpd nup vdd sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u       ; up into the dummy while gpd low
XMSDO out gno ndn vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u         ; down from out while gno high
XMSDD dum gnm ndn vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u         ; down from the dummy while gnm high
XMSOO out eni nof vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u         ; offset from out while en high
XMSOD dum enbi nof vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u        ; offset from the dummy while en low

* ---- switch drives: one NAND2 and one NOR2 each side, so up and down see the same two gates ----
XIE1N enbi en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; enable buffer
XIE1P enbi en vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIE2N eni enbi vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIE2P eni enbi vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPON1 gpo up gpox vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; gpo = not(up and en): up switch to out
XGPON2 gpox eni vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPOP1 gpo up vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPOP2 gpo eni vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGPDN1 gpd upb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; gpd = up and en: up switch to dummy off
XGPDN2 gpd enbi vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGPDP1 gpdx upb vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGPDP2 gpd enbi gpdx vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGNON1 gno dnb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; gno = dn and en: down switch to out
XGNON2 gno enbi vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGNOP1 gnox dnb vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGNOP2 gno enbi gnox vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGNDN1 gnm dn gndx vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; gnm = not(dn and en): down switch to dummy
XGNDN2 gndx eni vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGNDP1 gnm dn vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGNDP2 gnm eni vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- dummy buffer: unity-gain OTA (five-transistor), input out, output dum ----
* Its output resistance is 1/gm of the pair: the dummy must source Icp/5 on average while en is high
* (the up source leaves it for t_off + t_rst a period, the down sink for t_rst), so gm sets dum's
* offset below out: 80 uA in a 40u/1u pair keeps it near 11 mV at code 1 (40 uA in 20u/1u: 33 mV,
* 3 fC a period into out at the switch edges).
XMBT tail ib vss vss sg13_hv_nmos w=4u l=2u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; tail 80 uA: sources up to 80 uA into dum (Icp of the table's codes 1 to 4: 55 to 70 uA)
XMB1I o1 out tail vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u        ; input pair W/L = 40: low Vgs, keeps the tail in saturation down to out = 1.0 V; its gate is on out
XMB2I dum dum tail vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u       ; feedback side: gate and drain on dum (unity gain)
XMB1L o1 o1 vdd vdd sg13_hv_pmos w=8u l=1u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; mirror load, 10 uA a cell as before
XMB2L dum o1 vdd vdd sg13_hv_pmos w=8u l=1u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCD dum vss cap_cmim w=52u l=52u      ; 4 pF: holds dum while a pulse borrows a source (80 uA x 2 ns = 40 mV)

* ---- wire estimates ----
CWO out vss 20f      ; wire estimate: out to lf.in
CWU nup vss 10f      ; wire estimate: up cascode drain to its two switches
CWD ndn vss 10f      ; wire estimate
CWF nof vss 10f      ; wire estimate
CWM dum vss 20f      ; wire estimate: dummy line
CWB pb vss 30f       ; wire estimate: pb gate line across 36 PMOS cells
CWN nd vss 30f       ; wire estimate: nd gate line
.ends cp
