* obuf -- Varsyn output buffer: the ring's CML clock to a 1.2 V CMOS clock into 100 fF.
*
* inp, inn  CML from the ring's emitter followers: common mode near vdd - 1.0 V, >= 0.3 V swing
* ib        50 uA PTAT from ptat, sunk here in an hv NMOS diode (pin at about 1.0 V)
* out       1.2 V CMOS, in phase with inp, 100 fF at up to 4.4 GHz, duty 45-55 %
*
* 1. npn13G2 differential pair, tail 30 x ib = 1.5 mA (PTAT).  rppd loads RL hang from a common
*    node x that drops RCM*Itail below vdd, so no npn13G2 sees more than 1.5 V collector-emitter
*    (vce_max 1.6 V, ff cold) and none saturates (Vbc <= 0.31 V, ss hot).  Collector swing
*    about 0.38 to 0.60 V single-ended over the corners (estimated from the tail current).  The
*    pair isolates the ring (input 8.8 to 10.9 fF).
* 2. Four lv stages per path, every one AC-coupled (MIM) so the 3.3 V common mode never reaches a
*    1.2 V gate and each stage switches at its input's average:
*    - stages 1-3 are split-gate class-AB inverters: separate coupling capacitors to the NMOS and
*      PMOS gates, the PMOS gate biased from a replica diode (XPR, a current from ib), the NMOS
*      gate self-biased from the stage's output.  They keep gain where a trip-biased inverter has
*      none (ss, -40 C, 1.14 V: Vtn + |Vtp| near vddl).
*    - stage 4, the driver, is self-biased by rhigh from `out` to its own gate.  Its gate's DC is
*      then the average of `out`, which is a duty-cycle correction loop: a longer high time raises
*      the gate's bias and shortens it again (settles in about 9 ns).
*    Path A (from cb) drives `out`; path B (from ca) is its twin into a MIM dummy load, so both
*    collectors see the same load.
* Power at 3.5 GHz (bench obuf, schematic): 8.10 mW tt, 7.94 ss, 8.62 ff, 5.75 cold_low; 9.69 mW with
* fast devices and passives at 125 C and 3.135 V, the highest of the corner crossings.
.subckt obuf inp inn ib out vdd vddl vss

* ---- bias: ib into the receiving diode, mirrored 30x into the pair's tail ----
XNIB ib ib vss vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u           ; 50 uA at Vgs about 1.0 V; L=1u for ratio accuracy
XNT tail ib vss vss sg13_hv_nmos w=5u l=1u m=30 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; 1.5 mA: ib is PTAT and reaches 137 % at 125 C with fast R, inside the 10 mW budget there; Vds about 1.4 V against Vdsat 0.3 V

* ---- stage 1: npn13G2 pair, rppd loads from a dropped common node ----
XQ1 ca inp tail vss npn13G2 Nx=1                                                          ; 0.8 mA each at balance, fully switched by 0.3 V
XQ2 cb inn tail vss npn13G2 Nx=1
XRCM vdd x vss rppd w=4u l=3.4u                                                           ; about 240 ohm: x = vdd - 0.38 V; Vce <= 1.5 V cold (ff)
XRLA x ca vss rppd w=4u l=4.65u                                                           ; about 320 ohm: 0.5 V swing (0.41 ff cold, 0.64 ss hot: Vbc <= 0.3 V)
XRLB x cb vss rppd w=4u l=4.65u

* ---- stage 2: split-gate AC-coupled lv inverters ----
* A trip-biased inverter has no gain at ss, -40 C, 1.14 V (Vtn + |Vtp| near vddl; docs/failures.md,
* obuf).  Here each gate has its own coupling capacitor and its own bias: the PMOS gate sits at
* the replica XPR's gate (a defined current, from ib), the NMOS gate is self-biased by rhigh from
* the stage's output, so the stage idles at that current with the output at Vgs(N).  Each stage
* trips at its input's average (AC coupling), which pulls the duty toward 50 %.
XNR pr ib vss vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u             ; 50 uA copy of ib for the replica
XPR pr pr vddl vddl sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u       ; replica diode: PMOS gate bias vbp = pr

