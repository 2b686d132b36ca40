* ptat -- Varsyn bias: PTAT and zero-TC currents, sourced from vdd into each receiver's diode.
*
* en      3.3 V CMOS; high runs the bias, low forces every output to zero current
* ib_vco  zero-TC 100 uA -> vco.ib        ib_cp  zero-TC 20 uA -> cp.ib
* ib_div  PTAT   100 uA -> div23cml.ib x2 ib_buf PTAT    50 uA -> obuf.ib
*
* Two loops, all hv MOS, npn13G2 and one resistor type (rppd w=1u):
*  1. PTAT core, a bipolar beta multiplier.  The hv NMOS pair XNA/XNB (equal size, equal current,
*     sources at equal voltage) forces Vbe(XQB, 1x) = Vbe(XQA1-8) + I*R1, so I = VT*ln(8)/R1 = 11.5 uA.
*     Every npn13G2 is diode-connected (Vce = Vbe < vce_max 1.6 V); the NMOS pair takes the
*     3.3 V headroom.  The core's gate line pg carries only the core and one copy (XPC): the output
*     legs hang on their own line pgo, driven by the 46 uA diode XPO through an NMOS mirror (x10),
*     so the core's loop sees 12 small gates instead of 118 large ones.
*  2. Vbe/R loop.  XND (diode) stacks on XQD (1x diode); XNE, gate tied to XND and biased at the same
*     current density, copies Vbe(XQD) onto R2, so I(R2) = Vbe/R2 = 18.6 uA (loop gain VT/Vbe = 0.04).
*     PMOS gate line pv: 3.7 uA for each unit leg (W/L = 2u/2u).
*  Zero-TC outputs sum pgo and pv legs in the ratio that cancels their slopes; Icp*R1(filter) and
*  Kvco/f are then ratios of rppd resistors.  PTAT outputs are pgo legs only (unit 1u/2u, 2.05 uA).
*  Start-up, one kick per loop: sn1 (sn2) is held high by a weak pull-up and a MIM cap from vdd until
*  an NMOS copy of the loop's current (its source on its own npn diode, so a gate voltage without
*  current does not count: docs/failures.md, bias stalled half-started) pulls it to that diode's
*  level.  y1 = sn1 AND en joins pg to ng (y2: pv to nd) through a strong switch; each kick ends
*  by itself within a few ns of its loop conducting, and returns whenever the loop stops.
*  Outputs are plain PMOS mirror legs, L = 2 um: they hold their current within 1 % from 0 V to
*  vdd - 0.6 V.
*  Bench ptat, schematic (tt/ss/ff/cold_low): start_fast_ns 17.9/26.9/23.3/25.2 after a 1 ns ramp
*  of supply and en (was about 1.5 us at tt), zero-TC drift 0.51/0.50/0.72/0.50 %, power
*  1.24/1.19/1.36/0.92 mW, compliance 0.90/0.98/0.89/0.76 %.  ib_vco 100.3 uA tt, 89.4 ss, 113.5 ff.
*  ss is the slowest: the Vbe/R loop creeps in over the last 2 % (pv line, 26 units of 2u/2u).
*  A 0.1 V supply step does not ring at any corner; the PTAT outputs move 1.6 to 2.8 % per 0.1 V
*  (was 0.9 to 1.4 %): XNO's drain follows vdd (a cascode on XNO, gate on ng, would remove it).

.subckt ptat en ib_vco ib_cp ib_div ib_buf vdd vss

* ---- enable: enb for the pull-downs; en low parks every gate line at its off rail ----
XMIE enb en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic inverter, min size
XMIP enb en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 2x width for symmetric edges
XMOP pg en vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; en low: pg to vdd, PTAT core off (weak: gentle turn-off)
XMOO pgo en vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; en low: pgo to vdd, PTAT legs off (weak)
XMOV pv en vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; en low: pv to vdd, Vbe/R legs off (weak)
XMON ng enb vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; en low: core NMOS gates to vss (weak)
XMOD nd enb vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; en low: Vbe/R NMOS gates to vss (weak)

* ---- PTAT core: I = VT*ln(8)/R1 = 11.5 uA at 27 C ----
* Speed: the core is a positive-feedback loop (gain about 0.65); its slow mode is the sum of the pg
* and ng time constants over (1 - gain), so both lines are kept small (was 4 pF on pg: 0.5 us).
XPA pg pg vdd vdd sg13_hv_pmos w=1u l=1u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; diode, 5 units; L=1u (was 3u): pg's time constant 9x shorter
XPB ng pg vdd vdd sg13_hv_pmos w=1u l=1u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; mirror into the NMOS diode side
XNA pg ng na vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u          ; W/L=5, 5 um2 (was 10u/2u): ng's gates 4x smaller, start-up 15 ns faster
XNB ng ng qb vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u          ; diode, equal to XNA: sources forced equal
XR1 na qa vss rppd w=1u l=21.24u                                                     ; R1 = VT*ln(8)/11.5uA, about 4.7 kohm (PTAT share set for zero TC)
XQB qb qb vss vss npn13G2 Nx=1                                                       ; 1x diode
XQA1 qa qa vss vss npn13G2 Nx=1                                                      ; 8 units of the same device: ratio 8
XQA2 qa qa vss vss npn13G2 Nx=1
XQA3 qa qa vss vss npn13G2 Nx=1
XQA4 qa qa vss vss npn13G2 Nx=1
XQA5 qa qa vss vss npn13G2 Nx=1
XQA6 qa qa vss vss npn13G2 Nx=1
XQA7 qa qa vss vss npn13G2 Nx=1
XQA8 qa qa vss vss npn13G2 Nx=1
* (no MIM on pg any more: its 0.6 pF set a 0.1 us pole; the 0.1 V supply step shows no ringing without it)

