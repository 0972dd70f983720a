v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 -860 0 0 {name=p2 lab=vb_rf}
C {devices/opin.sym} -400 -820 0 0 {name=p3 lab=vb_lo}
C {devices/opin.sym} -400 -780 0 0 {name=p4 lab=vb_a}
C {devices/opin.sym} -400 -740 0 0 {name=p5 lab=vb_3}
C {devices/opin.sym} -400 -700 0 0 {name=p6 lab=vb_deg}
C {devices/opin.sym} -400 -660 0 0 {name=p7 lab=vr2}
C {devices/opin.sym} -400 -620 0 0 {name=p8 lab=bias_ok}
C {devices/ipin.sym} -400 -600 0 0 {name=p11 lab=deg_fb}
C {devices/iopin.sym} -400 -580 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -540 0 0 {name=p10 lab=vss}
T {bias_gen: constant-gm bias of pec-im2-mixer, with start-up, bias_ok, power-down and replicas} -420 -1500 0 0 0.45 0.45 {}
T {Supply 1.62-1.98 V, -20..85 C. Current (benches/bias_dc.sp run by signoff sim at each corner, schematic): 280 uA at tt, 191 uA at slow_cold, 418 uA at fast_hot, not counting the injector's R2 and M3a fed through vr2 (111 uA at tt). Power-down (en = 0): 0.23 nA at fast_hot.} -420 -1450 0 0 0.25 0.25 {}
T {Core: MP1/MP2 over MN1/MN2 (K = 4) with Rs: gm(MN1) = 1/Rs; Rs is res_high_po of RL's width, so gm RL holds over process and temperature. No feedback amplifier: the loop is the two-branch current loop, gain below 1 at the operating point.} -420 -1415 0 0 0.25 0.25 {}
T {Start-up: st is pulled up weakly (MS4) and pulled down by MS3 once vbn is up; while st is high and en is high, MS1/MS2 pull vbp down. The zero-current state has st high, so it cannot hold. bias_ok: okr, pulled up by one mirror finger against a weak pull-down, so it is 0 at any supply until current flows (st alone read low at 0.6 V on a ramp at fast_hot: nothing pulls it up there); COK holds okr against the coupling of a supply ramp while the supply is too low for anything to conduct.} -420 -1380 0 0 0.25 0.25 {}
T {Power-down: enb parks vbn, every output and the replica stack nodes at vss; enbuf parks vbp at vdd; vr2 opens (MPKO holds the pass device MPASS's gate o1 at vdd) and sits at vss through the R2 replica; st at vdd, okr and bias_ok at 0. No resistor then joins two nodes at different potentials.} -420 -1345 0 0 0.25 0.25 {}
T {Operating point at tt in the first cut (1.8 V, 27 C, loads of bias_dc; stale since the regulator was added): vbp 0.682 V, vbn 0.762 V, ns 0.084 V, st 0.046 V, vb_rf 0.879 V, rf_s 0.066 V, dg_m 0.032 V, vb_lo 1.410 V, cs_lo 0.620 V, vb_a 0.872 V, vb_3 0.867 V, vb_deg 1.215 V, vr2 1.759 V, bias_ok 1.8 V.} -420 -1310 0 0 0.25 0.25 {}
T {Branch currents at tt in the first cut (stale since: MPRF now feeds about 225 uA, M3a about 64 uA; doc/blocks.md gives this revision): core 15.9 uA each side; MPRF 86.3 uA (M1 replica: M1 gets 1.23 mA); MPLO 44.2 uA; MPA 62.8 uA (M1a 70 uA); MP3 23.6 uA (M3a 111 uA); R2 replica and MR3D 27.9 uA; start-up pull-up 1.4 uA; run detector 1.8 uA (okr 1.78 V).} -420 -1275 0 0 0.25 0.25 {}
T {Matching (layout intent): MP1/MP2 and all mirror copies one common-centroid array of 4 um x 0.5 um fingers; MN1/MN2 common centroid; each replica beside its own PMOS copy; the replicas keep the main devices' L and finger width (M1 5 um, Mdeg 4 um, quad 5 um, M1a 2 um, M3a 1 um).} -420 -1240 0 0 0.25 0.25 {}
T {EN BUFFER: en -> enb -> enbuf on the block supply} -20 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MI1P W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -870 0 1 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -900 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {inverter; L=0.25 pfet: L=0.15 leaks 44 nA/um at fast_hot} 75 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -780 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -810 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -750 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -780 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -780 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum nfet} 75 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=MI2P W=1.68 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -610 0 1 {name=l10 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} -20 -640 0 0 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -640 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {second stage, 2x: drives the pfet park switches} 75 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=MI2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l13 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 20 -490 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -520 0 0 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -520 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2x nfet} 75 -545 0 0 0.2 0.2 {}
T {CONSTANT-GM CORE: gm(MN1) = 1/Rs, K = 4} 680 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=MP1 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -930 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -870 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 -900 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -900 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {mirror unit; L=0.5 for match and low leakage} 775 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -780 0 0 {name=MP2 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -810 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -750 0 1 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -780 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -780 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {diode; same as MP1} 775 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -640 0 0 {name=MN1 W=4 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -670 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -610 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -640 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -640 0 1 {name=l28 sig_type=std_logic lab=vss}
T {diode; L=1 for square law} 775 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -520 0 0 {name=MN2 W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -550 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -490 0 1 {name=l30 sig_type=std_logic lab=ns}
C {lab_pin.sym} 680 -520 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -520 0 1 {name=l32 sig_type=std_logic lab=vss}
T {K=4: 4x the fingers of MN1} 775 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -380 0 0 {name=RS W=2.85 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -410 0 1 {name=l33 sig_type=std_logic lab=ns}
C {lab_pin.sym} 700 -350 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -380 0 0 {name=l35 sig_type=std_logic lab=vss}
T {Rs about 5.3 k: res_high_po of RL width (2.85 um), so gm RL tracks} 775 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=MPD1 W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -210 0 1 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -240 0 0 {name=l38 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 720 -240 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {power-down: parks vbp at vdd (mirror off)} 775 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -90 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -120 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 -120 0 1 {name=l43 sig_type=std_logic lab=vss}
T {power-down: parks vbn at vss} 775 -145 0 0 0.2 0.2 {}
T {START-UP: st high while vbn is low; bias_ok from a separate run detector} 1380 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=MS4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -870 0 1 {name=l45 sig_type=std_logic lab=st}
C {lab_pin.sym} 1380 -900 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -900 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA} 1475 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -780 0 0 {name=MS5 W=0.42 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -810 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -750 0 1 {name=l49 sig_type=std_logic lab=st}
C {lab_pin.sym} 1380 -780 0 0 {name=l50 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 1420 -780 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {power-down: st to vdd at once} 1475 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -640 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 1 {name=l52 sig_type=std_logic lab=st}
C {lab_pin.sym} 1420 -610 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -640 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 -640 0 1 {name=l55 sig_type=std_logic lab=vss}
T {senses the core: MN1-like, sinks >> 1 uA once vbn is up} 1475 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -520 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -550 0 1 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -490 0 1 {name=l57 sig_type=std_logic lab=ss1}
C {lab_pin.sym} 1380 -520 0 0 {name=l58 sig_type=std_logic lab=st}
C {lab_pin.sym} 1420 -520 0 1 {name=l59 sig_type=std_logic lab=vss}
T {kick: pulls vbp down while st is high; weak (L=1) so the overshoot stays small} 1475 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l60 sig_type=std_logic lab=ss1}
C {lab_pin.sym} 1420 -370 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -400 0 0 {name=l62 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 1420 -400 0 1 {name=l63 sig_type=std_logic lab=vss}
T {kick only when enabled} 1475 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -260 0 0 {name=MOKP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -290 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -230 0 1 {name=l65 sig_type=std_logic lab=okr}
C {lab_pin.sym} 1380 -260 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -260 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {run detector: one mirror finger (8 uA) pulls okr up only while the core conducts} 1475 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -140 0 0 {name=MOKN1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l68 sig_type=std_logic lab=okr}
C {lab_pin.sym} 1420 -110 0 1 {name=l69 sig_type=std_logic lab=okm1}
C {lab_pin.sym} 1380 -140 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -140 0 1 {name=l71 sig_type=std_logic lab=vss}
T {weak pull-down: four L=8 in series (about 1.3 uA at fast_cold; one L=8 alone: 5.3 uA, too strong;} 1475 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -140 0 0 {name=MOKN2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -170 0 1 {name=l72 sig_type=std_logic lab=okm1}
C {lab_pin.sym} 1770 -110 0 1 {name=l73 sig_type=std_logic lab=okm2}
C {lab_pin.sym} 1730 -140 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 -140 0 1 {name=l75 sig_type=std_logic lab=vss}
T {L=15 and L=20 nfets fail the operating point at ss in this kit)} 1825 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -140 0 0 {name=MOKN3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -170 0 1 {name=l76 sig_type=std_logic lab=okm2}
C {lab_pin.sym} 2120 -110 0 1 {name=l77 sig_type=std_logic lab=okm3}
C {lab_pin.sym} 2080 -140 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -140 0 1 {name=l79 sig_type=std_logic lab=vss}
T {okr low at any supply until the core runs,} 2175 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -140 0 0 {name=MOKN4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -170 0 1 {name=l80 sig_type=std_logic lab=okm3}
C {lab_pin.sym} 2470 -110 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2430 -140 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2470 -140 0 1 {name=l83 sig_type=std_logic lab=vss}
T {and in power-down} 2525 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 -300 0 0 {name=COK model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1750 -330 0 1 {name=l84 sig_type=std_logic lab=okr}
C {lab_pin.sym} 1750 -270 0 1 {name=l85 sig_type=std_logic lab=vss}
T {50 fF: holds okr low against supply-ramp coupling while nothing conducts (low supply)} 1825 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MO1P W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l87 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 1380 0 0 0 {name=l88 sig_type=std_logic lab=okr}
C {lab_pin.sym} 1420 0 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {two inverters: bias_ok = okr with sharp edges} 1475 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=MO1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l90 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 1420 150 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 120 0 0 {name=l92 sig_type=std_logic lab=okr}
C {lab_pin.sym} 1420 120 0 1 {name=l93 sig_type=std_logic lab=vss}
T {} 1475 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=MO2P W=1.68 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 290 0 1 {name=l95 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 1380 260 0 0 {name=l96 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 1420 260 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {2x: drives the sequencer reset logic} 1475 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 380 0 0 {name=MO2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 350 0 1 {name=l98 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 1420 410 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 380 0 0 {name=l100 sig_type=std_logic lab=ok1}
C {lab_pin.sym} 1420 380 0 1 {name=l101 sig_type=std_logic lab=vss}
T {} 1475 355 0 0 0.2 0.2 {}
T {MIRROR COPIES of the PMOS unit (gate vbp)} 2080 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -900 0 0 {name=MPRF W=120 L=0.5 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -930 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -870 0 1 {name=l103 sig_type=std_logic lab=vb_rf}
C {lab_pin.sym} 2080 -900 0 0 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -900 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {30 fingers: feeds the M1 replica (about 225 uA at tt: M1 gets about 2.25 mA, which turns the extracted core's own IM3 towards the phase the injection cancels (design note 21); strong enough to charge the RF gates and the benches' 4 pF couplings at wake)} 2175 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -780 0 0 {name=MPLO W=12 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -810 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -750 0 1 {name=l107 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 2080 -780 0 0 {name=l108 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -780 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {6 fingers: quad replica (44 uA)} 2175 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -660 0 0 {name=MPA W=72 L=0.5 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -690 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -630 0 1 {name=l111 sig_type=std_logic lab=vb_a}
C {lab_pin.sym} 2080 -660 0 0 {name=l112 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -660 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {14 fingers: M1a replica (about 105 uA; sets the injection depth, tuned at tt)} 2175 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -540 0 0 {name=MP3 W=24 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -510 0 1 {name=l115 sig_type=std_logic lab=vb_3}
C {lab_pin.sym} 2080 -540 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -540 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {3 fingers: M3a replica (24 uA: M3a about 110 uA, vdeg above 1 V at slow_hot)} 2175 -565 0 0 0.2 0.2 {}
T {vr2 switch, L=0.25 (L=0.15 leaks at fast_hot): about 40 mV drop} 2175 -425 0 0 0.2 0.2 {}
T {REPLICAS: same L and finger width as the main devices} 2780 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -900 0 0 {name=MRRF W=5 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -930 0 1 {name=l122 sig_type=std_logic lab=vb_rf}
C {lab_pin.sym} 2820 -870 0 1 {name=l123 sig_type=std_logic lab=rf_s}
C {lab_pin.sym} 2780 -900 0 0 {name=l124 sig_type=std_logic lab=vb_rf}
C {lab_pin.sym} 2820 -900 0 1 {name=l125 sig_type=std_logic lab=vss}
T {M1 replica 1:10: four separate 5 um devices (mult=4), the form the drawn M1 extracts to, so the kit's width-scaled corner shift of V_t is the same as M1's} 2875 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -780 0 0 {name=MRDG1 W=19.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -810 0 1 {name=l126 sig_type=std_logic lab=rf_s}
C {lab_pin.sym} 2820 -750 0 1 {name=l127 sig_type=std_logic lab=dg_m}
C {lab_pin.sym} 2780 -780 0 0 {name=l128 sig_type=std_logic lab=vb_deg}
C {lab_pin.sym} 2820 -780 0 1 {name=l129 sig_type=std_logic lab=vss}
T {Mdeg replica 1:10: two 19.2 um devices in series} 2875 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -660 0 0 {name=MRDG2 W=19.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -690 0 1 {name=l130 sig_type=std_logic lab=dg_m}
C {lab_pin.sym} 2820 -630 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 -660 0 0 {name=l132 sig_type=std_logic lab=vb_deg}
C {lab_pin.sym} 2820 -660 0 1 {name=l133 sig_type=std_logic lab=vss}
T {(= one 4 um finger of twice the length, triode)} 2875 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -520 0 0 {name=MRLO W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -550 0 1 {name=l134 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 2820 -490 0 1 {name=l135 sig_type=std_logic lab=cs_lo}
C {lab_pin.sym} 2780 -520 0 0 {name=l136 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 2820 -520 0 1 {name=l137 sig_type=std_logic lab=vss}
T {quad replica: two 5 um fingers, 44 uA (below the quad density: margin for M1 V_DS)} 2875 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -380 0 0 {name=MRCSD W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -410 0 1 {name=l138 sig_type=std_logic lab=cs_lo}
C {lab_pin.sym} 2820 -350 0 1 {name=l139 sig_type=std_logic lab=slo_sw}
C {lab_pin.sym} 2780 -380 0 0 {name=l140 sig_type=std_logic lab=cs_lo}
C {lab_pin.sym} 2820 -380 0 1 {name=l141 sig_type=std_logic lab=vss}
T {12 x 5 um diode near threshold sets the common source (0.62 V at tt) at low impedance} 2875 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -240 0 0 {name=MRA W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l142 sig_type=std_logic lab=vb_a}
C {lab_pin.sym} 2820 -210 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 -240 0 0 {name=l144 sig_type=std_logic lab=vb_a}
C {lab_pin.sym} 2820 -240 0 1 {name=l145 sig_type=std_logic lab=vss}
T {M1a replica 1:1 (M1a is one 5 um finger: about 63 uA at V_ov near 0.1 V, where g_m' is largest for the current)} 2875 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -120 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 1 {name=l146 sig_type=std_logic lab=vb_3}
C {lab_pin.sym} 2820 -90 0 1 {name=l147 sig_type=std_logic lab=s3_sw}
C {lab_pin.sym} 2780 -120 0 0 {name=l148 sig_type=std_logic lab=vb_3}
C {lab_pin.sym} 2820 -120 0 1 {name=l149 sig_type=std_logic lab=vss}
T {M3a replica 1:1: eight separate 1 um devices (mult=8) as M3a extracts (an nf=8 device gets a fifth of the corner shift of V_t of a 1 um one in the kit's model, 18-21% of current at ss/ff): low impedance at vb_3, so y's settling through R1 barely moves it} 2875 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 20 0 0 {name=RR2A W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -10 0 1 {name=l150 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 2800 50 0 1 {name=l151 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 2780 20 0 0 {name=l152 sig_type=std_logic lab=vss}
T {R2 replica: two series pairs of R2 segments in parallel, = R2} 2875 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3150 20 0 0 {name=RR2B W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 -10 0 1 {name=l153 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 3150 50 0 1 {name=l154 sig_type=std_logic lab=vb_deg}
C {lab_pin.sym} 3130 20 0 0 {name=l155 sig_type=std_logic lab=vss}
T {} 3225 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 20 0 0 {name=RR2C W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -10 0 1 {name=l156 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 3500 50 0 1 {name=l157 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 3480 20 0 0 {name=l158 sig_type=std_logic lab=vss}
T {} 3575 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3850 20 0 0 {name=RR2D W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3850 -10 0 1 {name=l159 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 3850 50 0 1 {name=l160 sig_type=std_logic lab=vb_deg}
C {lab_pin.sym} 3830 20 0 0 {name=l161 sig_type=std_logic lab=vss}
T {} 3925 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=MR3D W=1 L=0.15 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l162 sig_type=std_logic lab=vb_deg}
C {lab_pin.sym} 2820 190 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 160 0 0 {name=l164 sig_type=std_logic lab=vb_3}
C {lab_pin.sym} 2820 160 0 1 {name=l165 sig_type=std_logic lab=vss}
T {M3a replica 1:1 at V_DS = vdeg: vb_deg = vr2 - I3a R2} 2875 135 0 0 0.2 0.2 {}
T {WIRE LOADS (estimates, about 0.2 fF/um of route)} 4180 -1000 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 4200 -900 0 0 {name=CWVBP gnd=vss value=20f m=1}
C {lab_pin.sym} 4200 -910 0 1 {name=l166 sig_type=std_logic lab=vbp}
T {vbp: about 100 um across the PMOS array} 4240 -905 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 4200 -820 0 0 {name=CWVBN gnd=vss value=8f m=1}
C {lab_pin.sym} 4200 -830 0 1 {name=l167 sig_type=std_logic lab=vbn}
T {vbn: MN1, MN2, MS3 gates} 4240 -825 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 4200 -740 0 0 {name=CWNS gnd=vss value=5f m=1}
C {lab_pin.sym} 4200 -750 0 1 {name=l168 sig_type=std_logic lab=ns}
T {ns: MN2 source to Rs} 4240 -745 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 4200 -660 0 0 {name=CWST gnd=vss value=4f m=1}
C {lab_pin.sym} 4200 -670 0 1 {name=l169 sig_type=std_logic lab=st}
T {st: start-up node} 4240 -665 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 4200 -260 0 0 {name=CWOKR gnd=vss value=4f m=1}
C {lab_pin.sym} 4200 -270 0 1 {name=l170 sig_type=std_logic lab=okr}
T {okr: run detector} 4240 -265 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 4200 -580 0 0 {name=CWENB gnd=vss value=12f m=1}
C {lab_pin.sym} 4200 -590 0 1 {name=l171 sig_type=std_logic lab=enb}
T {enb: to the park switches across the block} 4240 -585 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 4200 -500 0 0 {name=CWENBUF gnd=vss value=8f m=1}
C {lab_pin.sym} 4200 -510 0 1 {name=l172 sig_type=std_logic lab=enbuf}
T {enbuf: to MPD1, MS5, MS2} 4240 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 4200 -420 0 0 {name=CWCS gnd=vss value=5f m=1}
C {lab_pin.sym} 4200 -430 0 1 {name=l173 sig_type=std_logic lab=cs_lo}
T {cs_lo: replica common source} 4240 -425 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 4200 -340 0 0 {name=CWRFS gnd=vss value=3f m=1}
C {lab_pin.sym} 4200 -350 0 1 {name=l174 sig_type=std_logic lab=rf_s}
T {rf_s: M1 replica source} 4240 -345 0 0 0.2 0.2 {}
T {POWER-DOWN: outputs parked at vss} 3480 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -780 0 0 {name=MU2 W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -810 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 -750 0 1 {name=l180 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} 3480 -780 0 0 {name=l181 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 3520 -780 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {park vb_lo at vdd (pfet L=0.25 for low leakage): the node then only falls at enable, through its diode} 3575 -805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -660 0 0 {name=MK3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -690 0 1 {name=l183 sig_type=std_logic lab=vb_a}
C {lab_pin.sym} 3520 -630 0 1 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 -660 0 0 {name=l185 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3520 -660 0 1 {name=l186 sig_type=std_logic lab=vss}
T {park vb_a} 3575 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -540 0 0 {name=MU4 W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -570 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 -510 0 1 {name=l188 sig_type=std_logic lab=vb_3}
C {lab_pin.sym} 3480 -540 0 0 {name=l189 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 3520 -540 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {park vb_3 at vdd (pfet L=0.25 for low leakage): the node then only falls at enable, through its diode} 3575 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -420 0 0 {name=MK5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -450 0 1 {name=l191 sig_type=std_logic lab=vb_deg}
C {lab_pin.sym} 3520 -390 0 1 {name=l192 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 -420 0 0 {name=l193 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3520 -420 0 1 {name=l194 sig_type=std_logic lab=vss}
T {park vb_deg} 3575 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -180 0 0 {name=MK7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -210 0 1 {name=l199 sig_type=std_logic lab=dg_m}
C {lab_pin.sym} 3520 -150 0 1 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 -180 0 0 {name=l201 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3520 -180 0 1 {name=l202 sig_type=std_logic lab=vss}
T {park dg_m} 3575 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -540 0 0 {name=MSW3 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -570 0 1 {name=l_MSW3_d lab=s3_sw}
C {lab_pin.sym} 4420 -510 0 1 {name=l_MSW3_s lab=vss}
C {lab_pin.sym} 4380 -540 0 0 {name=l_MSW3_g lab=enbuf}
C {lab_pin.sym} 4420 -540 0 1 {name=l_MSW3_b lab=vss}
T {MSW3: opens MR3's diode in power-down, when vb_3 sits at vdd; W=20: about 4 mV at 110 uA; vb_deg still equals vdeg, as MR3D and M3a both have their sources on vss} 4475 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -780 0 0 {name=MSWLO W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -810 0 1 {name=l_MSWLO_d lab=slo_sw}
C {lab_pin.sym} 4420 -750 0 1 {name=l_MSWLO_s lab=vss}
C {lab_pin.sym} 4380 -780 0 0 {name=l_MSWLO_g lab=enbuf}
C {lab_pin.sym} 4420 -780 0 1 {name=l_MSWLO_b lab=vss}
T {MSWLO: opens the vb_lo diode stack in power-down, when vb_lo sits at vdd; W=20, a few mV at the stack's current} 4475 -805 0 0 0.2 0.2 {}
T {MDEG GATE REFERENCE AND vr2 REGULATOR (design review D1)} 4980 -1000 0 0 0.3 0.3 {}
T {vb_ref = V_GS(diode, Mdeg length) + I R_x: Mdeg triode r_ds = 1/(k W/L (vb_ref - V_t - V_DS)) with vb_ref - V_t about I R_x; I is the constant-gm unit (1/(k Rs^2)), so I R_x goes as 1/(k Rs) and r_ds as Rs: the (1 + gm1 r_ds) of the cancellation condition holds over process, supply and temperature} 4980 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -880 0 0 {name=MPREF W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -850 0 1 {name=l_MPREF_d lab=vb_ref}
C {lab_pin.sym} 5080 -880 0 0 {name=l_MPREF_g lab=vbp}
C {lab_pin.sym} 5120 -910 0 1 {name=l_MPREF_s lab=vdd}
C {lab_pin.sym} 5120 -880 0 1 {name=l_MPREF_b lab=vdd}
T {mirror copy, 2 units: I for the reference} 5175 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5100 -760 0 0 {name=RX W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5100 -790 0 1 {name=l_RX_p lab=vb_ref}
C {lab_pin.sym} 5100 -730 0 1 {name=l_RX_m lab=dref}
C {lab_pin.sym} 5080 -760 0 0 {name=l_RX_b lab=vss}
T {R_x: sets vb_ref - V_t (about I R_x)} 5175 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -640 0 0 {name=MDREF W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -670 0 1 {name=l_MDREF_d lab=dref}
C {lab_pin.sym} 5080 -640 0 0 {name=l_MDREF_g lab=dref}
C {lab_pin.sym} 5120 -610 0 1 {name=l_MDREF_s lab=vss}
C {lab_pin.sym} 5120 -640 0 1 {name=l_MDREF_b lab=vss}
T {diode at Mdeg length: tracks V_t} 5175 -665 0 0 0.2 0.2 {}
T {OTA: vb_deg (the replica of vdeg: R2 || Rb2 and M3a copies below vr2) against vb_ref; drives the pass device onto vr2} 5780 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -760 0 0 {name=MA1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -790 0 1 {name=l_MA1_d lab=oa1}
C {lab_pin.sym} 5780 -760 0 0 {name=l_MA1_g lab=deg_fb}
C {lab_pin.sym} 5820 -730 0 1 {name=l_MA1_s lab=tail_a}
C {lab_pin.sym} 5820 -760 0 1 {name=l_MA1_b lab=vss}
T {pair (sense: deg_fb, joined to vb_deg one level up)} 5875 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 -760 0 0 {name=MA2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 -790 0 1 {name=l_MA2_d lab=o1}
C {lab_pin.sym} 6080 -760 0 0 {name=l_MA2_g lab=vb_ref}
C {lab_pin.sym} 6120 -730 0 1 {name=l_MA2_s lab=tail_a}
C {lab_pin.sym} 6120 -760 0 1 {name=l_MA2_b lab=vss}
T {pair (reference)} 6175 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5950 -640 0 0 {name=MAT W=16 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5970 -670 0 1 {name=l_MAT_d lab=tail_a}
C {lab_pin.sym} 5930 -640 0 0 {name=l_MAT_g lab=vbn}
C {lab_pin.sym} 5970 -610 0 1 {name=l_MAT_s lab=vss}
C {lab_pin.sym} 5970 -640 0 1 {name=l_MAT_b lab=vss}
T {tail: 4 units of MN1, about 64 uA (slews o1 at wake)} 6025 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -880 0 0 {name=MAL1 W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -850 0 1 {name=l_MAL1_d lab=oa1}
C {lab_pin.sym} 5780 -880 0 0 {name=l_MAL1_g lab=oa1}
C {lab_pin.sym} 5820 -910 0 1 {name=l_MAL1_s lab=vdd}
C {lab_pin.sym} 5820 -880 0 1 {name=l_MAL1_b lab=vdd}
T {mirror load, diode; W=16 so that its V_SG leaves the pair in saturation at 1.62 V and -20 C} 5875 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -880 0 0 {name=MAL2 W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 -850 0 1 {name=l_MAL2_d lab=o1}
C {lab_pin.sym} 6080 -880 0 0 {name=l_MAL2_g lab=oa1}
C {lab_pin.sym} 6120 -910 0 1 {name=l_MAL2_s lab=vdd}
C {lab_pin.sym} 6120 -880 0 1 {name=l_MAL2_b lab=vdd}
T {mirror load} 6175 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -880 0 0 {name=MPASS W=120 L=0.25 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -850 0 1 {name=l_MPASS_d lab=vr2}
C {lab_pin.sym} 6380 -880 0 0 {name=l_MPASS_g lab=o1}
C {lab_pin.sym} 6420 -910 0 1 {name=l_MPASS_s lab=vdd}
C {lab_pin.sym} 6420 -880 0 1 {name=l_MPASS_b lab=vdd}
T {pass device: sources vr2 (M3a and its replica, about 0.1 mA); wide, so that its gate o1 sits near the mirror diode oa1 (the OTA then has little systematic offset) and it keeps regulating at 1.62 V} 6475 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6400 -640 0 0 {name=RZ W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 -670 0 1 {name=l_RZ_p lab=vr2}
C {lab_pin.sym} 6400 -610 0 1 {name=l_RZ_m lab=cz}
C {lab_pin.sym} 6380 -640 0 0 {name=l_RZ_b lab=vss}
T {nulling resistor about 1/gm(MPASS): moves the Miller zero off the right half-plane} 6475 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 -520 0 0 {name=CC W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6400 -550 0 1 {name=l_CC_c0 lab=cz}
C {lab_pin.sym} 6400 -490 0 1 {name=l_CC_c1 lab=o1}
T {Miller compensation, about 0.4 pF: splits the o1 and vr2 poles; small, so that o1 slews fast at wake} 6475 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6700 -880 0 0 {name=MPKO W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6720 -850 0 1 {name=l_MPKO_d lab=o1}
C {lab_pin.sym} 6680 -880 0 0 {name=l_MPKO_g lab=enbuf}
C {lab_pin.sym} 6720 -910 0 1 {name=l_MPKO_s lab=vdd}
C {lab_pin.sym} 6720 -880 0 1 {name=l_MPKO_b lab=vdd}
T {power-down: o1 to vdd, the pass device off (vr2 open, review R1)} 6775 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3150 160 0 0 {name=RRB2 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 130 0 1 {name=l_RRB2_p lab=vr2}
C {lab_pin.sym} 3150 190 0 1 {name=l_RRB2_m lab=vb_deg}
C {lab_pin.sym} 3130 160 0 0 {name=l_RRB2_b lab=vss}
T {Rb2 replica: the injector returns R2 and Rb2 both to vr2, so the replica is R2 || Rb2} 3225 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -900 0 0 {name=MK1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -930 0 1 {name=l_MK1_d lab=vb_rf}
C {lab_pin.sym} 3480 -900 0 0 {name=l_MK1_g lab=enb}
C {lab_pin.sym} 3520 -870 0 1 {name=l_MK1_s lab=vss}
C {lab_pin.sym} 3520 -900 0 1 {name=l_MK1_b lab=vss}
T {park vb_rf at vss} 3575 -925 0 0 0.2 0.2 {}
