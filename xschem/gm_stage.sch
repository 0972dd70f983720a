v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_stage: source-degenerated differential transconductor of pec-im2-mixer
M1/M2 carry 1.25 mA each at tt (set by bias_gen's 1:16 replica through vb_rf), gm about 14 mS.
Mdeg1/Mdeg2 are triode degeneration (r_ds about 48 ohm at vdeg = 1.17 V, V_DS about 64 mV);
their common gate vdeg carries the injected IM2 voltage from im2_injector.
At the IM2 frequency (10 MHz) r_ds degenerates; at RF and 2 f_RF, Cdeg shorts the source:
w r_ds Cdeg = 2 pi 2.4G x 48 x 13.5p = 9.8 >= 5 (1 + gm1 r_ds) = 5 x 1.74 = 8.7 at tt (design review R5);
the rule holds for r_ds >= 5 / (w Cdeg - 5 gm1) = 40 ohm: at the fast corners (vdeg follows vdd, r_ds lower) it does not.
Layout: M1/M2 common-centroid, Mdeg1/Mdeg2 common-centroid; nodes s1/s2 are sensitive (short wide wires to Cdeg).
Node voltages at tt: rfp/rfn 0.88 V, s1/s2 0.064 V, dp/dn 0.57 V (V_DS of M1 about 0.51 V); gm1 15.4 mS at 1.24 mA.} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=rfp}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=rfn}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=dp}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=dn}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=vdeg}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=vb_rf}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=vss}
T {RG: 4.9 kohm; with the bench's 2 pF and M1's gate, tau about 11 ns (<= 25 ns budget)} -400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -200 0 0 {name=RG1
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=vb_rf}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=rfp}
C {lab_pin.sym} -320 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -150 -200 0 0 {name=RG2
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -150 -230 0 0 {name=l4 lab=vb_rf}
C {lab_pin.sym} -150 -170 0 0 {name=l5 lab=rfn}
C {lab_pin.sym} -170 -200 0 0 {name=l6 lab=vss}
T {M1/M2: W=80 (16 x 5 um) L=0.15: gm/I about 11 at 1.25 mA, V_DSAT 0.1 V; minimum L for f_T at 2.4 GHz} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=80
L=0.15
nf=16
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
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=rfp}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
W=80
L=0.15
nf=16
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
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=rfn}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vss}
T {Mdeg1/Mdeg2: W=32 (8 x 4 um) L=0.15 in triode: r_ds about 48 ohm, g_m,deg about 2.7 mS at vdeg = 1.17 V} 0 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mdeg1
W=32
L=0.15
nf=8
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
C {lab_pin.sym} 20 220 0 0 {name=l15 lab=s1}
C {lab_pin.sym} -20 250 0 0 {name=l16 lab=vdeg}
C {lab_pin.sym} 20 280 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=Mdeg2
W=32
L=0.15
nf=8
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
C {lab_pin.sym} 320 220 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 280 250 0 0 {name=l20 lab=vdeg}
C {lab_pin.sym} 320 280 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l22 lab=vss}
T {Cdeg1/Cdeg2: 82 x 82 um MIM, 13.5 pF: shorts the source at 2.4 GHz (top plate on s1/s2, bottom on vss)} 0 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 450 0 0 {name=Cdeg1 model=cap_mim_m3_1 W=82 L=82 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 420 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 120 480 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 450 0 0 {name=Cdeg2 model=cap_mim_m3_1 W=82 L=82 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l25 lab=s2}
C {lab_pin.sym} 420 480 0 0 {name=l26 lab=vss}
