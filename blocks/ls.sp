* ls -- Varsyn level shifter, 1.2 V CMOS in, 3.3 V CMOS out (sg13_lv input, sg13_hv latch).
*
* a      1.2 V CMOS (REF at 125 MHz from a kit buffer, or a static control bit)
* y      3.3 V, in phase with a;  yb  its complement
*
* Two lv inverters make ab and ai (= a, one gate later).  Cross-coupled hv PMOS with hv NMOS
* pull-downs: the NMOS are wide (their gates see only vddl, 1.14 V at the low corners, about
* 0.35 V above threshold cold) and the PMOS narrow (1u/0.45u), so the NMOS always win the fight.
* y rises from x1 falling (ai path: one more lv inverter) and falls from x1 rising through the
* latch (ab path): the extra inverter on the fast edge evens the two delays, and the output
* inverters' low threshold (NMOS 4u, PMOS 2u) catches x1's slow rise early, so REF keeps its duty.
* 125 MHz from a kit buffer, into an hv inverter (schematic): delay rising/falling 0.39/0.57 ns tt,
* 0.62/0.90 ss, 0.26/0.38 ff, 0.57/0.78 cold_low; duty 52.1, 53.2, 51.3, 52.5 %.

.subckt ls a y yb vddl vdd vss

XMI1N ab a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; input inverter, lv: one small gate on a
XMI1P ab a vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2N ai ab vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; second lv inverter: ai = a, one gate later
XMI2P ai ab vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN1 x1 ai vss vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u         ; pull-down of x1 (a high): W/L = 27 against a PMOS of W/L = 2.2
XMN2 x2 ab vss vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u         ; pull-down of x2 (a low)
XMP1 x1 x2 vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; cross-coupled load, narrow: loses to the NMOS at every corner
XMP2 x2 x1 vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIO1N y x1 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; y = not x1
XIO1P y x1 vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIO2N yb x2 vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; yb = not x2
XIO2P yb x2 vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CWX1 x1 vss 3f       ; wire estimate
CWX2 x2 vss 3f       ; wire estimate
.ends ls
