v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: constant-gm bias of pec-im2-mixer, with start-up, bias_ok, power-down and replicas} 0 -1560 0 0 0.45 0.45 {}
T {Supply 1.62-1.98 V, -20..85 C. Current in the first cut, before the regulator and the eight-copy core (a DC deck since deleted, schematic): 280 uA at tt, 191 uA at slow_cold, 418 uA at fast_hot, not counting the injector's R2 and M3a fed through vr2; no bench of this revision prints bias_gen's own current. Power-down of the whole IP (en = 0): the powerdown bench at fast_hot, 7.9 nA (signoff run of 8a2ced4).} 0 -1510 0 0 0.25 0.25 {}
T {Core: MP1/MP2 over MN1/MN2 (K = 4) with Rs: gm(MN1) = 1/Rs; Rs is res_high_po of RL's width, so gm RL holds over process and temperature. No feedback amplifier: the loop is the two-branch current loop, gain below 1 at the operating point.} 0 -1475 0 0 0.25 0.25 {}
T {Start-up: st is pulled up weakly (MS4) and pulled down by MS3 once vbn is up; while st is high and en is high, MS1/MS2 pull vbp down. The zero-current state has st high, so it cannot hold. bias_ok: okr, pulled up by one mirror finger against a weak pull-down, so it is 0 at any supply until current flows (st alone read low at 0.6 V on a ramp at fast_hot: nothing pulls it up there); COK holds okr against the coupling of a supply ramp while the supply is too low for anything to conduct.} 0 -1440 0 0 0.25 0.25 {}
T {Power-down: enb parks vbn, every output and the replica stack nodes at vss; enbuf parks vbp at vdd; vr2 opens (MPKO holds the pass device MPASS's gate o1 at vdd) and sits at vss through the R2 replica; st at vdd, okr and bias_ok at 0 (okr pulled down by MOKD as en falls, not left to the weak pull-down). No resistor then joins two nodes at different potentials.} 0 -1405 0 0 0.25 0.25 {}
T {This revision over the five corners (signoff run of 8a2ced4; ifpole and bias_loop benches, in the IP): vb_lo 1.061 V (fast_hot) to 1.333 V (slow_cold), 1.198 V at tt; vdeg 1.092 (slow_cold) to 1.208 V (fast_hot), 1.124 V at tt, within 0.3-3.8 mV of vb_ref. Operating point at tt in the first cut (1.8 V, 27 C, the first cut's own DC deck, since deleted; stale since the regulator was added): vbp 0.682 V, vbn 0.762 V, ns 0.084 V, st 0.046 V, vb_rf 0.879 V, rf_s 0.066 V, dg_m 0.032 V, vb_lo 1.410 V, cs_lo 0.620 V, vb_a 0.872 V, vb_3 0.867 V, vb_deg 1.215 V, vr2 1.759 V, bias_ok 1.8 V.} 0 -1370 0 0 0.25 0.25 {}
T {Branch currents at tt in the first cut (stale since: MPRF now feeds about 225 uA, M3a about 64 uA; doc/blocks.md gives this revision): core 15.9 uA each side; MPRF 86.3 uA (M1 replica: M1 gets 1.23 mA); MPLO 44.2 uA; MPA 62.8 uA (M1a 70 uA); MP3 23.6 uA (M3a 111 uA); R2 replica and MR3D 27.9 uA; start-up pull-up 1.4 uA; run detector 1.8 uA (okr 1.78 V).} 0 -1335 0 0 0.25 0.25 {}
T {Matching (layout intent): MP1/MP2 and all mirror copies one common-centroid array of 4 um x 0.5 um fingers; MN1/MN2 common centroid; each replica beside its own PMOS copy; the replicas keep the main devices' L and finger width (M1 5 um, Mdeg 4 um, quad 5 um, M1a 2 um, M3a 1 um).} 0 -1300 0 0 0.25 0.25 {}
T {WIRE LOADS (estimates, about 0.2 fF/um of route)} 0 -1260 0 0 0.3 0.3 {}
T {(stale note of an earlier revision: no vr2 switch is in this schematic; vr2 comes from the regulator's pass device MPASS)} 0 -1225 0 0 0.2 0.2 {}
T {EN BUFFER: en -> enb -> enbuf on the block supply} 140 -1030 0 0 0.3 0.3 {}
T {inverter; L=0.25 pfet: L=0.15 leaks 44 nA/um at fast_hot} 310 -705 0 0 0.2 0.2 {}
T {minimum nfet} 310 -565 0 0 0.2 0.2 {}
T {second stage, 2x: drives the pfet park switches} 810 -705 0 0 0.2 0.2 {}
T {2x nfet} 810 -565 0 0 0.2 0.2 {}
T {enb: to the park switches across the block} 300 -475 0 0 0.2 0.2 {}
T {enbuf: to MPD1, MS5, MS2, MU2, MU4, MSW3, MSWLO, MPKO} 860 -475 0 0 0.2 0.2 {}
T {CONSTANT-GM CORE: gm(MN1) = 1/Rs, K = 4} 1300 -1030 0 0 0.3 0.3 {}
T {mirror unit (2 x 4 um, L=0.5: match, low leakage); 8 copies (mult=8)} 1370 -885 0 1 0.2 0.2 {}
T {diode; same as MP1, 8 copies} 1790 -885 0 0 0.2 0.2 {}
T {diode; L=1 for square law; 8 copies} 1370 -705 0 1 0.2 0.2 {}
T {K=4: 4x the fingers of MN1; 8 copies} 1790 -705 0 0 0.2 0.2 {}
T {Rs: 8 copies in parallel of 5.3 k, res_high_po of RL width (2.85 um), so gm RL tracks} 1790 -545 0 0 0.2 0.2 {}
T {ns: MN2 source to Rs} 1800 -605 0 0 0.2 0.2 {}
T {vbp: about 100 um across the PMOS array} 1840 -755 0 0 0.2 0.2 {}
T {vbn: MN1, MN2, MS3, MAT gates} 1840 -415 0 0 0.2 0.2 {}
T {power-down: parks vbp at vdd (mirror off)} 2370 -885 0 0 0.2 0.2 {}
T {power-down: parks vbn at vss} 2370 -405 0 0 0.2 0.2 {}
T {CORE POWER-DOWN: vbp to vdd, vbn to vss} 2220 -1030 0 0 0.3 0.3 {}
T {START-UP: st high while vbn is low; bias_ok from a separate run detector} 2660 -1030 0 0 0.3 0.3 {}
T {weak pull-up, about 1 uA} 2810 -885 0 0 0.2 0.2 {}
T {power-down: st to vdd at once} 3100 -885 0 0 0.2 0.2 {}
T {senses the core: MN1-like, sinks >> 1 uA once vbn is up} 2810 -565 0 0 0.2 0.2 {}
T {kick: pulls vbp down while st is high; weak (L=1) so the overshoot stays small} 3610 -705 0 0 0.2 0.2 {}
T {st: start-up node} 3240 -595 0 0 0.2 0.2 {}
T {kick only when enabled} 3610 -565 0 0 0.2 0.2 {}
T {run detector: one mirror finger (8 uA) pulls okr up only while the core conducts} 4260 -885 0 0 0.2 0.2 {}
T {weak pull-down: four L=8 in series (about 1.3 uA at fast_cold; one L=8 alone: 5.3 uA, too strong;} 4300 -385 0 0 0.2 0.2 {}
T {L=15 and L=20 nfets fail the operating point at ss in this kit)} 4300 -365 0 0 0.2 0.2 {}
T {okr low at any supply until the core runs,} 4300 -345 0 0 0.2 0.2 {}
T {and in power-down} 4300 -325 0 0 0.2 0.2 {}
T {50 fF: holds okr low against supply-ramp coupling while nothing conducts (low supply)} 4370 -695 0 0 0.2 0.2 {}
T {okr: run detector} 4990 -715 0 0 0.2 0.2 {}
T {two inverters: bias_ok = okr with sharp edges} 5310 -885 0 0 0.2 0.2 {}
T {2x: drives the sequencer reset logic} 5730 -885 0 0 0.2 0.2 {}
T {MIRROR COPIES of the PMOS unit (gate vbp)} 5960 -1030 0 0 0.3 0.3 {}
T {REPLICAS: same L and finger width as the main devices} 5960 -1000 0 0 0.3 0.3 {}
T {30 fingers: feeds the M1 replica (about 225 uA at tt: M1 gets about 2.25 mA, which turns the extracted core's own IM3 towards the phase the injection cancels (design note 21); strong enough to charge the RF gates and the benches' 4 pF couplings at wake)} 6150 -885 0 0 0.2 0.2 {}
T {M1 replica 1:10: four separate 5 um devices (mult=4), the form the drawn M1 extracts to, so the kit's width-scaled corner shift of V_t is the same as M1's} 6150 -645 0 0 0.2 0.2 {}
T {Mdeg replica 1:10: two 19.2 um devices in series} 6150 -505 0 0 0.2 0.2 {}
T {rf_s: M1 replica source} 6200 -545 0 0 0.2 0.2 {}
T {(= one 4 um finger of twice the length, triode)} 6150 -365 0 0 0.2 0.2 {}
T {park dg_m} 6610 -365 0 0 0.2 0.2 {}
T {3 fingers of the 4 um unit: quad replica (22.8 uA at tt, an .op of im2_core on this revision)} 7880 -885 0 0 0.2 0.2 {}
T {quad replica: two 5 um fingers, 44 uA (below the quad density: margin for M1 V_DS)} 7880 -645 0 0 0.2 0.2 {}
T {12 x 5 um diode near threshold sets the common source (0.62 V at tt) at low impedance} 7880 -505 0 0 0.2 0.2 {}
T {cs_lo: replica common source} 7630 -545 0 1 0.2 0.2 {}
T {MSWLO: opens the vb_lo diode stack in power-down, when vb_lo sits at vdd; W=20, a few mV at the stack's current} 7880 -365 0 0 0.2 0.2 {}
T {18 fingers: M1a replica (141.5 uA at tt, an .op of im2_core on this revision; sets the injection depth, tuned at tt)} 8720 -885 0 0 0.2 0.2 {}
T {M1a replica 1:1 (M1a is one 5 um finger: it carries this branch's current, 141.5 uA at tt)} 8720 -645 0 0 0.2 0.2 {}
T {6 fingers: M3a replica (47.6 uA at tt, an .op of im2_core on this revision; M3a carries the same; vdeg above 1 V at slow_hot)} 9560 -885 0 0 0.2 0.2 {}
T {M3a replica 1:1: eight separate 1 um devices (mult=8) as M3a extracts (an nf=8 device gets a fifth of the corner shift of V_t of a 1 um one in the kit's model, 18-21% of current at ss/ff): low impedance at vb_3, so y's settling through R1 barely moves it} 9560 -645 0 0 0.2 0.2 {}
T {MSW3: opens MR3's diode in power-down, when vb_3 sits at vdd; W=20: a few mV at 47.6 uA (tt); vb_deg still equals vdeg, as MR3D and M3a both have their sources on vss} 9560 -505 0 0 0.2 0.2 {}
T {MDEG GATE REFERENCE AND vr2 REGULATOR (design review D1)} 11150 -1060 0 0 0.3 0.3 {}
T {vb_ref = V_GS(diode, Mdeg length) + I R_x: Mdeg triode r_ds = 1/(k W/L (vb_ref - V_t - V_DS)) with vb_ref - V_t about I R_x; I is the constant-gm unit (1/(k Rs^2)), so I R_x goes as 1/(k Rs) and r_ds as Rs: the (1 + gm1 r_ds) of the cancellation condition holds over process, supply and temperature} 11150 -1010 0 0 0.2 0.2 {}
T {mirror copy, 2 units: I for the reference} 11300 -885 0 0 0.2 0.2 {}
T {R_x: sets vb_ref - V_t (about I R_x)} 11320 -645 0 0 0.2 0.2 {}
T {diode at Mdeg length: tracks V_t} 11300 -505 0 0 0.2 0.2 {}
T {OTA: vb_deg (the replica of vdeg: R2 || Rb2 and M3a copies below vr2) against vb_ref; drives the pass device onto vr2} 11690 -990 0 0 0.2 0.2 {}
T {mirror load, diode; W=16 so that its V_SG leaves the pair in saturation at 1.62 V and -20 C} 12080 -905 0 0 0.2 0.2 {}
T {mirror load} 12080 -885 0 0 0.2 0.2 {}
T {pair (sense: deg_fb, joined to vb_deg one level up)} 12080 -665 0 0 0.2 0.2 {}
T {pair (reference)} 12080 -645 0 0 0.2 0.2 {}
T {tail: 8 fingers of MN1's 2 um unit (4 times one copy of MN1), about 64 uA (slews o1 at wake)} 11960 -465 0 0 0.2 0.2 {}
T {power-down: o1 to vdd, the pass device off (vr2 open, review R1)} 12820 -885 0 0 0.2 0.2 {}
T {pass device: sources vr2 (M3a and its replica, about 0.1 mA); wide, so that its gate o1 sits near the mirror diode oa1 (the OTA then has little systematic offset) and it keeps regulating at 1.62 V} 13380 -885 0 0 0.2 0.2 {}
T {nulling resistor about 1/gm(MPASS): moves the Miller zero off the right half-plane} 13400 -645 0 0 0.2 0.2 {}
T {Miller compensation, about 0.4 pF: splits the o1 and vr2 poles; small, so that o1 slews fast at wake} 13400 -505 0 0 0.2 0.2 {}
T {REPLICA OF THE INJECTOR OUTPUT BRANCH: vb_deg} 14560 -1030 0 0 0.3 0.3 {}
T {R2 replica: two series pairs of R2 segments in parallel, = R2} 14965 -725 0 1 0.2 0.2 {}
T {Rb2 replica: the injector returns R2 and Rb2 both to vr2, so the replica is R2 || Rb2} 15390 -665 0 0 0.2 0.2 {}
T {M3a replica 1:1 at V_DS = vdeg: vb_deg = vr2 - I3a R2} 15490 -425 0 0 0.2 0.2 {}
T {POWER-DOWN: outputs parked (vb_lo and vb_3 at vdd by MU2 and MU4, the others at vss)} 15950 -1030 0 0 0.3 0.3 {}
T {park vb_rf at vss; W=2: at rest in
about 10 ns, so a re-enable
restarts the replica from rest
(design note 41)} 16030 -600 0 0 0.2 0.2 {}
T {park vb_a} 16400 -425 0 0 0.2 0.2 {}
T {park vb_deg} 16700 -425 0 0 0.2 0.2 {}
T {park vb_lo at vdd (pfet L=0.25 for low leakage): the node then only falls at enable, through its diode} 16100 -885 0 0 0.2 0.2 {}
T {park vb_3 at vdd (pfet L=0.25 for low leakage): the node then only falls at enable, through its diode} 16860 -885 0 0 0.2 0.2 {}
C {devices/ipin.sym} 80 -610 0 0 {name=p1 lab=en}
C {devices/opin.sym} 6140 -740 0 0 {name=p2 lab=vb_rf}
C {devices/opin.sym} 7870 -740 0 0 {name=p3 lab=vb_lo}
C {devices/opin.sym} 8710 -740 0 0 {name=p4 lab=vb_a}
C {devices/opin.sym} 9550 -740 0 0 {name=p5 lab=vb_3}
C {devices/opin.sym} 15500 -520 0 0 {name=p6 lab=vb_deg}
C {devices/opin.sym} 15500 -760 0 0 {name=p7 lab=vr2}
C {devices/opin.sym} 5740 -740 0 0 {name=p8 lab=bias_ok}
C {devices/ipin.sym} 11650 -620 0 0 {name=p11 lab=deg_fb}
C {devices/iopin.sym} 40 -960 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} 40 0 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -680 0 0 {name=MI1P W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -540 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -680 0 0 {name=MI2P W=1.68 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -540 0 0 {name=MI2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -860 0 1 {name=MP1 W=8 L=0.5 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -860 0 0 {name=MP2 W=8 L=0.5 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -680 0 1 {name=MN1 W=4 L=1 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -680 0 0 {name=MN2 W=16 L=1 nf=8 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1700 -520 0 0 {name=RS W=2.85 L=45 model=res_high_po spiceprefix=X mult=8}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -860 0 0 {name=MPD1 W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -380 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -860 0 0 {name=MS4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2990 -860 0 0 {name=MS5 W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -540 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -680 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -540 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4150 -860 0 0 {name=MOKP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4150 -620 0 0 {name=MOKN1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4150 -500 0 0 {name=MOKN2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4150 -380 0 0 {name=MOKN3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4150 -260 0 0 {name=MOKN4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 -670 0 0 {name=COK model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -860 0 0 {name=MO1P W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -680 0 0 {name=MO1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4780 -620 0 0 {name=MOKD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4760 -620 0 0 {name=l200 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4800 -620 0 1 {name=l201 sig_type=std_logic lab=vss}
T {MOKD: pulls okr down with the power-down (enb): bias_ok falls about 2 ns
after en (1.99 ns at slow_cold, system bench, CI run of c1c6fe7), so every enable waits for a
fresh bias_ok; minimum size, it empties okr (54 fF) well inside that; off while en is high} 4300 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5620 -860 0 0 {name=MO2P W=1.68 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5620 -680 0 0 {name=MO2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6040 -860 0 0 {name=MPRF W=120 L=0.5 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7770 -860 0 0 {name=MPLO W=12 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8610 -860 0 0 {name=MPA W=72 L=0.5 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 9450 -860 0 0 {name=MP3 W=24 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6040 -620 0 0 {name=MRRF W=5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6040 -480 0 0 {name=MRDG1 W=19.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6040 -340 0 0 {name=MRDG2 W=19.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7770 -620 0 0 {name=MRLO W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7770 -480 0 0 {name=MRCSD W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8610 -620 0 0 {name=MRA W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9450 -620 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 15040 -700 0 0 {name=RR2A W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 15040 -580 0 0 {name=RR2B W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 15160 -700 0 0 {name=RR2C W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 15160 -580 0 0 {name=RR2D W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 15380 -400 0 0 {name=MR3D W=1 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/parax_cap.sym} 1800 -750 0 0 {name=CWVBP gnd=vss value=20f m=1}
C {devices/parax_cap.sym} 1800 -410 0 0 {name=CWVBN gnd=vss value=8f m=1}
C {devices/parax_cap.sym} 1760 -600 0 0 {name=CWNS gnd=vss value=5f m=1}
C {devices/parax_cap.sym} 3200 -590 0 0 {name=CWST gnd=vss value=4f m=1}
C {devices/parax_cap.sym} 4950 -710 0 0 {name=CWOKR gnd=vss value=4f m=1}
C {devices/parax_cap.sym} 260 -470 0 0 {name=CWENB gnd=vss value=12f m=1}
C {devices/parax_cap.sym} 820 -470 0 0 {name=CWENBUF gnd=vss value=8f m=1}
C {devices/parax_cap.sym} 7670 -540 0 0 {name=CWCS gnd=vss value=5f m=1}
C {devices/parax_cap.sym} 6160 -540 0 0 {name=CWRFS gnd=vss value=3f m=1}
C {sky130_fd_pr/pfet_01v8.sym} 15990 -860 0 0 {name=MU2 W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 16290 -400 0 0 {name=MK3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 16750 -860 0 0 {name=MU4 W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 16590 -400 0 0 {name=MK5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6500 -340 0 0 {name=MK7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9450 -480 0 0 {name=MSW3 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7770 -340 0 0 {name=MSWLO W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 11190 -860 0 0 {name=MPREF W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 11210 -620 0 0 {name=RX W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 11190 -480 0 0 {name=MDREF W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 11730 -620 0 0 {name=MA1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 12010 -620 0 1 {name=MA2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 11850 -440 0 0 {name=MAT W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 11770 -860 0 1 {name=MAL1 W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 11970 -860 0 0 {name=MAL2 W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 13270 -860 0 0 {name=MPASS W=120 L=0.25 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 13290 -620 0 0 {name=RZ W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 13290 -480 0 0 {name=CC W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 12710 -860 0 0 {name=MPKO W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 15280 -640 0 0 {name=RRB2 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 15990 -400 0 0 {name=MK1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -680 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -540 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -680 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -540 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 420 -610 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 600 -420 0 1 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 960 -610 0 1 {name=l7 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 1460 -860 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -860 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 -680 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -680 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -520 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1700 -760 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1620 -600 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1700 -580 0 1 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2280 -860 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 -860 0 0 {name=l17 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 2280 -380 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 -380 0 0 {name=l19 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 -860 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -860 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3010 -860 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2970 -860 0 0 {name=l23 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 2720 -540 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2720 -700 0 1 {name=l25 sig_type=std_logic lab=st}
C {lab_pin.sym} 3520 -680 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 -540 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 -540 0 0 {name=l28 sig_type=std_logic lab=enbuf}
C {lab_wire.sym} 3520 -610 0 1 {name=l29 sig_type=std_logic lab=ss1}
C {lab_pin.sym} 4170 -860 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4170 -620 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4130 -620 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4170 -500 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4130 -500 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4170 -380 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4130 -380 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4170 -260 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4130 -260 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 4170 -800 0 1 {name=l39 sig_type=std_logic lab=okr}
C {lab_wire.sym} 4170 -560 0 1 {name=l40 sig_type=std_logic lab=okm1}
C {lab_wire.sym} 4170 -460 0 1 {name=l41 sig_type=std_logic lab=okm2}
C {lab_wire.sym} 4170 -320 0 1 {name=l42 sig_type=std_logic lab=okm3}
C {lab_pin.sym} 5220 -860 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 -680 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5640 -860 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5640 -680 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 5400 -740 0 1 {name=l47 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 6060 -860 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6060 -620 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6060 -480 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6020 -480 0 0 {name=l51 sig_type=std_logic lab=vb_deg}
C {lab_wire.sym} 6060 -570 0 1 {name=l52 sig_type=std_logic lab=rf_s}
C {lab_pin.sym} 6060 -340 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6020 -340 0 0 {name=l54 sig_type=std_logic lab=vb_deg}
C {lab_pin.sym} 6520 -340 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6480 -340 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_wire.sym} 6240 -410 0 1 {name=l57 sig_type=std_logic lab=dg_m}
C {lab_pin.sym} 7790 -860 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7790 -620 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7790 -480 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_wire.sym} 7790 -570 0 1 {name=l61 sig_type=std_logic lab=cs_lo}
C {lab_pin.sym} 7790 -340 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7750 -340 0 0 {name=l63 sig_type=std_logic lab=enbuf}
C {lab_wire.sym} 7790 -400 0 1 {name=l64 sig_type=std_logic lab=slo_sw}
C {lab_pin.sym} 8630 -860 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8630 -620 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9470 -860 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9470 -620 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9470 -480 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9430 -480 0 0 {name=l70 sig_type=std_logic lab=enbuf}
C {lab_wire.sym} 9470 -550 0 1 {name=l71 sig_type=std_logic lab=s3_sw}
C {lab_pin.sym} 11210 -860 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11190 -620 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11210 -480 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_wire.sym} 11210 -760 0 1 {name=l75 sig_type=std_logic lab=vb_ref}
C {lab_wire.sym} 11210 -570 0 1 {name=l76 sig_type=std_logic lab=dref}
C {lab_pin.sym} 11750 -860 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11990 -860 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11750 -620 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11990 -620 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11870 -440 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_wire.sym} 11750 -760 0 1 {name=l82 sig_type=std_logic lab=oa1}
C {lab_wire.sym} 11990 -790 0 1 {name=l83 sig_type=std_logic lab=o1}
C {lab_wire.sym} 11870 -500 0 1 {name=l84 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 12730 -860 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 12690 -860 0 0 {name=l86 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 13290 -860 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 13270 -620 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_wire.sym} 13290 -550 0 1 {name=l89 sig_type=std_logic lab=cz}
C {lab_pin.sym} 15020 -700 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 15020 -580 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 15140 -700 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 15140 -580 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 15260 -640 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_wire.sym} 13670 -760 0 1 {name=l95 sig_type=std_logic lab=vr2}
C {lab_wire.sym} 15040 -640 0 1 {name=l96 sig_type=std_logic lab=r2_1}
C {lab_wire.sym} 15160 -640 0 1 {name=l97 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 15400 -400 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 15360 -400 0 0 {name=l99 sig_type=std_logic lab=vb_3}
C {lab_pin.sym} 16010 -400 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 15970 -400 0 0 {name=l101 sig_type=std_logic lab=enb}
C {lab_pin.sym} 16010 -480 0 1 {name=l102 sig_type=std_logic lab=vb_rf}
C {lab_pin.sym} 16310 -400 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 16270 -400 0 0 {name=l104 sig_type=std_logic lab=enb}
C {lab_pin.sym} 16310 -480 0 1 {name=l105 sig_type=std_logic lab=vb_a}
C {lab_pin.sym} 16610 -400 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 16570 -400 0 0 {name=l107 sig_type=std_logic lab=enb}
C {lab_pin.sym} 16610 -480 0 1 {name=l108 sig_type=std_logic lab=vb_deg}
C {lab_pin.sym} 16010 -860 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 15970 -860 0 0 {name=l110 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 16010 -780 0 1 {name=l111 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 16770 -860 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 16730 -860 0 0 {name=l113 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 16770 -780 0 1 {name=l114 sig_type=std_logic lab=vb_3}
N 220 -710 220 -960 {}
N 220 -650 220 -610 {}
N 220 -610 220 -570 {}
N 220 -510 220 0 {}
N 180 -680 160 -680 {}
N 160 -680 160 -610 {}
N 160 -610 160 -540 {}
N 160 -540 180 -540 {}
N 80 -610 160 -610 {}
N 720 -710 720 -960 {}
N 720 -650 720 -610 {}
N 720 -610 720 -570 {}
N 720 -510 720 0 {}
N 680 -680 660 -680 {}
N 660 -680 660 -610 {}
N 660 -610 660 -540 {}
N 660 -540 680 -540 {}
N 220 -610 260 -610 {}
N 260 -610 420 -610 {}
N 420 -610 600 -610 {}
N 600 -610 660 -610 {}
N 600 -610 600 -420 {}
N 260 -610 260 -480 {}
N 720 -610 820 -610 {}
N 820 -610 960 -610 {}
N 820 -610 820 -480 {}
N 1460 -890 1460 -960 {}
N 1700 -890 1700 -960 {}
N 1500 -860 1580 -860 {}
N 1580 -860 1660 -860 {}
N 1580 -860 1580 -800 {}
N 1580 -800 1700 -800 {}
N 1460 -830 1460 -740 {}
N 1460 -740 1460 -710 {}
N 1500 -680 1560 -680 {}
N 1560 -680 1620 -680 {}
N 1620 -680 1660 -680 {}
N 1460 -740 1560 -740 {}
N 1560 -740 1560 -680 {}
N 1700 -830 1700 -800 {}
N 1700 -800 1700 -780 {}
N 1700 -780 1700 -760 {}
N 1700 -760 1700 -710 {}
N 1620 -680 1620 -600 {}
N 1620 -600 1620 -440 {}
N 1700 -650 1700 -610 {}
N 1700 -610 1700 -580 {}
N 1700 -580 1700 -550 {}
N 1460 -650 1460 0 {}
N 1700 -490 1700 0 {}
N 1700 -610 1760 -610 {}
N 1800 -780 1800 -760 {}
N 1800 -440 1800 -420 {}
N 2280 -890 2280 -960 {}
N 2280 -830 2280 -780 {}
N 2280 -350 2280 0 {}
N 2280 -410 2280 -440 {}
N 2720 -890 2720 -960 {}
N 3010 -890 3010 -960 {}
N 3010 -830 3010 -800 {}
N 3010 -800 2720 -800 {}
N 2720 -510 2720 0 {}
N 2660 -440 2660 -540 {}
N 2660 -540 2680 -540 {}
N 2720 -830 2720 -800 {}
N 2720 -800 2720 -700 {}
N 2720 -700 2720 -620 {}
N 2720 -620 2720 -570 {}
N 3520 -710 3520 -780 {}
N 2720 -620 3200 -620 {}
N 3200 -620 3460 -620 {}
N 3460 -620 3460 -680 {}
N 3460 -680 3480 -680 {}
N 3200 -620 3200 -600 {}
N 3520 -510 3520 0 {}
N 3520 -650 3520 -610 {}
N 3520 -610 3520 -570 {}
N 4170 -890 4170 -960 {}
N 4130 -860 4110 -860 {}
N 4110 -860 4110 -780 {}
N 4170 -830 4170 -800 {}
N 4170 -800 4170 -740 {}
N 4170 -740 4170 -650 {}
N 4170 -590 4170 -560 {}
N 4170 -560 4170 -530 {}
N 4170 -470 4170 -460 {}
N 4170 -460 4170 -410 {}
N 4170 -350 4170 -320 {}
N 4170 -320 4170 -290 {}
N 4170 -230 4170 0 {}
N 4170 -740 4260 -740 {}
N 4260 -740 4260 -700 {}
N 4260 -640 4260 0 {}
N 4260 -740 4800 -740 {}
N 4800 -740 4950 -740 {}
N 4800 -740 4800 -650 {}
N 4950 -740 5160 -740 {}
N 4950 -740 4950 -720 {}
N 5220 -890 5220 -960 {}
N 5220 -650 5220 0 {}
N 5180 -860 5160 -860 {}
N 5160 -860 5160 -740 {}
N 5160 -740 5160 -680 {}
N 5160 -680 5180 -680 {}
N 5220 -830 5220 -740 {}
N 5220 -740 5220 -710 {}
N 5640 -890 5640 -960 {}
N 5640 -650 5640 0 {}
N 5600 -860 5580 -860 {}
N 5580 -860 5580 -740 {}
N 5580 -740 5580 -680 {}
N 5580 -680 5600 -680 {}
N 5220 -740 5400 -740 {}
N 5400 -740 5580 -740 {}
N 5640 -830 5640 -740 {}
N 5640 -740 5640 -710 {}
N 5640 -740 5740 -740 {}
N 6060 -890 6060 -960 {}
N 6020 -860 6000 -860 {}
N 6000 -860 6000 -780 {}
N 6020 -620 6000 -620 {}
N 6000 -620 6000 -700 {}
N 6000 -700 6060 -700 {}
N 6060 -830 6060 -740 {}
N 6060 -740 6060 -700 {}
N 6060 -700 6060 -650 {}
N 6060 -740 6140 -740 {}
N 6060 -590 6060 -570 {}
N 6060 -570 6060 -550 {}
N 6060 -550 6060 -510 {}
N 6060 -550 6160 -550 {}
N 6060 -310 6060 0 {}
N 6520 -310 6520 0 {}
N 6060 -450 6060 -410 {}
N 6060 -410 6060 -370 {}
N 6060 -410 6240 -410 {}
N 6240 -410 6520 -410 {}
N 6520 -410 6520 -370 {}
N 7790 -890 7790 -960 {}
N 7750 -860 7730 -860 {}
N 7730 -860 7730 -780 {}
N 7750 -620 7730 -620 {}
N 7730 -620 7730 -700 {}
N 7730 -700 7790 -700 {}
N 7790 -830 7790 -740 {}
N 7790 -740 7790 -700 {}
N 7790 -700 7790 -650 {}
N 7790 -740 7870 -740 {}
N 7750 -480 7730 -480 {}
N 7730 -480 7730 -550 {}
N 7730 -550 7790 -550 {}
N 7790 -590 7790 -570 {}
N 7790 -570 7790 -550 {}
N 7790 -550 7790 -510 {}
N 7730 -550 7670 -550 {}
N 7790 -310 7790 0 {}
N 7790 -450 7790 -400 {}
N 7790 -400 7790 -370 {}
N 8630 -890 8630 -960 {}
N 8590 -860 8570 -860 {}
N 8570 -860 8570 -780 {}
N 8590 -620 8570 -620 {}
N 8570 -620 8570 -700 {}
N 8570 -700 8630 -700 {}
N 8630 -830 8630 -740 {}
N 8630 -740 8630 -700 {}
N 8630 -700 8630 -650 {}
N 8630 -740 8710 -740 {}
N 8630 -590 8630 0 {}
N 9470 -890 9470 -960 {}
N 9430 -860 9410 -860 {}
N 9410 -860 9410 -780 {}
N 9430 -620 9410 -620 {}
N 9410 -620 9410 -700 {}
N 9410 -700 9470 -700 {}
N 9470 -830 9470 -740 {}
N 9470 -740 9470 -700 {}
N 9470 -700 9470 -650 {}
N 9470 -740 9550 -740 {}
N 9470 -450 9470 0 {}
N 9470 -590 9470 -550 {}
N 9470 -550 9470 -510 {}
N 11210 -890 11210 -960 {}
N 11170 -860 11150 -860 {}
N 11150 -860 11150 -780 {}
N 11170 -480 11150 -480 {}
N 11150 -480 11150 -550 {}
N 11150 -550 11210 -550 {}
N 11210 -450 11210 0 {}
N 11210 -830 11210 -760 {}
N 11210 -760 11210 -700 {}
N 11210 -700 11210 -650 {}
N 11210 -590 11210 -570 {}
N 11210 -570 11210 -550 {}
N 11210 -550 11210 -510 {}
N 11750 -890 11750 -960 {}
N 11990 -890 11990 -960 {}
N 11790 -860 11830 -860 {}
N 11830 -860 11950 -860 {}
N 11750 -800 11830 -800 {}
N 11830 -800 11830 -860 {}
N 11750 -830 11750 -800 {}
N 11750 -800 11750 -760 {}
N 11750 -760 11750 -650 {}
N 11990 -830 11990 -790 {}
N 11990 -790 11990 -740 {}
N 11990 -740 11990 -650 {}
N 11750 -590 11750 -540 {}
N 11750 -540 11870 -540 {}
N 11870 -540 11990 -540 {}
N 11990 -540 11990 -590 {}
N 11870 -540 11870 -500 {}
N 11870 -500 11870 -470 {}
N 11870 -410 11870 0 {}
N 11210 -700 12050 -700 {}
N 12050 -700 12050 -620 {}
N 12050 -620 12030 -620 {}
N 11650 -620 11710 -620 {}
N 1620 -440 1800 -440 {}
N 1800 -440 2280 -440 {}
N 2280 -440 2660 -440 {}
N 2660 -440 11830 -440 {}
N 12730 -890 12730 -960 {}
N 12730 -830 12730 -740 {}
N 13290 -890 13290 -960 {}
N 11990 -740 12730 -740 {}
N 12730 -740 13190 -740 {}
N 13190 -740 13230 -740 {}
N 13230 -740 13230 -860 {}
N 13230 -860 13250 -860 {}
N 13290 -830 13290 -760 {}
N 13290 -760 13290 -650 {}
N 13290 -590 13290 -550 {}
N 13290 -550 13290 -510 {}
N 13290 -450 13290 -420 {}
N 13290 -420 13190 -420 {}
N 13190 -420 13190 -740 {}
N 1700 -780 1800 -780 {}
N 1800 -780 2280 -780 {}
N 2280 -780 3520 -780 {}
N 3520 -780 4110 -780 {}
N 4110 -780 4130 -780 {}
N 4130 -780 6000 -780 {}
N 6000 -780 7730 -780 {}
N 7730 -780 8570 -780 {}
N 8570 -780 9410 -780 {}
N 9410 -780 11150 -780 {}
N 13290 -760 13670 -760 {}
N 13670 -760 15040 -760 {}
N 15040 -760 15160 -760 {}
N 15160 -760 15280 -760 {}
N 15280 -760 15500 -760 {}
N 15040 -730 15040 -760 {}
N 15040 -550 15040 -520 {}
N 15160 -730 15160 -760 {}
N 15160 -550 15160 -520 {}
N 15280 -670 15280 -760 {}
N 15280 -610 15280 -520 {}
N 15040 -670 15040 -640 {}
N 15040 -640 15040 -610 {}
N 15160 -670 15160 -640 {}
N 15160 -640 15160 -610 {}
N 15400 -370 15400 0 {}
N 15040 -520 15160 -520 {}
N 15160 -520 15280 -520 {}
N 15280 -520 15400 -520 {}
N 15400 -520 15500 -520 {}
N 15400 -520 15400 -430 {}
N 16010 -370 16010 0 {}
N 16010 -430 16010 -480 {}
N 16310 -370 16310 0 {}
N 16310 -430 16310 -480 {}
N 16610 -370 16610 0 {}
N 16610 -430 16610 -480 {}
N 16010 -890 16010 -960 {}
N 16010 -830 16010 -780 {}
N 16770 -890 16770 -960 {}
N 16770 -830 16770 -780 {}
N 40 -960 220 -960 {}
N 220 -960 720 -960 {}
N 720 -960 1460 -960 {}
N 1460 -960 1700 -960 {}
N 1700 -960 2280 -960 {}
N 2280 -960 2720 -960 {}
N 2720 -960 3010 -960 {}
N 3010 -960 4170 -960 {}
N 4170 -960 5220 -960 {}
N 5220 -960 5640 -960 {}
N 5640 -960 6060 -960 {}
N 6060 -960 7790 -960 {}
N 7790 -960 8630 -960 {}
N 8630 -960 9470 -960 {}
N 9470 -960 11210 -960 {}
N 11210 -960 11750 -960 {}
N 11750 -960 11990 -960 {}
N 11990 -960 12730 -960 {}
N 12730 -960 13290 -960 {}
N 13290 -960 16010 -960 {}
N 16010 -960 16770 -960 {}
N 40 0 220 0 {}
N 220 0 720 0 {}
N 720 0 1460 0 {}
N 1460 0 1700 0 {}
N 1700 0 2280 0 {}
N 2280 0 2720 0 {}
N 2720 0 3520 0 {}
N 3520 0 4170 0 {}
N 4170 0 4260 0 {}
N 4260 0 4800 0 {}
N 4800 0 5220 0 {}
N 4800 -590 4800 0 {}
N 5220 0 5640 0 {}
N 5640 0 6060 0 {}
N 6060 0 6520 0 {}
N 6520 0 7790 0 {}
N 7790 0 8630 0 {}
N 8630 0 9470 0 {}
N 9470 0 11210 0 {}
N 11210 0 11870 0 {}
N 11870 0 15400 0 {}
N 15400 0 16010 0 {}
N 16010 0 16310 0 {}
N 16310 0 16610 0 {}
