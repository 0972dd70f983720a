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
DC at tt, first cut: x 0.74 V, y = vb_3 0.87 V, vdeg = vb_deg 1.17 V; currents 2 x 105 uA + 114 uA (bias_gen's replicas now carry 141.5 uA for M1a and 47.6 uA for M3a at tt).
Power-down: vb_a, vb_3, vb_deg at vss and vr2 open, so every resistor sits between equal potentials (review R1).
Layout (layout/im2_injector.tcl): mirrored about the axis of the differential pair: M1a/M2a side by side with a
dummy outside each (every terminal on vss, so LVS drops them), Cc1/Cc2 and Ra1/Ra2 in mirror; C1 is two equal
MIM units (Magic's generator draws at most 30 x 30 um) with x on their bottom plates (metal3, the low-impedance
side); x and y are sensitive: x is kept short under the pair, y runs on metal4/metal2 away from the supplies.} -520 -760 0 0 0.3 0.3 {}
C {ipin.sym} -520 -160 0 0 {name=p_rfp lab=rfp}
C {ipin.sym} -520 160 0 0 {name=p_rfn lab=rfn}
C {opin.sym} 1340 0 0 0 {name=p_vdeg lab=vdeg}
C {ipin.sym} -520 320 0 0 {name=p_vb_a lab=vb_a}
C {ipin.sym} -520 360 0 0 {name=p_vb_3 lab=vb_3}
C {ipin.sym} -520 400 0 0 {name=p_vb_deg lab=vb_deg}
C {iopin.sym} -520 440 0 0 {name=p_vr2 lab=vr2}
C {ipin.sym} -520 480 0 0 {name=p_pre lab=pre}
C {ipin.sym} -520 520 0 0 {name=p_pre_b lab=pre_b}
C {iopin.sym} -520 560 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -520 600 0 0 {name=p_vss lab=vss}
T {Cc1/Cc2: 15 x 15 um MIM, 0.45 pF (top plate on the gate,
bottom plate on rfp/rfn): about 60x M1a's gate, so the RF
reaches the gates whole} -480 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -160 1 0 {name=Cc1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 160 1 0 {name=Cc2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Ra1/Ra2: 4.9 kohm bias feeds from vb_a; tau with Cc about 2 ns} -120 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -150 -220 0 0 {name=Ra1
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -150 220 2 1 {name=Ra2
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
T {M1a/M2a: W=5 L=0.15 (one finger, as bias_gen's 1:1 replica),
about 105 uA, V_DSAT 0.11 V: near moderate inversion, where
g'_m is largest for the current; its current sets the
injection depth (tuned with C2 at tt). Matched pair, drawn
mirrored with a dummy outside each} -100 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M1a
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
C {sky130_fd_pr/nfet_01v8.sym} 0 160 2 1 {name=M2a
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
T {Rb1: 4.9 kohm load at x; 5 Rb1 C1 = 50 ns fits inside the
preset} 150 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -60 0 0 {name=Rb1
W=1.41
L=20.5
model=res_high_po
spiceprefix=X
mult=1}
T {C1 = C1a + C1b: two 22.6 x 22.6 um MIM units (Magic draws
units of at most 30 x 30 um), 2 x 1.036 pF = 2.073 pF at tt by
the kit's model (2.0 fF/um2 area, 0.19 fF/um perimeter), +0.2%
on the former 32 x 32 um unit (2.069 pF); top plates on y,
bottom plates on x (the low-impedance side)} 380 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 1 0 {name=C1a model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 80 1 0 {name=C1b model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
T {R1: about 20 kohm, y to vb_3: with C1 the high-pass whose
phase advance sets the phase of D2 at 10 MHz} 380 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 60 0 0 {name=R1
W=0.69
L=41.5
model=res_high_po
spiceprefix=X
mult=1}
T {Preset transmission gate across R1, low-threshold devices so
that it conducts at the slow corner and -20 C on 1.62 V (R1 /
R_on 17 at slow_cold, 45 at tt, injector bench, schematic):
Mpre_n nfet_01v8_lvt W=4 L=0.15; Mpre_p pfet_01v8_lvt W=12 (3
x 4 um) L=0.35 (the lvt pfet's shortest length) in its own
n-well tied to vb_3 (no body effect); a larger gate steps y at
release (small fast capacitance: C1 in series with x)} 540 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 60 2 1 {name=Mpre_n
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 60 0 0 {name=Mpre_p
W=12
L=0.35
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {M3a: eight separate 1 um devices (mult=8), the form the layout extracts to and its replica in bias_gen takes
L=0.15, about 45 uA: amplifies y into R2 || Rb2 (about 4
kohm); half the first cut's current at twice the width keeps
g_m while the drop I3a (R2 || Rb2) falls to about 0.18 V, so
vr2 = vdeg + 0.18 V fits under 1.62 V} 860 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 0 {name=M3a
W=1
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {R2: 4.9 kohm from vr2 carries M3a's current (0.7 V drop); Rb2:
19 kohm to vb_deg, which bias_gen holds near vdeg: 0.3 to 3.8 mV
apart over the corners (bias_loop, signoff run of 8a2ced4), so
Rb2 carries at most about 0.2 uA of DC} 1000 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -60 0 0 {name=R2
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1140 60 0 0 {name=Rb2
W=0.69
L=40
model=res_high_po
spiceprefix=X
mult=1}
T {C2: 24.5 x 24.5 um MIM, 1.2 pF (bottom plate on vss): low-pass
corner 1 / (2 pi (R2 || Rb2) C2) about 31 MHz, so that the band-pass
with the C1 high-pass (about 3.2 MHz) is centred near 10 MHz: D2 then
has no quadrature part at the tone spacing and both IM3 sides cancel
alike at tt (twotone with C2 1.8 pF read 9.3 / 12.2 dBm low / high)} 1000 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 60 0 0 {name=C2 model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
N -520 -160 -330 -160 {lab=rfp}
N -270 -160 -150 -160 {lab=ga}
N -150 -160 -90 -160 {lab=ga}
N -90 -160 -20 -160 {lab=ga}
C {lab_wire.sym} -90 -160 0 0 {name=l1 sig_type=std_logic lab=ga}
N -150 -190 -150 -160 {lab=ga}
N -520 160 -330 160 {lab=rfn}
N -270 160 -150 160 {lab=gb}
N -150 160 -90 160 {lab=gb}
N -90 160 -20 160 {lab=gb}
C {lab_wire.sym} -90 160 0 0 {name=l2 sig_type=std_logic lab=gb}
N -150 190 -150 160 {lab=gb}
C {lab_pin.sym} -150 -250 0 0 {name=l3 sig_type=std_logic lab=vb_a}
C {lab_pin.sym} -170 -220 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 250 0 0 {name=l5 sig_type=std_logic lab=vb_a}
C {lab_pin.sym} -170 220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l10 sig_type=std_logic lab=vss}
N 20 -190 20 -220 {lab=x}
N 20 -220 100 -220 {lab=x}
N 100 -220 100 0 {lab=x}
N 20 190 20 220 {lab=x}
N 20 220 100 220 {lab=x}
N 100 220 100 0 {lab=x}
N 100 0 150 0 {lab=x}
N 150 0 200 0 {lab=x}
C {lab_wire.sym} 150 0 0 0 {name=l11 sig_type=std_logic lab=x}
N 200 -30 200 0 {lab=x}
C {lab_pin.sym} 200 -90 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l13 sig_type=std_logic lab=vss}
N 200 0 240 0 {lab=x}
N 240 0 270 0 {lab=x}
N 240 0 240 80 {lab=x}
N 240 80 270 80 {lab=x}
N 330 0 360 0 {lab=y}
N 330 80 360 80 {lab=y}
N 360 80 360 0 {lab=y}
N 360 0 390 0 {lab=y}
N 390 0 420 0 {lab=y}
C {lab_wire.sym} 390 0 0 0 {name=l14 sig_type=std_logic lab=y}
N 420 0 420 30 {lab=y}
N 420 0 580 0 {lab=y}
N 580 0 580 30 {lab=y}
N 580 0 760 0 {lab=y}
N 760 0 760 30 {lab=y}
N 760 0 860 0 {lab=y}
N 860 0 860 60 {lab=y}
N 860 60 900 60 {lab=y}
C {lab_pin.sym} 400 60 0 0 {name=l15 sig_type=std_logic lab=vss}
N 420 90 420 120 {lab=vb_3}
N 420 120 580 120 {lab=vb_3}
N 580 90 580 120 {lab=vb_3}
N 580 120 760 120 {lab=vb_3}
N 760 90 760 120 {lab=vb_3}
C {lab_pin.sym} 760 120 0 1 {name=l16 sig_type=std_logic lab=vb_3}
C {lab_pin.sym} 760 60 0 1 {name=l17 sig_type=std_logic lab=vb_3}
C {lab_pin.sym} 540 60 0 0 {name=l18 sig_type=std_logic lab=pre}
C {lab_pin.sym} 580 60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 60 0 0 {name=l20 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 940 90 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 60 0 1 {name=l22 sig_type=std_logic lab=vss}
N 940 30 940 0 {lab=vdeg}
N 940 0 1040 0 {lab=vdeg}
N 1040 -30 1040 0 {lab=vdeg}
N 1040 0 1140 0 {lab=vdeg}
N 1140 0 1140 30 {lab=vdeg}
N 1140 0 1240 0 {lab=vdeg}
N 1240 0 1240 30 {lab=vdeg}
N 1240 0 1340 0 {lab=vdeg}
C {lab_pin.sym} 1040 -90 0 0 {name=l23 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 1020 -60 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 90 0 0 {name=l25 sig_type=std_logic lab=vb_deg}
C {lab_pin.sym} 1120 60 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 90 0 0 {name=l27 sig_type=std_logic lab=vss}
