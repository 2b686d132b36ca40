* divider: the extended Vaucher chain of five 2/3 cells, moduli 11..32 ("Varsyn block interfaces",
* "Divider program"), with its CML/CMOS converters, DIV's retiming and widening in the CML
* domain, and the DIV level shift.
* It .includes nothing: div23cml, div23, ls (and the div23_* gates it reuses) come from the
* netlist that includes the blocks.
*
* Ports
*   ckp ckn  the ring's CML clock (common mode vdd - 1.0 V, >= 0.3 V single-ended)
*   p0..p4   program bits, 1.2 V CMOS from the MASH through kit standard cells (p0: cell 1)
*   e0 e1    chain length: 00 runs cells 1-3 (8..15), 01 cells 1-4 (16..31), 11 cells 1-5 (32..63)
*   ib       ib_div: 100 uA PTAT from ptat, shared by the two CML cells (50 uA each) and the
*            converters' npn sinks mirrored from it
*   div      3.3 V CMOS to pfd.div: rises one fixed delay after a rising edge of the ring's clock
*            (retimed on ckp/ckn, below), once a cycle, whatever the modulus or the chain length;
*            high 4 or 5 oscillator periods (>= 4, DR5)
*   divl     1.2 V CMOS, in phase with div (about one ls delay ahead of it): the MASH's clock
*            (rising edge) and div2's input
*
* Timing contract with the MASH (cycle k runs from DIV's rising edge k to edge k+1):
*   - The cells decide cycle k's count in the ten oscillator periods before DIV edge k: cell 5
*     samples about 9 periods before the retiming edge, cell 4 about 5, cells 3, 2, 1 about 3,
*     2 and 1.5 before it (latch-level; the bench measures the transistor timing).
*   - The MASH clocks on divl's rising edge k, after the last sample of cycle k; what it writes
*     decides cycle k+1. It must be settled before cycle k+1's first sample, N_k - 5 periods
*     after the retiming edge for a four-cell cycle k+1 (N_k - 9 for five cells, N_k - 3 for
*     three), less DIV's own delay: "Varsyn block interfaces", "Divider program", states the window in
*     periods from DIV's rising edge, and the divider bench measures it on modulus 11 at 1.875 GHz.
*   - E steps only 00<->01 or 01<->11 between cycles (the MASH's step is at most 7).

.subckt divider ckp ckn p0 p1 p2 p3 p4 e0 e1 ib div divl vdd vddl vss

* ---- cells 1 and 2: CML (cell 1's mi is cell 2's mon: CML, collector level, active low) ----
X1 ckp ckn p0 mon2 fo1 fon1 mo1 mon1 ib vdd vddl vss div23cml
X2 fo1 fon1 p1 mi2 fo2 fon2 mo2 mon2 ib vdd vddl vss div23cml half=1
Cwmo1 mo1 vss 2f
Cwmon1 mon1 vss 2f
* cell 1's modulus outputs drive nothing (DIV is taken from cell 2's): stub wires

* ---- cells 3..5: CMOS (cell 3 always runs; cell 5's mi is tied active) ----
X3 ck3 p2 mo4 vddl fo3 mo3 vddl vss div23
X4 fo3 p3 mo5 e0 fo4 mo4 vddl vss div23
X5 fo4 p4 vddl e1 fo5 mo5 vddl vss div23
Cwfo5 fo5 vss 2f
* fo5 drives nothing: stub wire

* ---- converter fo2/fon2 (CML) -> ck3 (1.2 V CMOS), at most 1.05 x 7.5 GHz / 4 = 2 GHz (ff) ----
Xc3c fo2 fon2 pg ib ck3 vdd vddl vss divider_c2c
* ck3 = fo2 straight from the converter's output into cell 3's clock inverter: an inverter
* between them cost 60 ps of cell 2's modulus return (fo2 -> ck3 -> mo3 -> mi2)
Cwck3 ck3 vss 4f
* wire estimate: ck3 runs to cell 3
* the converters' PMOS tail line: a 50 uA npn sink into a 5 um hv PMOS diode (1:4 to each 20 um tail)
XMg pg pg vdd vdd sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRg pg pgc vss rppd w=0.5u l=38u
XQg pgc ib eg vss npn13G2 Nx=1
XRge eg vss vss rppd w=1u l=15.2u
* 50 uA (Nx=1 at 4 kOhm: the cells' diode); 40 kOhm in series (2 V) holds the sink's Vce near 0.8 V
Cwpg pg vss 10f
* wire estimate: pg runs to both converters

* ---- converter mo3 (CMOS) -> mi2 (CML, collector level, active low) ----
* mo3 high closes the lv switch under a 200 uA npn sink: mi2 = vdd - 200 uA * 2.5 kOhm = vdd - 0.5 V;
* mo3 low opens it and mi2 rests at vdd. 7.5 kOhm in series holds the sink's Vce near 1.3 V.
* 200 uA into 2.5 kOhm: mi2 falls in about 50 ps, the last step of cell 2's modulus return
XRm vdd mi2 vss rppd w=2u l=19u
XRmc mi2 mic vss rppd w=1u l=28.6u
XQm mic ib em vss npn13G2 Nx=4
XRme em ms vss rppd w=2u l=7.5u
XMm ms mo3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=6.68u pd=12.68u
XRmb ms vss vss rppd w=0.5u l=192u
* 100 kOhm bleed: a DC path for the sink's emitter while mo3 is low (4 uA, 10 mV at mi2)
Cwmi2 mi2 vss 8f
* wire estimate: mi2 runs from the converter to cell 2

* ---- DIV retimed in the CML domain (DR16) ----
* mo2 (cell 2's modulus output) falls one latch delay after a falling fo1 edge (a rising ck edge)
* whatever the chain did; its rise may wait for cell 2's modulus input, which comes back through the
* CMOS cell 3 (up to 0.8 ns at tt), so the rise is not used. Two half-rate flops on the falling
* fo1 edge (master open while fo1 is high, slave while it is low): mo2d rises on the fo1 edge at
* which mo2 falls and stays one fo1 period; mo2dd follows one fo1 period later. OR(mo2d, mo2dd)
* is high 4 or 5 oscillator periods (5 when cell 1 swallows inside it), and its rise is set by
* the clock alone. Half-rate latches: at most 1.05 x 7.5 GHz / 2 on their clock.
Xe1 mo2 mon2 fo1 fon1 xm xmb te1 vdd vss div23cml_latd ll=14.6u
Xe2 xm xmb fon1 fo1 mo2d mon2d te2 vdd vss div23cml_latd ll=14.6u
Xe3 mo2d mon2d fo1 fon1 xn xnb te3 vdd vss div23cml_latd ll=14.6u
Xe4 xn xnb fon1 fo1 mo2dd mon2dd te4 vdd vss div23cml_latd ll=14.6u
XQte1 te1 ib ete1 vss npn13G2 Nx=2
XRte1 ete1 vss vss rppd w=1u l=7.5u
XQte2 te2 ib ete2 vss npn13G2 Nx=2
XRte2 ete2 vss vss rppd w=1u l=7.5u
XQte3 te3 ib ete3 vss npn13G2 Nx=2
XRte3 ete3 vss vss rppd w=1u l=7.5u
XQte4 te4 ib ete4 vss npn13G2 Nx=2
XRte4 ete4 vss vss rppd w=1u l=7.5u
* tails 100 uA each (Nx=2 at 2 kOhm, the cells' mirror ratio) into 3.5 kOhm: 0.35 V swing, a
* 50 ps node against fo1's half period of 130 ps or more
* Retime flops on the ring's clock (masters open while ck is low, slaves while it is high):
* OR(mo2d, mo2dd) rises about 0.5 period after a rising ck edge; the first flop takes it on the
* next rising edge, the second one period later: rt rises one slave delay after that edge
* whatever the modulus, the chain length or the CMOS cells did, and is 4 or 5 periods wide.
Xr1 mo2d mo2dd vrr ckn ckp rmn rm tr1 vdd vss div23cml_lat ll=14.6u
Xr2 rm rmn ckp ckn rs rsb tr2 vdd vss div23cml_latd ll=14.6u
Xr3 rs rsb ckn ckp rn rnb tr3 vdd vss div23cml_latd ll=9.45u
Xr4 rn rnb ckp ckn rt rtb tr4 vdd vss div23cml_latd ll=9.45u
XQtr1 tr1 ib etr1 vss npn13G2 Nx=2
XRtr1 etr1 vss vss rppd w=1u l=7.5u
XQtr2 tr2 ib etr2 vss npn13G2 Nx=2
XRtr2 etr2 vss vss rppd w=1u l=7.5u
XQtr3 tr3 ib etr3 vss npn13G2 Nx=3
XRtr3 etr3 vss vss rppd w=1u l=4.9u
XQtr4 tr4 ib etr4 vss npn13G2 Nx=3
XRtr4 etr4 vss vss rppd w=1u l=4.9u
* Two flops: the first (100 uA tails, 3.5 kOhm loads) takes OR(mo2d, mo2dd), whose arrival moves
* by a few ps with the chain's state, and may still settle when its slave opens (its delay moved
* 3 ps between moduli 11 and 32, tt); the second (150 uA, 2.34 kOhm) takes a level settled for a
* whole period, so rt's edge depends on the clock edge alone, one period later.
Cwrs rs vss 2f
Cwrsb rsb vss 2f
* reference for the master's single-ended inputs: vdd - 25 uA * 7 kOhm = vdd - 0.175 V
XRrr vdd vrr vss rppd w=0.5u l=14.6u
XRrrc vrr rrc vss rppd w=0.5u l=115u
XQrr rrc ib err vss npn13G2 Nx=1
XRrre err vss vss rppd w=0.5u l=15.2u
* 25 uA (Nx=1 at 7.3 kOhm); 52 kOhm in series (1.3 V) holds the sink's Vce under BVceo
Cwvrr vrr vss 5f
Cwmo2d mo2d vss 3f
Cwmo2dd mo2dd vss 3f
Cwmon2dd mon2dd vss 1f
Cwrt rt vss 3f
Cwrtb rtb vss 3f
* wire estimates
* followers to the clock level (vdd - 1.0 V) for the converter
XQrf1 vdd rt rtf vss npn13G2 Nx=1
XQrf2 vdd rtb rtfn vss npn13G2 Nx=1
XRrf1 rtf rfs1 vss rppd w=0.5u l=38u
XQrs1 rfs1 ib ers1 vss npn13G2 Nx=1
XRrs1 ers1 vss vss rppd w=1u l=15.2u
XRrf2 rtfn rfs2 vss rppd w=0.5u l=38u
XQrs2 rfs2 ib ers2 vss npn13G2 Nx=1
XRrs2 ers2 vss vss rppd w=1u l=15.2u
* 50 uA each (Nx=1 at 4 kOhm): they drive only the converter's follower bases; 18 kOhm in series
* (0.9 V) holds the sinks' Vce under BVceo
Xcdc rtf rtfn pg ib wide vdd vddl vss divider_c2c
* 200 uA tail: at 100 uA its diode nodes kept 1.7 ps of the previous cycle's history (moduli 11
* against 32, tt)
* wide: DIV's pulse at 1.2 V, rising a fixed delay after a rising ck edge
Xw1 wide wb vddl vss div23_inv wn=0.5u wp=1u
Xw2 wb wd vddl vss div23_inv wn=1u wp=2u
Xw3 wb divl vddl vss div23_inv wn=1u wp=2u
* wd (= wide) drives the DIV shifter; divl (= wide, in phase with DIV) through its own 1/2 um
* driver: the MASH's clock tree and div2 (about 100 um of wire). Every sample of the next cycle's
* P and E lies after DIV's edge, every sample of this one before it, so the MASH clocks on
* divl's rising edge (DIV's edge, about one ls delay earlier).
Cwdivl divl vss 10f
Cwwide wide vss 3f

* ---- DIV at 3.3 V: the kit-device level shifter straight into the PFD (DR5) ----
Xls wd div divb vddl vdd vss ls
Cwdivb divb vss 2f
.ends divider

* CML to 1.2 V CMOS converter whose output swing does not depend on its tail current (DR17):
* followers drop inp/inn one more Vbe (to about vdd - 1.9 V); an hv PMOS pair (tail at vdd,
* 200 uA from pg) steers its current into two lv NMOS diodes; one is mirrored straight onto out
* (pull-down), the other through an lv PMOS mirror at vddl (pull-up). out swings from vss to vddl
* whatever the tail current is (PTAT: 155 uA at -40 C, 255 uA at 125 C): only its edges follow it.
.subckt divider_c2c inp inn pg ib out vdd vddl vss params: wt=20u
XQa1 vdd inp fl vss npn13G2 Nx=1
XQa2 vdd inn fln vss npn13G2 Nx=1
XQb1 fl ib eb1 vss npn13G2 Nx=2
XRb1 eb1 vss vss rppd w=1u l=7.5u
XQb2 fln ib eb2 vss npn13G2 Nx=2
XRb2 eb2 vss vss rppd w=1u l=7.5u
* 100 uA sinks (Nx=2 at 2 kOhm); Vce about 1.2 V, under BVceo
XMt ts pg vdd vdd sg13_hv_pmos w={wt} l=0.45u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
* tail from the 50 uA diode on pg: 200 uA at wt=20u (1:4)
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
