* divider: the extended Vaucher chain of five 2/3 cells, moduli 11..32 (docs/interfaces.md,
* "Divider program"), with its CML/CMOS converters, the DIV widening and the DIV level shift.
* It .includes nothing: div23cml, div23, ls (and the div23_* gates it reuses) come from the
* netlist that includes the blocks.
*
* Ports
*   ckp ckn  the ring's CML clock (common mode vdd - 1.0 V, >= 0.3 V single-ended)
*   p0..p4   program bits, 1.2 V CMOS from the MASH through kit standard cells (p0: cell 1)
*   e0 e1    chain length: 00 runs cells 1-3 (8..15), 01 cells 1-4 (16..31), 11 cells 1-5 (32..63)
*   ib       ib_div: 100 uA PTAT from ptat, shared by the two CML cells (50 uA each) and the
*            converters' npn sinks mirrored from it
*   div      3.3 V CMOS to pfd.div: rises with cell 3's modulus output (one edge a cycle), stays
*            high about 5.7 oscillator periods (>= 4, DR5; bench divider, tt, schematic)
*   divl     1.2 V CMOS: the complement of the widened pulse; MASH clock and div2 input
*
* Timing contract with the MASH (modulus of cycle k = DIV edge k to DIV edge k+1):
*   - The cells take P[i] and E for the cycle that starts at DIV edge k in a short burst around
*     that edge: cell 5 samples 1.6 oscillator periods before it, cell 4 at +2.2, cells 3, 2, 1
*     at +4.0, +4.8, +5.2 periods (latch-level model; the bench measures the transistor timing).
*   - divl RISES when the widened pulse ends, about 5.7 periods after DIV edge k at 5.5 GHz (tt,
*     bench divider): after the last sample of cycle k (the model puts it at 5.2 periods; the
*     counts in the bench show the margin holds). The MASH clocks on this rising edge of divl, and its new P and E apply
*     to cycle k+1 ("the next whole divider cycle").
*   - P and E may change from the rising edge of divl until the first sample of the next cycle:
*     at least 4.2 oscillator periods later (only after a cycle of 11 followed by a 4-cell cycle,
*     N_int = 14: >= 2.24 ns at <= 1.875 GHz); >= 8.2 periods after any cycle of 12 or more,
*     and >= 16 periods before a 5-cell cycle (N_int = 28: 4.6 ns at 3.5 GHz). The MASH's
*     "within 2 ns" fits each case in lock.
*   - E steps only 00<->01 or 01<->11 between cycles (the MASH's step is at most 7).

.subckt divider ckp ckn p0 p1 p2 p3 p4 e0 e1 ib div divl vdd vddl vss

* ---- cells 1 and 2: CML (cell 1's mi is cell 2's mon: CML, collector level, active low) ----
X1 ckp ckn p0 mon2 fo1 fon1 mo1 mon1 ib vdd vddl vss div23cml
X2 fo1 fon1 p1 mi2 fo2 fon2 mo2 mon2 ib vdd vddl vss div23cml
Cwmo1 mo1 vss 2f
Cwmon1 mon1 vss 2f
* cell 1's modulus outputs drive nothing (the chain's output is taken at cell 3): stub wires

