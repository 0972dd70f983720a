v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: Gilbert switching quad of pec-im2-mixer
M3..M6 steer the gm_stage currents dp/dn to ifp/ifn at the LO rate. With the LO off each carries 0.62 mA at tt.
The LO (3 dBm available, about 0.45 V peak a side) is AC-coupled by the bench's 2 pF; RLO biases the gates at vb_lo.
Node voltages at tt, LO off: lop/lon 1.25 V, dp/dn 0.62 V, ifp/ifn 1.22 V.
Layout: M3..M6 as a common-centroid quad (ABBA / BAAB); dp/dn wires short and equal.} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p_lop lab=lop}
C {ipin.sym} -600 -260 0 0 {name=p_lon lab=lon}
C {iopin.sym} -600 -220 0 0 {name=p_dp lab=dp}
C {iopin.sym} -600 -180 0 0 {name=p_dn lab=dn}
C {opin.sym} -600 -140 0 0 {name=p_ifp lab=ifp}
C {opin.sym} -600 -100 0 0 {name=p_ifn lab=ifn}
C {ipin.sym} -600 -60 0 0 {name=p_vb_lo lab=vb_lo}
C {iopin.sym} -600 -20 0 0 {name=p_vss lab=vss}
T {RLO: 4.9 kohm; tau with the bench's 2 pF and the quad gates about 11 ns (<= 25 ns budget)} -400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -200 0 0 {name=RLO1
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=vb_lo}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=lop}
C {lab_pin.sym} -320 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -150 -200 0 0 {name=RLO2
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -150 -230 0 0 {name=l4 lab=vb_lo}
C {lab_pin.sym} -150 -170 0 0 {name=l5 lab=lon}
C {lab_pin.sym} -170 -200 0 0 {name=l6 lab=vss}
T {M3..M6: W=60 (12 x 5 um) L=0.15: minimum length for fast switching; V_DSAT about 80 mV at 0.62 mA, so a 0.45 V LO swing switches fully} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3
W=60
L=0.15
nf=12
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
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=ifp}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=lop}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=dp}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M4
W=60
L=0.15
nf=12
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
C {lab_pin.sym} 270 -30 0 0 {name=l11 lab=ifn}
C {lab_pin.sym} 230 0 0 0 {name=l12 lab=lon}
C {lab_pin.sym} 270 30 0 0 {name=l13 lab=dp}
C {lab_pin.sym} 270 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5
W=60
L=0.15
nf=12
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
C {lab_pin.sym} 520 -30 0 0 {name=l15 lab=ifn}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=lop}
C {lab_pin.sym} 520 30 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 520 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M6
W=60
L=0.15
nf=12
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
C {lab_pin.sym} 770 -30 0 0 {name=l19 lab=ifp}
C {lab_pin.sym} 730 0 0 0 {name=l20 lab=lon}
C {lab_pin.sym} 770 30 0 0 {name=l21 lab=dn}
C {lab_pin.sym} 770 0 0 0 {name=l22 lab=vss}
