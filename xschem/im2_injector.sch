v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {im2_injector: all-nMOS IM2 generator, phase network and coupling low-pass of pec-im2-mixer
M1a/M2a (gates AC-coupled from rfp/rfn by Cc, biased at vb_a) have their drains joined at x, so their
fundamentals cancel and their square-law (even-order) currents add: i_x = 2 g'_m1a v_in^2 (about 105 uA each at tt).
Rb1 turns it into a voltage at x; C1 and R1 (to vb_3) form the high-pass that sets the phase of D2
(corner 1 / (2 pi C1 (Rb1 + R1)) about 3.2 MHz); M3a amplifies y into vdeg, where R2 || Rb2 with C2 is the
coupling low-pass (corner about 21 MHz) that keeps 2 f_RF off the Mdeg gates. D2 as in the reference's eq. 16.
Preset (pre = 1): a transmission gate shorts R1, so y sits at vb_3 and C1 charges through Rb1
(tau = Rb1 C1 = 10 ns) while the bias starts; released, y holds vb_3 with no step (design review R7).
DC at tt: x 0.74 V, y = vb_3 0.87 V, vdeg = vb_deg 1.17 V; currents 2 x 105 uA + 114 uA.
Power-down: vb_a, vb_3, vb_deg at vss and vr2 open, so every resistor sits between equal potentials (review R1).
Layout: mirrored about the axis of the differential pair (M1a/M2a, Cc1/Cc2, Ra1/Ra2 in mirror); x and y are sensitive.} -400 -720 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p_rfp lab=rfp}
C {ipin.sym} -600 -260 0 0 {name=p_rfn lab=rfn}
C {opin.sym} -600 -220 0 0 {name=p_vdeg lab=vdeg}
C {ipin.sym} -600 -180 0 0 {name=p_vb_a lab=vb_a}
C {ipin.sym} -600 -140 0 0 {name=p_vb_3 lab=vb_3}
C {ipin.sym} -600 -100 0 0 {name=p_vb_deg lab=vb_deg}
C {iopin.sym} -600 -60 0 0 {name=p_vr2 lab=vr2}
C {ipin.sym} -600 -20 0 0 {name=p_pre lab=pre}
C {ipin.sym} -600 20 0 0 {name=p_pre_b lab=pre_b}
C {iopin.sym} -600 60 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 100 0 0 {name=p_vss lab=vss}
T {Cc1/Cc2: 15 x 15 um MIM, 0.45 pF (bottom plate on rfp/rfn): about 60x M1a's gate, so the RF reaches the gates whole} -300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -250 0 0 {name=Cc1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -280 0 0 {name=l1 lab=ga}
C {lab_pin.sym} -300 -220 0 0 {name=l2 lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -250 0 0 {name=Cc2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -280 0 0 {name=l3 lab=gb}
C {lab_pin.sym} -150 -220 0 0 {name=l4 lab=rfn}
T {Ra1/Ra2: 4.9 kohm bias feeds; tau with Cc about 2 ns} -300 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -50 0 0 {name=Ra1
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -80 0 0 {name=l5 lab=vb_a}
C {lab_pin.sym} -300 -20 0 0 {name=l6 lab=ga}
C {lab_pin.sym} -320 -50 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -150 -50 0 0 {name=Ra2
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -150 -80 0 0 {name=l8 lab=vb_a}
C {lab_pin.sym} -150 -20 0 0 {name=l9 lab=gb}
C {lab_pin.sym} -170 -50 0 0 {name=l10 lab=vss}
T {M1a/M2a: W=5 L=0.15 (one finger, as bias_gen's 1:1 replica), about 105 uA, V_DSAT 0.11 V: near moderate inversion, where g'_m is largest for the current; its current sets the injection depth (tuned with C2 at tt)} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1a
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=ga}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2a
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l15 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l16 lab=gb}
C {lab_pin.sym} 220 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=vss}
T {Rb1: 4.9 kohm load at x; 5 Rb1 C1 = 50 ns fits inside the preset} 400 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -50 0 0 {name=Rb1
W=1.41
L=20.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -80 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 400 -20 0 0 {name=l20 lab=x}
C {lab_pin.sym} 380 -50 0 0 {name=l21 lab=vss}
T {C1: 32 x 32 um MIM, 2.05 pF; top plate on y, bottom plate on x (the low-impedance side)} 600 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -50 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -80 0 0 {name=l22 lab=y}
C {lab_pin.sym} 600 -20 0 0 {name=l23 lab=x}
T {R1: about 20 kohm, y to vb_3: with C1 the high-pass whose phase advance sets the phase of D2 at 10 MHz} 0 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R1
W=0.69
L=41.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l24 lab=y}
C {lab_pin.sym} 0 280 0 0 {name=l25 lab=vb_3}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=vss}
T {Preset transmission gate across R1: nfet W=8 and pfet W=24 (L=0.15), the pfet in its own n-well tied to vb_3 (no body effect): R_on about 0.5 kohm at tt and 5 kohm at slow_cold, where an nfet alone is off (review R7); a larger gate conducts better but steps y at release (small fast capacitance: C1 in series with x)} 200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=Mpre_n
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 270 220 0 0 {name=l27 lab=vb_3}
C {lab_pin.sym} 230 250 0 0 {name=l28 lab=pre}
C {lab_pin.sym} 270 280 0 0 {name=l29 lab=y}
C {lab_pin.sym} 270 250 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 250 0 0 {name=Mpre_p
W=24
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 220 0 0 {name=l31 lab=y}
C {lab_pin.sym} 430 250 0 0 {name=l32 lab=pre_b}
C {lab_pin.sym} 470 280 0 0 {name=l33 lab=vb_3}
C {lab_pin.sym} 470 250 0 0 {name=l34 lab=vb_3}
T {M3a: W=4 (4 x 1 um, the finger of its 1:4 replica in bias_gen) L=0.15, about 110 uA: amplifies y into R2 || Rb2 (about 4 kohm)} 0 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M3a
W=4
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 0 {name=l35 lab=vdeg}
C {lab_pin.sym} -20 480 0 0 {name=l36 lab=y}
C {lab_pin.sym} 20 510 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l38 lab=vss}
T {R2: 4.9 kohm from vr2 carries M3a's current (0.7 V drop); Rb2: 19 kohm to vb_deg, which bias_gen makes equal to vdeg, so Rb2 carries no DC} 250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 480 0 0 {name=R2
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 250 450 0 0 {name=l39 lab=vr2}
C {lab_pin.sym} 250 510 0 0 {name=l40 lab=vdeg}
C {lab_pin.sym} 230 480 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 480 0 0 {name=Rb2
W=0.69
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 450 0 0 {name=l42 lab=vdeg}
C {lab_pin.sym} 450 510 0 0 {name=l43 lab=vb_deg}
C {lab_pin.sym} 430 480 0 0 {name=l44 lab=vss}
T {C2: 30 x 30 um MIM, 1.8 pF: low-pass corner 1 / (2 pi (R2 || Rb2) C2) about 21 MHz; its lag against the high-pass advance sets the phase of D2, tuned at tt so that both IM3 sides cancel alike} 650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 480 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 450 0 0 {name=l45 lab=vdeg}
C {lab_pin.sym} 650 510 0 0 {name=l46 lab=vss}
