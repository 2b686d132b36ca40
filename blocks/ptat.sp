* ptat -- Varsyn bias: PTAT and zero-TC currents, sourced from vdd into each receiver's diode.
*
* en      3.3 V CMOS; high runs the bias, low forces every output to zero current
* ib_vco  zero-TC 100 uA -> vco.ib        ib_cp  zero-TC 20 uA -> cp.ib
* ib_div  PTAT   100 uA -> div23cml.ib x2 ib_buf PTAT    50 uA -> obuf.ib
*
* Two loops, all hv MOS, npn13G2 and one resistor type (rppd w=1u):
*  1. PTAT core, a bipolar beta multiplier.  The hv NMOS pair XNA/XNB (equal size, equal current,
*     sources at equal voltage) forces Vbe(XQB, 1x) = Vbe(XQA1-8) + I*R1, so I = VT*ln(8)/R1 = 10 uA.
*     Every npn13G2 is diode-connected (Vce = Vbe < vce_max 1.6 V); the NMOS pair takes the
*     3.3 V headroom.  PMOS gate line pg: 2 uA for each unit leg (W/L = 3u/3u).
*  2. Vbe/R loop.  XND (diode) stacks on XQD (1x diode); XNE, gate tied to XND and biased at the same
*     current density, copies Vbe(XQD) onto R2, so I(R2) = Vbe/R2 = 20 uA (loop gain VT/Vbe = 0.04).
*     PMOS gate line pv: 4 uA for each unit leg (W/L = 6u/3u).
*  Zero-TC outputs sum PTAT and Vbe/R legs in the ratio that cancels their slopes (+3200 ppm/K
*  against about -2400 ppm/K, both with rppd's own TC); Icp*R1(filter) and Kvco/f are then ratios of
*  rppd resistors.  PTAT outputs are pg legs only.
*  Start-up: XMPW pulls y high until both loops carry current (copies of each, XMSA and XMSB in
*  series, pull y low); while y is high XMS1 joins pg to ng and XMS2 joins pv to nd.
*  Outputs are plain PMOS mirror legs, L = 3 um: they hold their current from 0 V to vdd - 0.6 V
*  (Vdsat about 0.25 V at the corners).
*  Bench ptat, schematic: tt 1.08 mW, zero-TC drift 0.67 % over -40/27/125 C (ss 0.63, ff 0.81,
*  cold_low 0.63).  The zero-TC values follow process: ib_vco 100.4 uA tt, 90.6 ss, 111.5 ff.

.subckt ptat en ib_vco ib_cp ib_div ib_buf vdd vss

* ---- enable: enb for the pull-downs; en low parks every gate line at its off rail ----
XMIE enb en vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic inverter, min size
XMIP enb en vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 2x width for symmetric edges
XMOP pg en vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; en low: pg to vdd, PTAT legs off (weak: gentle turn-off)
XMOV pv en vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; en low: pv to vdd, Vbe/R legs off (weak)
XMON ng enb vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; en low: core NMOS gates to vss (weak)
XMOD nd enb vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; en low: Vbe/R NMOS gates to vss (weak)

* ---- PTAT core: I = VT*ln(8)/R1 = 10 uA at 27 C ----
XPA pg pg vdd vdd sg13_hv_pmos w=3u l=3u m=5 as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; diode, 5 units = 10 uA; L=3u for matching and low lambda
XPB ng pg vdd vdd sg13_hv_pmos w=3u l=3u m=5 as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; mirror into the NMOS diode side
XNA pg ng na vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u         ; W/L=5: moderate inversion at 10 uA, Vgs offset small
XNB ng ng qb vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u         ; diode, equal to XNA: sources forced equal
XR1 na qa vss rppd w=1u l=24.4u                                                      ; R1 = VT*ln(8)/10uA, about 5.4 kohm
XQB qb qb vss vss npn13G2 Nx=1                                                       ; 1x diode
XQA1 qa qa vss vss npn13G2 Nx=1                                                      ; 8 units of the same device: ratio 8
XQA2 qa qa vss vss npn13G2 Nx=1
XQA3 qa qa vss vss npn13G2 Nx=1
XQA4 qa qa vss vss npn13G2 Nx=1
XQA5 qa qa vss vss npn13G2 Nx=1
XQA6 qa qa vss vss npn13G2 Nx=1
XQA7 qa qa vss vss npn13G2 Nx=1
XQA8 qa qa vss vss npn13G2 Nx=1
XCPG vdd pg cap_cmim w=20u l=20u                                                     ; 0.6 pF from vdd: holds pg against supply steps, loop margin

* ---- Vbe/R loop: I(R2) = Vbe(QD)/R2 = 20 uA at 27 C ----
XPV pv pv vdd vdd sg13_hv_pmos w=6u l=3u m=5 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; diode, 5 units = 20 uA
XPD nd pv vdd vdd sg13_hv_pmos w=6u l=3u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 8 uA into MND/QD (0.4 of I(R2))
XND nd nd qd vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 8 uA: same density as XNE (W ratio 0.4)
XNE pv nd r2 vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u         ; 20 uA follower: copies Vbe(QD) onto R2
XQD qd qd vss vss npn13G2 Nx=1                                                       ; 1x diode at 8 uA
XR2 r2 vss vss rppd w=1u l=133u                                                      ; R2 = Vbe/20uA, about 36 kohm, same rppd as R1
XCPV vdd pv cap_cmim w=20u l=20u                                                     ; 0.6 pF from vdd on pv

* ---- start-up: y high until both loops carry current ----
* Sensing is by current, not by a gate voltage: a stalled core can leave ng near 0.9 V with no
* current (docs/failures.md, ptat start-up).
XMPW y enb vdd vdd sg13_hv_pmos w=0.5u l=60u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; weak pull-up, about 1 uA
XPS s1 pg vdd vdd sg13_hv_pmos w=3u l=3u m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u     ; 4 uA copy of the PTAT core
XNS s1 s1 vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; its diode
XPSV s2 pv vdd vdd sg13_hv_pmos w=6u l=3u m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 4 uA copy of the Vbe/R loop
XNSV s2 s2 vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; its diode
XMSA y s1 ys vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; sinks about 4 uA once the core runs
XMSB ys s2 vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; in series: once the Vbe/R loop runs
XMSY y enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; en low: y low, start-up off
XMS1 pg y ng vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; kick: pg down, ng up
XMS2 pv y nd vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; kick: pv down, nd up

* ---- outputs: PMOS mirror legs from vdd (PTAT unit 2 uA, Vbe/R unit 4 uA) ----
XODV ib_div pg vdd vdd sg13_hv_pmos w=3u l=3u m=55 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 100 uA PTAT
XOBU ib_buf pg vdd vdd sg13_hv_pmos w=3u l=3u m=27 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 50 uA PTAT
XOVP ib_vco pg vdd vdd sg13_hv_pmos w=3u l=3u m=20 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 40 uA PTAT part of ib_vco
XOVV ib_vco pv vdd vdd sg13_hv_pmos w=6u l=3u m=15 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 60 uA Vbe/R part of ib_vco
XOCP ib_cp pg vdd vdd sg13_hv_pmos w=3u l=3u m=4 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 8 uA PTAT part of ib_cp
XOCV ib_cp pv vdd vdd sg13_hv_pmos w=6u l=3u m=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 12 uA Vbe/R part of ib_cp

* ---- wire estimates ----
CWPG pg vss 30f      ; wire estimate: pg line across the output legs
CWPV pv vss 20f      ; wire estimate: pv line
CWV ib_vco vss 60f   ; wire estimate: route to the ring's bias pin
CWC ib_cp vss 60f    ; wire estimate: route to the pump
CWD ib_div vss 80f   ; wire estimate: route to both CML divider cells
CWB ib_buf vss 60f   ; wire estimate: route to the output buffer
.ends ptat
