v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: Gilbert switching quad of pec-im2-mixer
M3..M6 steer the gm_stage drain currents (dp, dn) to the IF (ifp, ifn) at the LO rate: lop high sends dp to ifp (M3) and dn to ifn (M5); lon high, dp to ifn (M4) and dn to ifp (M6).
The LO (3 dBm available from 50 ohm: 0.447 V peak a side) is AC-coupled by the bench's 2 pF; RLO1/RLO2 bias the gates at vb_lo (bias_gen: 1.198 V at tt, 1.061 V at fast_hot to 1.333 V at slow_cold; ifpole bench, signoff run of 8a2ced4).
The on switch carries the whole gm-device current, about 1.86 mA; with the LO balanced each switch carries half.
On-resistance of one switch at the LO peak (gate at vb_lo + 0.447 V, source and drain at bias_gen's replica common source, 0.57 to 0.67 V), quad_ron bench:
schematic 15.5 ohm (fast_cold) to 25.2 ohm (fast_hot), 20.0 ohm at tt; extracted layout 13.7 to 23.3 ohm, 18.2 ohm at tt; limit 30 ohm, against the gm stage's output impedance at 2.42 GHz of 659 to 786 ohm.
Layout (layout/quad.tcl): M3..M6 one common-centroid array of 8 finger groups (8 x 5 um fingers each), rows M3 M5 M6 M4 / M4 M6 M5 M3, the mirror image of itself about its centre line
with lop/lon and ifp/ifn exchanged; one dummy group (2 fingers; gate, source and drain on vss, dropped by LVS) at each row end; dp, dn, ifp, ifn on equal-length tracks joined at both row ends.
Sensitive: dp and dn (RF current; extracted wiring 64 and 62 fF, 5 fF between them), lop and lon (LO; 27 fF each, mirror images).} -420 -520 0 0 0.25 0.25 {}
C {ipin.sym} -240 -70 0 0 {name=p_lop lab=lop}
C {ipin.sym} -240 70 0 0 {name=p_lon lab=lon}
C {iopin.sym} 220 200 1 0 {name=p_dp lab=dp}
C {iopin.sym} 700 200 1 0 {name=p_dn lab=dn}
C {opin.sym} 960 -120 0 0 {name=p_ifp lab=ifp}
C {opin.sym} 960 -150 0 0 {name=p_ifn lab=ifn}
C {ipin.sym} -240 0 0 0 {name=p_vb_lo lab=vb_lo}
C {iopin.sym} -240 160 0 1 {name=p_vss lab=vss}
T {RLO1, RLO2: res_high_po W=1.41 L=20, 4.9 kohm;
tau with the bench's 2 pF and the quad gates
about 11 ns (<= 25 ns budget)} -420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -60 -40 2 1 {name=RLO1
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -60 40 0 0 {name=RLO2
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -80 40 0 0 {name=l2 lab=vss}
T {M3..M6: nfet_01v8 W=84 (16 x 5.25 um fingers) L=0.15: minimum length for fast switching; the on switch carries about 2.2 mA at tt;
W is as small as the on-resistance allows: the capacitance at the common source (dp, dn) sets the quad's own IM3, which floors the mixer's IIP3 (design notes 25, 27),
and the on-resistance at the LO peak must stay at most 30 ohm (quad_ron: 28.1 ohm worst, extracted; 96 read 24.4, 80 once read 30.7 at fast_hot)} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M3
W=84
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
C {lab_pin.sym} 160 0 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 1 {name=M4
W=84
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
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=M5
W=84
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
C {lab_pin.sym} 640 0 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 1 {name=M6
W=84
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
C {lab_pin.sym} 760 0 0 0 {name=l6 lab=vss}
N 120 0 160 0 {lab=vss}
N 280 0 320 0 {lab=vss}
N 600 0 640 0 {lab=vss}
N 760 0 800 0 {lab=vss}
N -240 -70 -60 -70 {lab=lop}
N -60 -70 60 -70 {lab=lop}
N 60 -70 540 -70 {lab=lop}
N 60 -70 60 0 {lab=lop}
N 60 0 80 0 {lab=lop}
N 540 -70 540 0 {lab=lop}
N 540 0 560 0 {lab=lop}
N -240 70 -60 70 {lab=lon}
N -60 70 380 70 {lab=lon}
N 380 70 860 70 {lab=lon}
N 360 0 380 0 {lab=lon}
N 380 0 380 70 {lab=lon}
N 840 0 860 0 {lab=lon}
N 860 0 860 70 {lab=lon}
N -240 0 -60 0 {lab=vb_lo}
N -60 -10 -60 0 {lab=vb_lo}
N -60 0 -60 10 {lab=vb_lo}
N 120 30 220 30 {lab=dp}
N 220 30 320 30 {lab=dp}
N 220 30 220 200 {lab=dp}
N 600 30 700 30 {lab=dn}
N 700 30 800 30 {lab=dn}
N 700 30 700 200 {lab=dn}
N 120 -30 120 -120 {lab=ifp}
N 800 -30 800 -120 {lab=ifp}
N 120 -120 800 -120 {lab=ifp}
N 800 -120 960 -120 {lab=ifp}
N 320 -30 320 -150 {lab=ifn}
N 600 -30 600 -150 {lab=ifn}
N 320 -150 600 -150 {lab=ifn}
N 600 -150 960 -150 {lab=ifn}