* path A from cb (high when inp is high): four inversions, out = inp
XACN1 an1 cb cap_cmim w=5u l=5u                                                            ; about 37 fF to the NMOS gate
XACP1 ap1 cb cap_cmim w=5u l=5u                                                            ; about 37 fF to the PMOS gate
XARN1 a1 an1 vss rhigh w=0.5u l=10u                                                         ; about 27 kohm: NMOS gate self-biased at Vgs(N)
XARP1 pr ap1 vss rhigh w=0.5u l=10u                                                           ; about 27 kohm: PMOS gate at the replica's gate
XA1N a1 an1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; stage 1 idles at 100 uA
XA1P a1 ap1 vddl vddl sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u      ; 2 x replica
XACN2 an2 a1 cap_cmim w=5u l=5u                                                             ; stage 2, the same scheme, twice the size
XACP2 ap2 a1 cap_cmim w=5u l=5u
XARN2 a2 an2 vss rhigh w=0.5u l=10u
XARP2 pr ap2 vss rhigh w=0.5u l=10u
XA2N a2 an2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; idles at 200 uA
XA2P a2 ap2 vddl vddl sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.76u     ; 4 x replica
XACN3 an3 a2 cap_cmim w=5u l=5u                                                             ; stage 3, the same scheme, twice again
XACP3 ap3 a2 cap_cmim w=5u l=5u
XARN3 a3 an3 vss rhigh w=0.5u l=10u
XARP3 pr ap3 vss rhigh w=0.5u l=10u
XA3N a3 an3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u     ; idles at 400 uA
XA3P a3 ap3 vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u     ; 8 x replica
XAC4 ag4 a3 cap_cmim w=10u l=10u                                                            ; about 150 fF: the driver re-centres on its own trip point
XAR4 out ag4 vss rhigh w=0.5u l=4u                                                          ; about 11 kohm: gate DC = average of out (duty loop)
XA4N out ag4 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.1u pd=16.3u    ; driver: 100 fF
XA4P out ag4 vddl vddl sg13_lv_pmos w=25u l=0.13u ng=4 as=6.63p ad=4.75p ps=38.6u pd=26.5u

* path B from ca: the same devices; its driver feeds a dummy load equal to the user's
XBCN1 bn1 ca cap_cmim w=5u l=5u                                                            ; about 37 fF to the NMOS gate
XBCP1 bp1 ca cap_cmim w=5u l=5u                                                            ; about 37 fF to the PMOS gate
XBRN1 b1 bn1 vss rhigh w=0.5u l=10u                                                         ; about 27 kohm: NMOS gate self-biased at Vgs(N)
XBRP1 pr bp1 vss rhigh w=0.5u l=10u                                                           ; about 27 kohm: PMOS gate at the replica's gate
XB1N b1 bn1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; stage 1 idles at 100 uA
XB1P b1 bp1 vddl vddl sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u      ; 2 x replica
XBCN2 bn2 b1 cap_cmim w=5u l=5u                                                             ; stage 2, the same scheme, twice the size
XBCP2 bp2 b1 cap_cmim w=5u l=5u
XBRN2 b2 bn2 vss rhigh w=0.5u l=10u
XBRP2 pr bp2 vss rhigh w=0.5u l=10u
XB2N b2 bn2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; idles at 200 uA
XB2P b2 bp2 vddl vddl sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.76u     ; 4 x replica
XBCN3 bn3 b2 cap_cmim w=5u l=5u                                                             ; stage 3, the same scheme, twice again
XBCP3 bp3 b2 cap_cmim w=5u l=5u
XBRN3 b3 bn3 vss rhigh w=0.5u l=10u
XBRP3 pr bp3 vss rhigh w=0.5u l=10u
XB3N b3 bn3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u     ; idles at 400 uA
XB3P b3 bp3 vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u     ; 8 x replica
XBC4 bg4 b3 cap_cmim w=10u l=10u                                                            ; about 150 fF: the driver re-centres on its own trip point
XBR4 bd bg4 vss rhigh w=0.5u l=4u                                                          ; about 11 kohm: gate DC = average of out (duty loop)
XB4N bd bg4 vss vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.1u pd=16.3u    ; driver: 100 fF
XB4P bd bg4 vddl vddl sg13_lv_pmos w=25u l=0.13u ng=4 as=6.63p ad=4.75p ps=38.6u pd=26.5u
XBCD bd vss cap_cmim w=8u l=8u                                                            ; dummy load, about 96 fF

* ---- wire estimates ----
CWIP inp vss 5f     ; wire estimate: input pin to the pair's base
CWIN inn vss 5f     ; wire estimate
CWT tail vss 10f    ; wire estimate: tail node across the 30 mirror units
CWCA ca vss 8f      ; wire estimate: collector to load and coupling capacitors
CWCB cb vss 8f      ; wire estimate
CWPR pr vss 5f      ; wire estimate: replica gate line to the eight PMOS bias resistors
CWA1 a1 vss 3f      ; wire estimate
CWB1 b1 vss 3f      ; wire estimate
CWA2 a2 vss 3f      ; wire estimate
CWB2 b2 vss 3f      ; wire estimate
CWA3 a3 vss 3f      ; wire estimate
CWB3 b3 vss 3f      ; wire estimate
CWA4 ag4 vss 3f     ; wire estimate
CWB4 bg4 vss 3f     ; wire estimate
CWO out vss 10f     ; wire estimate: driver to the output pin
CWBD bd vss 10f     ; wire estimate: dummy driver to its load
.ends obuf