* ---- PTAT output line pgo: a fast copy of the core ----
XPC nc pg vdd vdd sg13_hv_pmos w=1u l=1u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 4.6 uA copy of the core
XNC nc nc vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; its diode; L=1u keeps nc's pole under 1 ns
XNO pgo nc vss vss sg13_hv_nmos w=1u l=1u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; x10: 46 uA into XPO (its Vds error is trimmed by XPO's count)
XPO pgo pgo vdd vdd sg13_hv_pmos w=1u l=2u m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; diode of the output unit: 24 units hold pgo's pole near 4 ns against 96 legs

* ---- Vbe/R loop: I(R2) = Vbe(QD)/R2 = 18.6 uA at 27 C ----
XPV pv pv vdd vdd sg13_hv_pmos w=2u l=2u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; diode, 5 units; L=2u (was 3u): output unit, compliance 0.9 %
XPD nd pv vdd vdd sg13_hv_pmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; 0.4 of I(R2) into MND/QD
XND nd nd qd vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; same density as XNE (W ratio 0.4)
XNE pv nd r2 vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u         ; follower: copies Vbe(QD) onto R2
XQD qd qd vss vss npn13G2 Nx=1                                                       ; 1x diode
XR2 r2 vss vss rppd w=1u l=142.6u                                                    ; R2 = Vbe/18.6uA, about 39 kohm, same rppd as R1 (share set for zero TC)
* (no MIM on pv: the loop's gain is 0.04, it needs no compensation; pv's pole is about 3 ns)

* ---- start-up: one self-ending kick per loop ----
* pull-up reference: two diodes in series across vdd, about 1.5 uA (1.2 to 2.0 over the corners);
* diode-connected, so a fast supply ramp does not pump their shared node
XMPR pb pb vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; PMOS diode
XNRD pb pb vss vss sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; NMOS diode, long: sets the 1.5 uA
* loop 1 (PTAT core)
XNS1 sn1 ng qs1 vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u       ; copy of XNB: its current, not ng's voltage, pulls sn1 down
XQS1 qs1 qs1 vss vss npn13G2 Nx=1                                                    ; its own 1x diode, as XQB
XMPU1 sn1 pb vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; 1.5 uA pull-up: sn1 high while the core is off
XCU1 vdd sn1 cap_cmim w=4u l=4u                                                      ; 25 fF: sn1 follows a fast supply ramp (kick from the first ns)
XGP1a yb1 sn1 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; NAND(sn1, en)
XGP1b yb1 en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN1b yb1 en gx1 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN1a gx1 sn1 qs1 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; source on qs1: sn1's low level is Vbe, so no current through the NAND
XIP1 y1 yb1 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; y1 = sn1 AND en
XIN1 y1 yb1 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1 pg y1 ng vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; kick: pg down, ng up; strong (was 0.5u/2u at 1 uA of gate drive)
* loop 2 (Vbe/R)
XNS2 sn2 nd qs2 vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; copy of XND (2u: kick held 25 ns at cold_low; 8u: more load on nd, slower at ss)
XQS2 qs2 qs2 vss vss npn13G2 Nx=1                                                    ; its own 1x diode, as XQD
XMPU2 sn2 pb vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; 1.5 uA pull-up
XCU2 vdd sn2 cap_cmim w=4u l=4u                                                      ; 25 fF from vdd
XGP2a yb2 sn2 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; NAND(sn2, en)
XGP2b yb2 en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN2b yb2 en gx2 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN2a gx2 sn2 qs2 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; source on qs2, as in loop 1
XIP2 y2 yb2 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; y2 = sn2 AND en
XIN2 y2 yb2 vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 pv y2 nd vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; kick: pv down, nd up

* ---- outputs: PMOS mirror legs from vdd (pgo unit 1u/2u, 2.05 uA; pv unit 2u/2u, 3.7 uA) ----
* L = 2u (was 3u): 2 um2 a unit (was 9 and 18) for 0.9 % compliance instead of 0.6 % (1.8 % at L = 1u)
XODV ib_div pgo vdd vdd sg13_hv_pmos w=1u l=2u m=48 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 100 uA PTAT
XOBU ib_buf pgo vdd vdd sg13_hv_pmos w=1u l=2u m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 50 uA PTAT
XOVP ib_vco pgo vdd vdd sg13_hv_pmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 41 uA PTAT part of ib_vco
XOVV ib_vco pv vdd vdd sg13_hv_pmos w=2u l=2u m=15 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 59 uA Vbe/R part of ib_vco
XOCP ib_cp pgo vdd vdd sg13_hv_pmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 8 uA PTAT part of ib_cp
XOCV ib_cp pv vdd vdd sg13_hv_pmos w=2u l=2u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; 12 uA Vbe/R part of ib_cp

* ---- wire estimates ----
CWPG pg vss 10f      ; wire estimate: pg is local to the core now
CWPO pgo vss 30f     ; wire estimate: pgo line across the output legs
CWPV pv vss 20f      ; wire estimate: pv line
CWV ib_vco vss 60f   ; wire estimate: route to the ring's bias pin
CWC ib_cp vss 60f    ; wire estimate: route to the pump
CWD ib_div vss 80f   ; wire estimate: route to both CML divider cells
CWB ib_buf vss 60f   ; wire estimate: route to the output buffer
.ends ptat