* ---- cells 3..5: CMOS (cell 3 always runs; cell 5's mi is tied active) ----
X3 ck3 p2 mo4 vddl fo3 mo3 vddl vss div23
X4 fo3 p3 mo5 e0 fo4 mo4 vddl vss div23
X5 fo4 p4 vddl e1 fo5 mo5 vddl vss div23
Cwfo5 fo5 vss 2f
* fo5 drives nothing: stub wire

* ---- converter fo2/fon2 (CML) -> ck3 (1.2 V CMOS), at most 5.5 GHz / 4 = 1.375 GHz ----
* Followers shift fo2 one more Vbe (to about vdd - 1.9 V) so an hv PMOS pair with its tail at vdd
* keeps 0.6 V across the tail at 3.135 V; the pair steers 200 uA into 5.5 kOhm to vss: 0 to 1.1 V,
* a swing lv inverters read at vddl (1.1 V at 27 C; PTAT: 0.86 V at -40 C, 1.46 V at 125 C).
XQa1 vdd fo2 fl2 vss npn13G2 Nx=1
XQa2 vdd fon2 fln2 vss npn13G2 Nx=1
XQb1 fl2 ib eb1 vss npn13G2 Nx=2
XRb1 eb1 vss vss rppd w=1u l=7.5u
XQb2 fln2 ib eb2 vss npn13G2 Nx=2
XRb2 eb2 vss vss rppd w=1u l=7.5u
* 100 uA sinks (Nx=2 at 2 kOhm: the cells' 50 uA diode ratio); Vce about 1.2 V, under BVceo
XMt ts pg vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
XMg pg pg vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
XRg pg pgc vss rppd w=1u l=19u
XQg pgc ib eg vss npn13G2 Nx=4
XRge eg vss vss rppd w=1u l=3.63u
* tail 200 uA mirrored 1:1 from a 200 uA npn sink; 5 kOhm in series holds the sink's Vce near 1.3 V
XMp1 cn fl2 ts vdd sg13_hv_pmos w=20u l=0.45u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
XMp2 cp fln2 ts vdd sg13_hv_pmos w=20u l=0.45u ng=4 as=3.4p ad=3.4p ps=24u pd=24u
* 20 um (near weak inversion at 100 uA): the 0.35 V single-ended swing steers 90% of the tail,
* cp 0.12 to 0.91 V (10 um steered 60%: 0.18 to 0.81 V, and a 34% duty at ck3)
XRl1 cn vss vss rppd w=1u l=21u
XRl2 cp vss vss rppd w=1u l=21u
Cwcp cp vss 3f
Cwcn cn vss 3f
* wire estimates
Xc1 cp ck3b vddl vss div23_inv wn=2u wp=2u
Xc2 cn cdum vddl vss div23_inv wn=2u wp=2u
* n as wide as p: threshold near 0.5 V, the middle of cp's swing, for a 48% duty at ck3
* the dummy inverter loads cn as cp is loaded
Xc3 ck3b ck3 vddl vss div23_inv wn=2u wp=4u
Cwck3 ck3 vss 4f
* wire estimate: ck3 runs to cell 3 and the widening flop

* ---- converter mo3 (CMOS) -> mi2 (CML, collector level, active low) ----
* mo3 high closes the lv switch under a 100 uA npn sink: mi2 = vdd - 100 uA * 5 kOhm = vdd - 0.5 V;
* mo3 low opens it and mi2 rests at vdd. 15 kOhm in series holds the sink's Vce near 1.3 V.
XRm vdd mi2 vss rppd w=1u l=19u
XRmc mi2 mic vss rppd w=0.5u l=28.6u
XQm mic ib em vss npn13G2 Nx=2
XRme em ms vss rppd w=1u l=7.5u
XMm ms mo3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRmb ms vss vss rppd w=0.5u l=192u
* 100 kOhm bleed: a DC path for the sink's emitter while mo3 is low (4 uA, 20 mV at mi2)
Cwmi2 mi2 vss 8f
* wire estimate: mi2 runs from the converter to cell 2

* ---- DIV widening: x = mo3 through a latch transparent while ck3 is high; wide = mo3 | x ----
* mo3 rises and falls during ck3-low phases (about 270 ps after the falling ck3 edge at 27 C); the
* latch takes it at the next rising ck3 edge and holds it through the next low phase, so x rises
* before mo3 falls and falls at the first rising ck3 edge after it: one pulse, about 5.7
* oscillator periods at 5.5 GHz. (A flop sampling mo3 on the rising edge raced mo3's late rise: docs/failures.md.)
Xw0 mo3 mo3b vddl vss div23_inv wn=0.3u wp=0.6u
Xwt1 mo3b xm ck3 ck3b vddl vss div23_tg
Xwb1 xm x vddl vss div23_inv wn=0.5u wp=1u
Xwf1 x xmf vddl vss div23_inv wn=0.3u wp=0.6u
Xwu1 xmf xm ck3b ck3 vddl vss div23_tg
Xwn mo3 x divl0 vddl vss div23_nor2
Xwd divl0 wide vddl vss div23_inv wn=0.5u wp=1u
Xwl wide divl vddl vss div23_inv wn=1u wp=2u
* divl drives the MASH's clock tree and div2 (about 100 um of wire)
Cwdivl divl vss 10f
Cwwide wide vss 3f

* ---- DIV at 3.3 V: the kit-device level shifter straight into the PFD (DR5) ----
Xls wide div divb vddl vdd vss ls
Cwdivb divb vss 2f
.ends divider
