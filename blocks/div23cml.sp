.subckt div23cml ckp ckn p mi fo fon mo mon ib vdd vddl vss params: nt=6 nf=4 ll=4.3u

* bias diode
XQd ib ib ed vss npn13G2 Nx=1
XRd ed vss vss rppd w=1u l=15.2u                        ; 4 kOhm, 0.2 V: the mirrors follow resistor ratios, not Vbe match

Xc ckp ckn p mi fo fon mo mon ib vdd vddl vss div23cml_core nt={nt} nf={nf} ll={ll}
.ends div23cml

* The cell without its bias diode: cell 3 takes the line that cells 1 and 2 hold.
.subckt div23cml_core ckp ckn p mi fo fon mo mon ib vdd vddl vss params: nt=6 nf=4 ll=4.3u

* cascode gate and nmos line
XRv vdd vcas vss rppd w=0.5u l=192u
XQv vcas vcas vn vss npn13G2 Nx=1
XMv vn vn vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vcas sits one Vbe and one Vgs above vss whatever the supply, so a PTAT sink under a cascode
* keeps its Vce under 1 V, with the bias off as well

* latch tails, 50 uA a unit of nt
XMt1 t1 vcas t1c vss sg13_hv_nmos w={nt*3u} l=0.45u ng=1 as={nt*1.02p} ad={nt*1.02p} ps={nt*6u+0.68u} pd={nt*6u+0.68u}
XQt1 t1c ib et1 vss npn13G2 Nx={nt}
XRt1 et1 vss vss rppd w={nt*1u} l=15.2u
XMt2 t2 vcas t2c vss sg13_hv_nmos w={nt*3u} l=0.45u ng=1 as={nt*1.02p} ad={nt*1.02p} ps={nt*6u+0.68u} pd={nt*6u+0.68u}
XQt2 t2c ib et2 vss npn13G2 Nx={nt}
XRt2 et2 vss vss rppd w={nt*1u} l=15.2u
XMt3 t3 vcas t3c vss sg13_hv_nmos w={nt*3u} l=0.45u ng=1 as={nt*1.02p} ad={nt*1.02p} ps={nt*6u+0.68u} pd={nt*6u+0.68u}
XQt3 t3c ib et3 vss npn13G2 Nx={nt}
XRt3 et3 vss vss rppd w={nt*1u} l=15.2u
XMt4 t4 vcas t4c vss sg13_hv_nmos w={nt*3u} l=0.45u ng=1 as={nt*1.02p} ad={nt*1.02p} ps={nt*6u+0.68u} pd={nt*6u+0.68u}
XQt4 t4c ib et4 vss npn13G2 Nx={nt}
XRt4 et4 vss vss rppd w={nt*1u} l=15.2u
* cascoded: a tail under a clock at vdd - 1.0 V reaches 1.6 V of Vce at tt

* reference, vdd - 50 uA x 3.5 kOhm
XRr vdd vref vss rppd w=1u l=13.3u
XMr vref vcas rc vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XQr rc ib er vss npn13G2 Nx=1
XRre er vss vss rppd w=1u l=15.2u
Cvref vref vss 20f

* latches
Xl1 q2 q4 vref ckn ckp q1 q1b t1 vdd vss div23cml_lat ll={ll}
Xl2 q1 q1b ckp ckn q2 q2b t2 vdd vss div23cml_latd ll={ll}
Xl3 mi q2b vref ckn ckp mo mon t3 vdd vss div23cml_lat ll={ll}
Xl4 mon pn vref ckp ckn q4 q4b t4 vdd vss div23cml_lat ll={ll}

* output followers
XQf1 vdd q2 fo vss npn13G2 Nx=2
XQf2 vdd q2b fon vss npn13G2 Nx=2
XMf1 fo vcas fs1 vss sg13_hv_nmos w={nf*3u} l=0.45u ng=1 as={nf*1.02p} ad={nf*1.02p} ps={nf*6u+0.68u} pd={nf*6u+0.68u}
XQs1 fs1 ib es1 vss npn13G2 Nx={nf}
XRs1 es1 vss vss rppd w={nf*1u} l=15.2u
XMf2 fon vcas fs2 vss sg13_hv_nmos w={nf*3u} l=0.45u ng=1 as={nf*1.02p} ad={nf*1.02p} ps={nf*6u+0.68u} pd={nf*6u+0.68u}
XQs2 fs2 ib es2 vss npn13G2 Nx={nf}
XRs2 es2 vss vss rppd w={nf*1u} l=15.2u
Cwfo fo vss 8f
Cwfon fon vss 8f
Cwmo mo vss 6f
Cwmon mon vss 10f

* program bit, steered into pn or vdd
XRc vdd pn vss rppd w=0.5u l=28.6u
XMcs pc vn vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMca pn p pc vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=2.72p ps=8.68u pd=16.68u
XMcb vdd pb pc vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=2.72p ps=8.68u pd=16.68u
XMin pb p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip pb p vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the nmos line's current through 15 kOhm: pn drops about 0.5 V, clear of vref by 0.3 V;
* the current follows the supply less the line, the drop a resistor ratio
Cwpn pn vss 3f
.ends div23cml_core

* q = NOR(a, b) while en is high
.subckt div23cml_lat a b ref en enb q qb tail vdd vss params: ll=4.3u
XRl1 vdd q vss rppd w=1u l={ll}
XRl2 vdd qb vss rppd w=1u l={ll}
XQa q a cm vss npn13G2 Nx=1
XQb q b cm vss npn13G2 Nx=1
XQr qb ref cm vss npn13G2 Nx=1
XQh1 qb q hm vss npn13G2 Nx=1
XQh2 q qb hm vss npn13G2 Nx=1
XQc1 cm en tail vss npn13G2 Nx=2
XQc2 hm enb tail vss npn13G2 Nx=2
Cwq q vss 3f
Cwqb qb vss 3f
.ends div23cml_lat

* q = d while en is high
.subckt div23cml_latd d db en enb q qb tail vdd vss params: ll=4.3u
XRl1 vdd q vss rppd w=1u l={ll}
XRl2 vdd qb vss rppd w=1u l={ll}
XQa qb d cm vss npn13G2 Nx=1
XQb q db cm vss npn13G2 Nx=1
XQh1 qb q hm vss npn13G2 Nx=1
XQh2 q qb hm vss npn13G2 Nx=1
XQc1 cm en tail vss npn13G2 Nx=2
XQc2 hm enb tail vss npn13G2 Nx=2
Cwq q vss 3f
Cwqb qb vss 3f
.ends div23cml_latd
