* div23cml: CML divide-by-2/3 cell (Vaucher), npn13G2 at vdd = 3.3 V. Cells 1, 2 and 3 of the chain
* (cell 3 as div23cml_core, below).
*
* Ports
*   ckp ckn  clock in, differential CML: common mode near vdd - 1.0 V, >= 0.3 V single-ended swing
*            (the ring's emitter followers for cell 1; the previous cell's fo/fon for cells 2 and 3).
*   p        program bit, 1.2 V CMOS, active high (converted inside every instance, Xpc below).
*   mi       modulus in, single-ended CML at collector level (vdd high, vdd - 0.35 V low), ACTIVE LOW:
*            wire the next CML cell's mon here; for cell 3 the top level converts the CMOS cell 4's
*            mo into this level (top/divider.sp, converter "mi3").
*   fo fon   divided clock out, differential CML through emitter followers, levels as ckp/ckn
*            (clocks the next CML cell, or the top level's CML-to-CMOS converter for cell 4).
*   mo mon   modulus out, CML at collector level (unbuffered latch outputs), mo active high;
*            mon drives the previous cell's mi.
*   ib       bias: 50 uA PTAT sourced by ptat into this pin (diode-connected npn, pin near 1.0 V).
*   vdd      3.3 V; vddl 1.2 V (not used inside: kept for the plan's port list); vss.
*
* Logic (4 latches, 2-level series gating so it works at 3.135 V and -40 C; each data input is a
* single-ended NOR against vref = vdd - I*R/2):
*   L1 transparent ck low : d1 = NOR(fo, sw)          toggle, held low one extra period on swallow
*   L2 transparent ck high: fo = d1                   fo changes on rising ck
*   L3 transparent ck low : mo = !mi_n & fo = NOR(mi, fon)   modulus out, one input period wide
*   L4 transparent ck high: sw = mo & p = NOR(mon, pn)        samples p; swallow for one period
* A cell with mi active and p = 1 divides once by 3 in that output cycle, else by 2.
*
* Currents (from the 50 uA at ib, PTAT): 4 latch tails 300 uA, vref 150 uA, 2 followers 200 uA,
* p converter 50 uA, diode 50 uA: 2.0 mA, 6.6 mW at 3.3 V (half=1: 1.2 mA, 4.0 mW).
* Swing 0.35 V = 300 uA * 1.17 kOhm: keeps the hold pair's base-collector forward bias at 0.35 V
* at most, and gives each single-ended input +-0.175 V about vref (> 5 Vt at 125 C).

.subckt div23cml ckp ckn p mi fo fon mo mon ib vdd vddl vss params: half=0
* ---- bias: ib -> diode npn with 4 kOhm emitter degeneration (0.2 V), mirrored by emitter area ----
XQd  ib ib ed vss npn13G2 Nx=1
XRd  ed vss vss rppd w=1u l=15.2u
* 4 kOhm: 0.2 V of degeneration makes the mirrors set by resistor ratio, not Vbe match
Xc ckp ckn p mi fo fon mo mon ib vdd vddl vss div23cml_core half={half}
.ends div23cml

* The cell without its bias diode: its mirrors take their base line from ib, which another
* cell's diode (or two) holds at the 50 uA density. The chain's third CML cell is one.
.subckt div23cml_core ckp ckn p mi fo fon mo mon ib vdd vddl vss params: half=0
* half=1 (cells clocked at a quarter of the ring's rate or less): latch tails 150 uA into
* 2.34 kOhm loads, the same 0.35 V swing and vref at half the current, followers 100 uA; saves
* 0.8 mA (2.6 mW)

* ---- latch tails, 300 uA each (150 uA with half=1): Nx=6 (3) at the diode's current density,
* 665 Ohm (1.31 kOhm), 0.2 V ----
XQt1 t1 ib et1 vss npn13G2 Nx={6-3*half}
XRt1 et1 vss vss rppd w={2u-1u*half} l=4.9u
XQt2 t2 ib et2 vss npn13G2 Nx={6-3*half}
XRt2 et2 vss vss rppd w={2u-1u*half} l=4.9u
XQt3 t3 ib et3 vss npn13G2 Nx={6-3*half}
XRt3 et3 vss vss rppd w={2u-1u*half} l=4.9u
XQt4 t4 ib et4 vss npn13G2 Nx={6-3*half}
XRt4 et4 vss vss rppd w={2u-1u*half} l=4.9u

* ---- reference vref = vdd - 150 uA * 1.17 kOhm = vdd - 0.175 V (mid-swing), same resistor as loads ----
XRr  vdd vref vss rppd w=1u l=4.3u
XRrc vref rc vss rppd w=0.5u l=19u
XQr  rc ib er vss npn13G2 Nx=3
* 10 kOhm in series drops 1.5 V, so the sink's Vce stays near 1.3 V, under BVceo (1.7 V); without it
* the base's avalanche current flows back into ib and lifts every mirror by 25%
XRre er vss vss rppd w=1u l=4.9u
Cvref vref vss 20f
* 20 fF wire estimate plus decoupling of the reference line to the four data pairs

* ---- L1: transparent while ck low; d1 = NOR(fo_c, sw) ----
Xl1 q2 q4 vref ckn ckp q1 q1b t1 vdd vss div23cml_lat ll={4.3u+5.15u*half}
* ---- L2: transparent while ck high; q2 (fo_c) = q1 ----
Xl2 q1 q1b ckp ckn q2 q2b t2 vdd vss div23cml_latd ll={4.3u+5.15u*half}
* ---- L3: transparent while ck low; mo = NOR(mi, q2b) = !mi & fo ----
Xl3 mi q2b vref ckn ckp mo mon t3 vdd vss div23cml_lat ll={4.3u+5.15u*half}
* ---- L4: transparent while ck high; sw = NOR(mon, pn) = mo & p ----
Xl4 mon pn vref ckp ckn q4 q4b t4 vdd vss div23cml_lat ll={4.3u+5.15u*half}

* ---- output emitter followers: fo/fon at the ring's levels (vdd - 1.0 V common mode) ----
XQf1 vdd q2 fo vss npn13G2 Nx=2
XQf2 vdd q2b fon vss npn13G2 Nx=2
XRf1 fo fs1 vss rppd w={1u-0.5u*half} l=19u
XQs1 fs1 ib es1 vss npn13G2 Nx={4-2*half}
XRs1 es1 vss vss rppd w={1u-0.5u*half} l=3.63u
XRf2 fon fs2 vss rppd w={1u-0.5u*half} l=19u
XQs2 fs2 ib es2 vss npn13G2 Nx={4-2*half}
XRs2 es2 vss vss rppd w={1u-0.5u*half} l=3.63u
* 5 kOhm in series with each sink (1 V at 200 uA; 9 kOhm at 100 uA with half=1) holds its Vce
* under BVceo
* 200 uA per follower: drives the next cell's four clock bases (about 4 x 15 fF) and the wire;
* 100 uA with half=1 (cell 3): it drives only the ck4 converter's follower bases
Cwfo fo vss 8f
Cwfon fon vss 8f
* wire estimates: fo/fon run to the next cell (about 60 um)
Cwmo mo vss 6f
Cwmon mon vss 10f
* wire estimates: mon runs to the previous cell's mi (about 60 um)

* ---- p converter: 1.2 V CMOS -> collector-level CML, inverted (pn low when p = 1) ----
* A 50 uA npn sink (same Vbe and 4 kOhm as the bias diode) whose emitter resistor returns to vss
* through an lv switch: p high closes it and 50 uA flows through 10 kOhm, 0.5 V (1.4x the latch
* swing, so pn clears vref by 0.3 V; p is static while sampled); p low opens it and pn rests at vdd. The switch sees at most the
* sink's emitter (about 0.2 V), so the 1.2 V device never sees the 3.3 V supply.
XRc  vdd pn vss rppd w=0.5u l=19u
XRcc pn pcc vss rppd w=0.5u l=57u
XQc  pcc ib ec vss npn13G2 Nx=1
* 30 kOhm in series (1.5 V at 50 uA) holds the sink's Vce under BVceo while p is high
XRce ec pc vss rppd w=1u l=15.2u
XMcs pc p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um: 10 mV drop at 50 uA, so the current stays within 5% of the mirror's
XRcb pc vss vss rppd w=0.5u l=192u
* 100 kOhm bleed: gives the sink's emitter a DC path while p is low (a floating emitter stalled the
* operating point); 2 uA, 20 mV at pn
Cwpn pn vss 3f
* wire estimate
* vddl is not used inside this version of the cell (the converter needs no 1.2 V bias); the pin
* stays for the plan's port list.
.ends div23cml_core

* One CML latch with a single-ended 2-input NOR at its data pair.
*   q = NOR(a, b) while en is high (transparent); holds while enb is high.
*   a, b, ref at collector level; en/enb at the clock level (vdd - 1.0 V); tail from a 300 uA sink.
.subckt div23cml_lat a b ref en enb q qb tail vdd vss params: ll=4.3u
XRl1 vdd q vss rppd w=1u l={ll}
XRl2 vdd qb vss rppd w=1u l={ll}
* loads 1.17 kOhm (ll=4.3u) at 300 uA, 2.34 kOhm (9.45u) at 150 uA, 1.75 kOhm (6.9u) at 200 uA:
* 0.35 V swing
XQa  q a cm vss npn13G2 Nx=1
XQb  q b cm vss npn13G2 Nx=1
XQr  qb ref cm vss npn13G2 Nx=1
XQh1 qb q hm vss npn13G2 Nx=1
XQh2 q qb hm vss npn13G2 Nx=1
XQc1 cm en tail vss npn13G2 Nx=2
XQc2 hm enb tail vss npn13G2 Nx=2
* clock pair at Nx=2: 150-300 uA each, low base resistance for the 5.5 GHz clock edge
Cwq q vss 3f
Cwqb qb vss 3f
* wire estimates inside the cell
.ends div23cml_lat

* One CML latch with a differential data pair: q = d while en is high.
.subckt div23cml_latd d db en enb q qb tail vdd vss params: ll=4.3u
XRl1 vdd q vss rppd w=1u l={ll}
XRl2 vdd qb vss rppd w=1u l={ll}
* loads as div23cml_lat: 0.35 V swing at the tail's current
XQa  qb d cm vss npn13G2 Nx=1
XQb  q db cm vss npn13G2 Nx=1
XQh1 qb q hm vss npn13G2 Nx=1
XQh2 q qb hm vss npn13G2 Nx=1
XQc1 cm en tail vss npn13G2 Nx=2
XQc2 hm enb tail vss npn13G2 Nx=2
Cwq q vss 3f
Cwqb qb vss 3f
* wire estimates inside the cell
.ends div23cml_latd
