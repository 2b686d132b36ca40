* divider: the extended Vaucher chain of five 2/3 cells, moduli 11..32 ("Varsyn block interfaces",
* "Divider program"): cells 1 to 3 in CML, cells 4 and 5 in CMOS, the converters between them, DIV
* retimed on cell 2's clock, and the DIV level shift. It .includes nothing: div23cml, div23, ls
* (and the div23_* gates it reuses) come from the netlist that includes the blocks.
*
* Ports
*   ckp ckn  the ring's CML clock (common mode vdd - 1.0 V, >= 0.3 V single-ended)
*   p0..p4   program bits, 1.2 V CMOS from the MASH through kit standard cells (p0: cell 1)
*   e0 e1    chain length: 00 runs cells 1-3 (8..15), 01 cells 1-4 (16..31), 11 cells 1-5 (32..63)
*   ib       ib_div: 100 uA PTAT from ptat into the bias diodes of cells 1 and 2 (50 uA each);
*            cell 3, the DIV flop and the converters mirror their sinks from the same line
*   div      3.3 V CMOS to pfd.div: the DIV latch rises one fixed delay after a rising edge of
*            cell 2's clock (fo2), whatever the modulus or the chain length; ls adds 20 to 50 ps
*            that follow how long div was low (its internal nodes' history); high one fo2 period
*            (>= 4 oscillator periods, DR5)
*   divl     1.2 V CMOS, the complement of DIV's pulse: rises when DIV's pulse ends; the MASH's
*            clock and div2's input
*
* Why three CML cells: cell 2's modulus return through a CMOS cell 3 (converter, CMOS latch,
* converter back) had to fit four oscillator periods and missed them above about 5.5 GHz at tt;
* with cell 3 in CML the crossing into CMOS sits after cell 3, where cell 3's modulus return
* (fo3 -> ck4 -> mo4 -> mi3) has eight oscillator periods.
*
* Timing with the MASH (cycle k runs from DIV's rising edge k to edge k+1; its count is what P
* and E held at DIV's edge k):
*   - Cell 3's modulus output mo3 rises at a falling fo2 edge and stays high one fo2 period; the
*     DIV flop takes it at the next rising fo2 edge, so DIV rises two oscillator periods after
*     mo3, on a clock edge. Cells 3, 2 and 1 sample P[2], P[1], P[0] after DIV's edge (while their
*     modulus outputs are high), cells 4 and 5 sample P[3], P[4] and E before it; the divider bench
*     measures the burst on transistors ("Varsyn block interfaces", "Divider program", window).
*   - DIVL rises when DIV's pulse ends, one fo2 period (4 to 7 oscillator periods) after DIV's
*     edge, after the last sample of cycle k. The MASH clocks on that edge, and its new P and E
*     apply to cycle k+1: the same latency as a modulus word clocked on DIVL after DIV's edge k
*     and counted from DIV's edge k+1.
*   - E steps only 00<->01 or 01<->11 between cycles (the MASH's step is at most 7).

.subckt divider ckp ckn p0 p1 p2 p3 p4 e0 e1 ib div divl vdd vddl vss

* ---- cells 1 to 3: CML (each cell's mi is the next cell's mon: collector level, active low) ----
X1 ckp ckn p0 mon2 fo1 fon1 mo1 mon1 ib vdd vddl vss div23cml half=0
X2 fo1 fon1 p1 mon3 fo2 fon2 mo2 mon2 ib vdd vddl vss div23cml half=0
* cells 1 and 2 at full current: cell 2's followers drive cell 3's clock pairs and the DIV flop's
* at up to 1.05 x the ring's maximum / 2 (4 GHz at ff)
X3 fo2 fon2 p2 mi3 fo3 fon3 mo3 mon3 ib vdd vddl vss div23cml_core half=1
* cell 3 at half current (a quarter of the ring's rate, 2 GHz at most); no diode of its own: its
* mirrors take the line that cells 1 and 2 hold at 50 uA each
Cwmo1 mo1 vss 2f
* cell 1's mo drives nothing: stub wire

* ---- cells 4 and 5: CMOS at vddl (cell 5's mi is tied active) ----
X4 ck4 p3 mo5 e0 fo4 mo4 vddl vss div23
X5 fo4 p4 vddl e1 fo5 mo5 vddl vss div23
Cwfo5 fo5 vss 2f
* fo5 drives nothing: stub wire

* ---- converter fo3/fon3 (CML) -> ck4 (1.2 V CMOS), at most 1.05 x 7.6 GHz / 8 = 1.0 GHz ----
Xc4 fo3 fon3 pg ib ck4 vdd vddl vss divider_c2c wt=10u
* 100 uA tail: ck4's edges in about 80 ps, against a 500 ps half period at the fastest
Cwck4 ck4 vss 4f
* wire estimate: ck4 runs to cell 4

* ---- converter mo4 (CMOS) -> mi3 (CML, collector level, active low) ----
* mo4 high closes the lv switch under a 100 uA npn sink: mi3 = vdd - 100 uA * 5 kOhm = vdd - 0.5 V;
* mo4 low opens it and mi3 rests at vdd. 15 kOhm in series holds the sink's Vce near 1.3 V.
* Cell 3's modulus return (fo3 -> ck4 -> mo4 -> mi3) has eight oscillator periods: 100 uA suffice
XRm vdd mi3 vss rppd w=1u l=19u
XRmc mi3 mic vss rppd w=0.5u l=28.6u
XQm mic ib em vss npn13G2 Nx=2
XRme em ms vss rppd w=1u l=7.5u
XMm ms mo4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRmb ms vss vss rppd w=0.5u l=192u
* 100 kOhm bleed: a DC path for the sink's emitter while mo4 is low (4 uA, 20 mV at mi3)
Cwmi3 mi3 vss 8f
* wire estimate: mi3 runs from the converter to cell 3

* ---- DIV flop: mo3 taken by a CML latch open while fo2 is high (DR16) ----
* mo3 changes only while fo2 is low (cell 3's L3 is open then), so the latch's output rises and
* falls one latch delay after a rising fo2 edge: fo2's rising edge follows the ring's rising edge
* through cells 1 and 2 (clock-driven latches), so DIV's delay does not depend on the modulus or
* the chain length. High for one fo2 period: 4 oscillator periods, 5 to 7 when cells 1 and 2
* swallow inside it.
Xdl mo3 mon3 fo2 fon2 rt rtb tdl vdd vss div23cml_latd ll=9.45u
XQtd tdl ib etd vss npn13G2 Nx=3
XRtd etd vss vss rppd w=1u l=4.9u
* 150 uA (Nx=3 at 1.31 kOhm, the cells' density) into 2.34 kOhm: the cells' 0.35 V swing
* followers to the ring's level for the converter: 100 uA each (Nx=2 at 2 kOhm), 10 kOhm in series
* holds each sink's Vce near 1.3 V
XQf1 vdd rt rtf vss npn13G2 Nx=1
XQf2 vdd rtb rtfn vss npn13G2 Nx=1
XRf1 rtf fs1 vss rppd w=0.5u l=19u
XQs1 fs1 ib es1 vss npn13G2 Nx=2
XRs1 es1 vss vss rppd w=0.5u l=3.63u
XRf2 rtfn fs2 vss rppd w=0.5u l=19u
XQs2 fs2 ib es2 vss npn13G2 Nx=2
XRs2 es2 vss vss rppd w=0.5u l=3.63u
Cwrt rtf vss 4f
Cwrtn rtfn vss 4f
* wire estimates

* ---- DIV and DIVL at 1.2 V ----
Xcd rtf rtfn pg ib wide vdd vddl vss divider_c2c wt=20u
* 200 uA tail: a fixed, short delay (about 100 ps at tt) into the two drivers below
Xw1 wide wb vddl vss div23_inv wn=0.5u wp=1u
Xw2 wb wd vddl vss div23_inv wn=1u wp=2u
Xwl wide divl vddl vss div23_inv wn=1u wp=2u
* wd (= wide) drives the DIV shifter; divl (= not wide) drives the MASH's clock tree and div2
* (about 100 um of wire)
Cwdivl divl vss 10f
Cwwide wide vss 3f

* ---- the converters' PMOS tail line: a 50 uA npn sink into a 5 um hv PMOS diode ----
XMg pg pg vdd vdd sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRg pg pgc vss rppd w=0.5u l=38u
XQg pgc ib eg vss npn13G2 Nx=1
XRge eg vss vss rppd w=1u l=15.2u
* 50 uA (Nx=1 at 4 kOhm: the cells' diode); 40 kOhm in series (2 V) holds the sink's Vce near 0.8 V
Cwpg pg vss 10f
* wire estimate: pg runs to both converters

* ---- DIV at 3.3 V: the kit-device level shifter straight into the PFD (DR5) ----
Xls wd div divb vddl vdd vss ls
Cwdivb divb vss 2f
.ends divider

* CML to 1.2 V CMOS converter whose output swing does not depend on its tail current (DR17):
* followers drop inp/inn one more Vbe (to about vdd - 1.9 V); an hv PMOS pair (tail at vdd,
* from pg: 1:4 of the 5 um diode at wt = 20u) steers its current into two lv NMOS diodes; one is
* mirrored straight onto out (pull-down), the other through an lv PMOS mirror at vddl (pull-up).
* out swings from vss to vddl whatever the tail current is (PTAT: 155 uA at -40 C, 255 uA at
* 125 C for 200 uA at 27 C): only its edges follow it. out is in phase with inp.
.subckt divider_c2c inp inn pg ib out vdd vddl vss params: wt=20u
XQa1 vdd inp fl vss npn13G2 Nx=1
XQa2 vdd inn fln vss npn13G2 Nx=1
XQb1 fl ib eb1 vss npn13G2 Nx=2
XRb1 eb1 vss vss rppd w=1u l=7.5u
XQb2 fln ib eb2 vss npn13G2 Nx=2
XRb2 eb2 vss vss rppd w=1u l=7.5u
* 100 uA sinks (Nx=2 at 2 kOhm); Vce about 1.2 V, under BVceo
XMt ts pg vdd vdd sg13_hv_pmos w={wt} l=0.45u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
XMp1 da fl ts vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=12u pd=12u
XMp2 db fln ts vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=12u pd=12u
* 10 um: the 0.35 V single-ended swing steers about 80 % of the tail (out needs only the
* difference), at half the gate the followers slew
XMda da da vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdb db db vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* diodes: 0.5 to 0.65 V at 200 uA, so the lv devices never see more than their gate voltage
XMna out da vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=8.68u
XMnb pd db vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpd pd pd vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpo out pd vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u pd=16.68u
* 1:2 mirrors: out is pulled up (inp high) or down (inp low) by twice the steered current, so
* its edge (about 15 fF) takes about 40 ps at tt
Cwda da vss 2f
Cwdb db vss 2f
Cwpd pd vss 2f
Cwout out vss 3f
* wire estimates
.ends divider_c2c
