* div2: divide-by-2 of DIVL for the band-search counter, sg13_lv at vddl = 1.2 V.
*
* Ports: ck (DIVL, 1.2 V CMOS), rstb (active-low asynchronous-in-effect reset: q = 0 while low),
*        q (DIVL/2, toggles on each rising ck), vddl, vss.
* A master-slave pair of static transmission-gate latches; the reset enters the input and the
* feedback gate of both latches (NOR with rst), so it holds q = 0 whatever the clock does.
* At most 5 GHz / 14 / 2 = 180 MHz (band search): minimum devices, n 0.5 um, p 1 um at 0.13 um.

.subckt div2 ck rstb q vddl vss
Xi0 ck ckb vddl vss div2_inv
Xi1 ckb ckt vddl vss div2_inv
Xi2 rstb rst vddl vss div2_inv
* master (transparent ck low): m = !q & !rst
Xg1 s rst g1 vddl vss div2_nor2
Xt1 g1 m ckb ckt vddl vss div2_tg
Xb1 m mb vddl vss div2_inv
Xf1 mb rst f1 vddl vss div2_nor2
Xu1 f1 m ckt ckb vddl vss div2_tg
* slave (transparent ck high): s = m & !rst
Xg2 mb rst g2 vddl vss div2_nor2
Xt2 g2 s ckt ckb vddl vss div2_tg
Xb2 s sb vddl vss div2_inv
Xf2 sb rst f2 vddl vss div2_nor2
Xu2 f2 s ckb ckt vddl vss div2_tg
Xo sb q vddl vss div2_inv
Cwq q vss 5f
Cws s vss 0.5f
Cwm m vss 0.5f
* wire estimates: q runs to the band counter (about 50 um)
.ends div2

.subckt div2_inv a y vddl vss
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends div2_inv

.subckt div2_tg a b en enb vddl vss
XMn a en b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp a enb b vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends div2_tg

.subckt div2_nor2 a b y vddl vss
XMn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1 k a vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 y b k vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends div2_nor2
