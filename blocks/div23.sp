* div23: extended CMOS divide-by-2/3 cell (Vaucher), sg13_lv at vddl = 1.2 V. Cells 4 and 5.
*
* Ports (all 1.2 V CMOS, active high)
*   ck   clock in (cell 4: the top level's conversion of cell 3's fo; cell 5: cell 4's fo)
*   p    program bit
*   mi   modulus in from the next cell's mo (cell 5: tie to vddl)
*   e    enable: 1 = this cell runs; 0 = it is held in its count-start state with mo = 1, so the
*        previous cell ends the chain (cell 4: E0; cell 5: E1)
*   fo   divided clock out (clocks the next cell)
*   mo   modulus out (to the previous cell's mi)
*
* Logic: the four latches of div23cml (same equations, mi active high here) plus the enable latch:
*   L1 transparent ck low : q1 = NOR(q2, q4) & en
*   L2 transparent ck high: q2 = q1 & en                      (fo)
*   L3 transparent ck low : q3 = (mi & q2) | !en              (mo)
*   L4 transparent ck high: q4 = q3 & p & e                   (swallow; e, not en: see below)
*   LE transparent while ck high and q3 = 1: en = e (DR7: e is retimed in the phase in which L4
*      samples p, i.e. once per divider cycle at this cell's end-of-cycle point).
* en = 0 holds (q1 q2 q3 q4) = (0 0 1 0): the state a running cell has during the ck-high phase
* in which it samples p. Released (en = 1) inside that same phase, the cell goes on exactly as a
* running cell would; frozen at it, mo stays 1 and the previous cell sees itself as the last.
* A cell frozen stops its fo low, so the cell after it freezes too: E may step 00<->01 and
* 01<->11 from one cycle to the next, never 00<->11 (a step of 17 or more in modulus; the MASH
* steps by at most 7).
*
* Latch: storage node s driven by a transmission gate from the input gate (transparent phase) or
* from the feedback gate (opaque phase); sb = INV(s).
* Sizes: n 0.5 um, p 1.0 um at 0.13 um (mobility ratio about 2); stacked inputs widened by the
* stack height. Worst clock is 1.05 x 7.6 GHz / 8 = 1.0 GHz (cell 4 at the ring's absolute maximum
* at ff, 5 % above it).

.subckt div23 ck p mi e fo mo vddl vss
* ---- clock phases ----
Xi0 ck ckb vddl vss div23_inv wn=2u wp=4u
Xi1 ckb ckt vddl vss div23_inv wn=2u wp=4u
* each phase drives ten transmission-gate halves and a NAND (about 20 fF with wire): 2/4 um keep
* its edge near 30 ps (0.5/1 um gave 150 ps, too slow for 1.375 GHz; "Design failures", divider chain)
* ---- input inversions ----
Xi2 mi mib vddl vss div23_inv wn=0.3u wp=0.6u
Xi3 p pb vddl vss div23_inv wn=0.3u wp=0.6u
Xi4 e eb vddl vss div23_inv wn=0.3u wp=0.6u

* ---- L1 (transparent ck low): q1 = NOR(q2, q4) & en ----
Xg1 s2 s4 enb g1 vddl vss div23_nor3
Xt1 g1 s1 ckb ckt vddl vss div23_tg
Xf1 s1b enb f1 vddl vss div23_nor2
Xu1 f1 s1 ckt ckb vddl vss div23_tg
Xb1 s1 s1b vddl vss div23_inv wn=0.5u wp=1u

* ---- L2 (transparent ck high): q2 = q1 & en ----
Xg2 s1b enb g2 vddl vss div23_nor2
Xt2 g2 s2 ckt ckb vddl vss div23_tg
Xf2 s2b enb f2 vddl vss div23_nor2
Xu2 f2 s2 ckb ckt vddl vss div23_tg
Xb2 s2 s2b vddl vss div23_inv wn=0.5u wp=1u

* ---- L3 (transparent ck low): q3 = (mi & q2) | !en ----
Xg3 mib s2b en g3 vddl vss div23_oai21
Xt3 g3 s3 ckb ckt vddl vss div23_tg
Xf3 s3b en f3 vddl vss div23_nand2
Xu3 f3 s3 ckt ckb vddl vss div23_tg
Xb3 s3 s3b vddl vss div23_inv wn=1u wp=2u

* ---- L4 (transparent ck high): q4 = q3 & p & e ----
Xg4 s3b pb eb g4 vddl vss div23_nor3
* e straight from the pin, not the retimed en: a cell released in this phase must also take p in
* it, and en comes four gates after the phase opens (too late at cold_low, 5.3 GHz: 31 counted
* 23). e is settled here (the program window), so q4 is what en would give; the hold side (Xf4)
* keeps enb and clears q4 in a frozen cell.
Xt4 g4 s4 ckt ckb vddl vss div23_tg
Xf4 s4b enb f4 vddl vss div23_nor2
Xu4 f4 s4 ckb ckt vddl vss div23_tg
Xb4 s4 s4b vddl vss div23_inv wn=0.5u wp=1u

* ---- LE (transparent while ck high and q3 = 1): en = e ----
Xgn ckt s3 gn vddl vss div23_nand2
Xgi gn gp vddl vss div23_inv wn=0.3u wp=0.6u
Xt5 eb s5 gp gn vddl vss div23_tg
Xu5 enb s5 gn gp vddl vss div23_tg
Xb5 s5 en vddl vss div23_inv wn=0.5u wp=1u
Xb6 en enb vddl vss div23_inv wn=0.5u wp=1u
* s5 holds !e; en and enb drive four gates each

* ---- outputs ----
Xo1 s2b fo vddl vss div23_inv wn=1.5u wp=3u
Xo2 s3b mo vddl vss div23_inv wn=1.5u wp=3u
* fo drives the next cell's clock inverter (6 um of gate) and about 30 um of wire; mo the previous
* cell's mi (cell 4: the mi3 converter's 3 um switch). s3 -> s3b -> mo is the CMOS part of cell 3's
* modulus return (fo3 -> ck4 -> mo4 -> mi3 inside eight oscillator periods): Xb3 and Xo2 are wide
* for it
Cwfo fo vss 4f
Cwmo mo vss 4f
Cws1 s1 vss 0.5f
Cws2 s2 vss 0.5f
Cws3 s3 vss 0.5f
Cws4 s4 vss 0.5f
Cwck ckt vss 2f
Cwckb ckb vss 2f
* wire estimates (clock lines run to five transmission-gate pairs)
.ends div23

* ---- gates of this cell; junctions as = ad = W * 0.34 um, ps = pd = 2 (W + 0.34 um) ----
.subckt div23_inv a y vddl vss params: wn=0.5u wp=1u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMp y a vddl vddl sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends div23_inv

* transmission gate between a and b, on while en = 1 (enb = 0)
.subckt div23_tg a b en enb vddl vss
XMn a en b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp a enb b vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends div23_tg

.subckt div23_nor2 a b y vddl vss
XMn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1 m a vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 y b m vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends div23_nor2

.subckt div23_nor3 a b c y vddl vss
XMn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn3 y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1 m1 c vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp2 m2 b m1 vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp3 y a m2 vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* a (the fast input: q2 in L1, q3b in L4) nearest the output
.ends div23_nor3

.subckt div23_nand2 a b y vddl vss
XMn1 y a m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2 m b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1 y a vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp2 y b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends div23_nand2

* y = NOT((a | b) & c)
.subckt div23_oai21 a b c y vddl vss
XMn1 y a m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2 y b m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn3 m c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1 k a vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 y b k vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp3 y c vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends div23_oai21
