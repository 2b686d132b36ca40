* lf -- Varsyn third-order loop filter with its band-search hold buffer (rppd, cap_cmim, sg13_hv).
*
* in     the pump node (cp.out): R1 + C1 to vss, C2 to vss
* vctrl  after R3, with C3 to vss: to vco.vctrl
* hold   3.3 V; high: the buffer is powered and drives C1, C2 and C3 to VDD/2 (band search, DR1)
* holdb  its complement (ls.yb)
*
* Values of the plan (architecture, loop budget): R1 10 kohm, C1 80 pF, C2 0.80 pF, R3 30 kohm,
* C3 0.44 pF.  C2 and C3 are each the total at their node: the MIM plate is the value less the
* parasitics beside it, estimated at 27 C:
*   at in:    135 fF: pump switch drains and the dummy-buffer pass gate, R1 and R3 body halves,
*             the hold pass gate, wires (20 fF in cp, 20 fF here)                      -> C2 MIM 665 fF
*   at vctrl: 43 fF: R3 body half, hold pass gate, wire (30 fF), and the ring's tuning input
*             (4 fF: one NMOS gate in blocks/vco.sp, a follower)                       -> C3 MIM 397 fF
*   (measured by an AC probe of both nodes with cp attached, 27 C; the MIMs follow the cap corner,
*   the parasitics are mostly junctions and wires)
* rppd: R = 257 ohm/um x l + 70 ohm at w = 1u (kit model, 27 C).
* Hold buffer: a five-transistor OTA in unity gain (NMOS pair, PMOS mirror, 0.4 mA tail from a
* resistor reference), reference VDD/2 from an rppd divider; everything hangs from switches that
* hold opens, so with hold low it draws no current and only the off pass gates touch the filter.
* It slews C1 at 0.4 mA / 81 pF = 5 V/us and settles with C1/gm = 40 ns.  Supply 0.45 mA in hold.
* benches/hold.py, from 0.4 V and 2.9 V (schematic): within 10 mV of VDD/2 after 0.33 us at tt,
* 0.50 us at ss, 0.27 us at ff, 0.43 us at cold_low; 1 us after hold 0.20, 1.67, 1.14, 0.78 mV
* from VDD/2.

.subckt lf in vctrl hold holdb vdd vss

* ---- the filter ----
XR1 in c1t vss rppd w=1u l=38.65u                 ; R1 = 10 kohm
XC1 c1t vss cap_cmim w=57.7u l=57.7u m=16          ; C1 = 16 x 5.0 pF = 80 pF (53,000 um2)
XC2 in vss cap_cmim w=21u l=21u                   ; C2 MIM: 0.80 pF less 135 fF beside it
XR3 in vctrl vss rppd w=1u l=116.5u               ; R3 = 30 kohm
XC3 vctrl vss cap_cmim w=16.2u l=16.2u                ; C3 MIM: 0.44 pF less 43 fF beside it

* ---- hold reference: VDD/2 from two equal rppd, switched at both ends ----
XMRP rt holdb vdd vdd sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; top switch, on in hold: 0.3 kohm against 200 kohm
XRA rt vref vss rppd w=0.5u l=385u                ; 200 kohm
XRB vref rb vss rppd w=0.5u l=385u                ; 200 kohm: vref = VDD/2, 8 uA in hold
XMRN rb hold vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; bottom switch, on in hold: with MRP, vref within 1.2 mV of VDD/2 at every corner

* ---- OTA bias: 40 uA through a resistor, mirrored x10 into the tail ----
XMBP bt holdb vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; bias switch, on in hold
XRBI bt nbias vss rppd w=1u l=230u                ; 59 kohm: about 40 uA at 27 C
XMBD nbias nbias vss vss sg13_hv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; bias diode, 2 cells
XMBO nbias holdb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; off: pulls the bias line to vss when hold is low
XMBT tail nbias vss vss sg13_hv_nmos w=4u l=0.5u m=20 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; tail: 20 cells = 0.4 mA

* ---- OTA: input pair, mirror load; output hb with its gate (unity gain) ----
XMI1 o1 vref tail vss sg13_hv_nmos w=10u l=1u m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u      ; input pair W/L = 100: Vov about 0.2 V at 0.2 mA
XMI2 hb hb tail vss sg13_hv_nmos w=10u l=1u m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; feedback side, gate on its drain hb
XML1 o1 o1 vdd vdd sg13_hv_pmos w=8u l=2u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u         ; mirror load W/L = 16: Vsg near VDD/2 at 0.2 mA, so o1 sits near hb and both pairs see equal Vds
XML2 hb o1 vdd vdd sg13_hv_pmos w=8u l=2u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u         ; sources up to 0.4 mA into C1 when hb is low

* ---- pass gates from hb to C1, C2 and C3 ----
XMH1N c1t hold hb vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u        ; to C1: about 0.15 kohm, carries the slew current
XMH1P c1t holdb hb vdd sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMH2N in hold hb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; to C2: small, 6 fF on in; 3 kohm x 0.8 pF = 2.4 ns
XMH2P in holdb hb vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMH3N vctrl hold hb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; to C3: small, 6 fF on vctrl
XMH3P vctrl holdb hb vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- wire estimates ----
CWI in vss 20f        ; wire estimate: pump node to R1, R3, C2
CWV vctrl vss 30f     ; wire estimate: vctrl to the ring
CWH hb vss 30f        ; wire estimate: buffer output to the three pass gates
.ends lf
