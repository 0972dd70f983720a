v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_stage: source-degenerated differential transconductor of pec-im2-mixer (RF gates rfp/rfn in, drain currents dp/dn out to the quad's common sources)
Bias: vb_rf from bias_gen's replica of M1 (one 5 um finger: 1:24 at these sizes) over a series replica of Mdeg; RG1/RG2 take it to the gates, which the bench AC-couples.
Operating point (bench gm_stage_gm through signoff sim at tt: 1.86 mA / 24 into a replica as bias_gen's, vdeg 1.17 V, drains held at 0.5 V):
  schematic: M1 1.62 mA, gm 20.0 mS at 2.4 GHz, s1 56 mV; extracted layout: M1 1.70 mA, gm 20.9 mS, s1 54 mV. Lowest corner fast_hot: 15.9 mS schematic, 16.8 mS extracted (row: at least 15.8 mS).
  The replica at 1.86 mA / 24 gives M1 13% less than 24 times its current at tt (schematic): the diode's V_DS is 0.81 V, M1's 0.44 V.
Mdeg1/Mdeg2 are triode degeneration (r_ds about V_DS / I_D = 35 ohm schematic, 32 ohm extracted, at tt); their common gate vdeg carries the injected IM2 voltage from im2_injector.
At the IM2 frequency (10 MHz) r_ds degenerates; at RF and 2 f_RF Cdeg shorts the source. Rule w r_ds Cdeg >= 5 (1 + gm1 r_ds) at 2.4 GHz (design review R5), Cdeg 16.4 pF at tt:
  schematic 8.6 against 8.5 (met); extracted 7.8 against 8.3 (not met); it holds for r_ds >= 35 ohm.
Layout intent (layout/gm_stage.tcl): M1/M2 one common-centroid row of 2-finger units ABBA ABBA ABBA | BAAB BAAB BAAB, the right half the mirror image of the left with M1 and M2 swapped,
  a dummy unit (every terminal on vss) at each end; Mdeg1/Mdeg2 one diffusion with drains ABBA ABBA ABBA and a dummy finger on vss at each end;
  Cdeg1/Cdeg2 3 x 3 unit arrays left and right of the rows, mirror images; s1/s2 and dp/dn routed with equal lengths, their risers mirror images.
Sensitive: rfp/rfn (short gate wires), s1/s2 (Cdeg top plates; bottom plates, metal3, on vss), dp/dn.
Node voltages at tt (bench): rfp/rfn = vb_rf 0.87 V, s1/s2 56 mV, dp/dn 0.5 V; M1's V_DS 0.44 V.} -420 -1130 0 0 0.25 0.25 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=rfp}
C {ipin.sym} 0 400 0 0 {name=p2 lab=rfn}
C {iopin.sym} 1700 -480 0 0 {name=p3 lab=dp}
C {iopin.sym} 1700 480 0 0 {name=p4 lab=dn}
C {ipin.sym} 0 40 0 0 {name=p5 lab=vdeg}
C {ipin.sym} 0 -40 0 0 {name=p6 lab=vb_rf}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M1
W=200
L=0.15
nf=40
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
N 420 -400 460 -400 {lab=vss}
C {lab_pin.sym} 460 -400 0 1 {name=l1 lab=vss}
N 420 -430 420 -480 {lab=dp}
N 420 -480 1700 -480 {lab=dp}
N 0 -400 200 -400 {lab=rfp}
N 200 -400 380 -400 {lab=rfp}
C {sky130_fd_pr/res_high_po.sym} 200 -300 2 1 {name=RG1
W=1.41
L=12.5
model=res_high_po
spiceprefix=X
mult=1}
N 180 -300 150 -300 {lab=vss}
C {lab_pin.sym} 150 -300 0 0 {name=l2 lab=vss}
N 200 -400 200 -330 {lab=rfp}
N 420 -370 420 -300 {lab=s1}
N 420 -300 420 -150 {lab=s1}
C {lab_wire.sym} 420 -335 3 0 {name=l3 lab=s1}
N 420 -300 520 -300 {lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -270 0 0 {name=Cdeg1_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 520 -300 640 -300 {lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -270 0 0 {name=Cdeg1_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 640 -300 760 -300 {lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -270 0 0 {name=Cdeg1_3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 760 -300 880 -300 {lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -270 0 0 {name=Cdeg1_4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 880 -300 1000 -300 {lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -270 0 0 {name=Cdeg1_5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1000 -300 1120 -300 {lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -270 0 0 {name=Cdeg1_6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1120 -300 1240 -300 {lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -270 0 0 {name=Cdeg1_7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1240 -300 1360 -300 {lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -270 0 0 {name=Cdeg1_8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1360 -300 1480 -300 {lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -270 0 0 {name=Cdeg1_9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 520 -240 640 -240 {lab=vss}
N 640 -240 760 -240 {lab=vss}
N 760 -240 880 -240 {lab=vss}
N 880 -240 1000 -240 {lab=vss}
N 1000 -240 1120 -240 {lab=vss}
N 1120 -240 1240 -240 {lab=vss}
N 1240 -240 1360 -240 {lab=vss}
N 1360 -240 1480 -240 {lab=vss}
N 1480 -240 1600 -240 {lab=vss}
N 1600 -240 1600 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=Mdeg1
W=96
L=0.15
nf=24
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
N 420 -120 460 -120 {lab=vss}
C {lab_pin.sym} 460 -120 0 1 {name=l4 lab=vss}
N 420 -90 420 0 {lab=vss}
N 340 -120 380 -120 {lab=vdeg}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 2 1 {name=M2
W=200
L=0.15
nf=40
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
N 420 400 460 400 {lab=vss}
C {lab_pin.sym} 460 400 0 1 {name=l5 lab=vss}
N 420 430 420 480 {lab=dn}
N 420 480 1700 480 {lab=dn}
N 0 400 200 400 {lab=rfn}
N 200 400 380 400 {lab=rfn}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RG2
W=1.41
L=12.5
model=res_high_po
spiceprefix=X
mult=1}
N 180 300 150 300 {lab=vss}
C {lab_pin.sym} 150 300 0 0 {name=l6 lab=vss}
N 200 400 200 330 {lab=rfn}
N 420 370 420 300 {lab=s2}
N 420 300 420 150 {lab=s2}
C {lab_wire.sym} 420 335 3 0 {name=l7 lab=s2}
N 420 300 520 300 {lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 270 2 1 {name=Cdeg2_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 520 300 640 300 {lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 270 2 1 {name=Cdeg2_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 640 300 760 300 {lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 270 2 1 {name=Cdeg2_3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 760 300 880 300 {lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 270 2 1 {name=Cdeg2_4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 880 300 1000 300 {lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 270 2 1 {name=Cdeg2_5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1000 300 1120 300 {lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 270 2 1 {name=Cdeg2_6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1120 300 1240 300 {lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 270 2 1 {name=Cdeg2_7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1240 300 1360 300 {lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 270 2 1 {name=Cdeg2_8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1360 300 1480 300 {lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 270 2 1 {name=Cdeg2_9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 520 240 640 240 {lab=vss}
N 640 240 760 240 {lab=vss}
N 760 240 880 240 {lab=vss}
N 880 240 1000 240 {lab=vss}
N 1000 240 1120 240 {lab=vss}
N 1120 240 1240 240 {lab=vss}
N 1240 240 1360 240 {lab=vss}
N 1360 240 1480 240 {lab=vss}
N 1480 240 1600 240 {lab=vss}
N 1600 0 1600 240 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 2 1 {name=Mdeg2
W=96
L=0.15
nf=24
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
N 420 120 460 120 {lab=vss}
C {lab_pin.sym} 460 120 0 1 {name=l8 lab=vss}
N 420 90 420 0 {lab=vss}
N 340 120 380 120 {lab=vdeg}
N 0 40 340 40 {lab=vdeg}
N 340 -120 340 40 {lab=vdeg}
N 340 40 340 120 {lab=vdeg}
N 0 -40 200 -40 {lab=vb_rf}
N 200 -270 200 -40 {lab=vb_rf}
N 200 -40 200 270 {lab=vb_rf}
N 0 0 420 0 {lab=vss}
N 420 0 1600 0 {lab=vss}
T {M1/M2: nfet_01v8 W=200 (40 x 5 um fingers) L=0.15: gm/I raised (moderate inversion) so that RL, and its drop, can be
smaller for the same gain: the stack keeps 50 mV over V_DSAT at 1.62 V and 85 C; gm about 26 mS at 1.8 mA (noise figure).
Minimum L for f_T at 2.4 GHz. Gate poly contacted at one end: about 13 ohm a device by hand (48 ohm/sq), not in the netlist} 560 -470 0 0 0.2 0.2 {}
T {Cdeg1/Cdeg2: 9 separate cap_mim_m3_1 units of 30 x 30 um a side (Magic's unit limit), 16.4 pF at tt;
top plate on s1/s2, bottom plate (metal3) on vss} 560 -370 0 0 0.2 0.2 {}
T {Mdeg1/Mdeg2: nfet_01v8 W=96 (24 x 4 um fingers) L=0.15 in triode at vdeg 1.09 to 1.21 V over the corners, 1.124 V at tt (bias_gen's tracking reference; bias_loop bench, signoff run of 8a2ced4):
wide, so that the gate sits low enough for vr2 = vdeg + I3a (R2 || Rb2) to fit under 1.62 V} 560 -170 0 0 0.2 0.2 {}
T {RG1/RG2: res_high_po W=1.41 L=12.5, about 3.3 kohm:
bias into the gates; with the benches' 4 pF coupling
the gates settle with RG x 4 pF, about 13 ns (<= 25 ns)} -420 -260 0 0 0.2 0.2 {}
