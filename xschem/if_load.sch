v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {if_load: IF load of pec-im2-mixer
RL1/RL2 from vdd carry M1 and M2 currents (about 2.25 mA each at tt, 0.55 V drop); CL across ifp/ifn sets the IF pole with the next stage's 0.5 pF a side:
f_p = 1 / (2 pi RL (2 CL + 0.5 pF + wiring)) about 90 MHz at tt (>= 70 MHz budget, 40 MHz limit).
RL is res_high_po like bias_gen's Rs, so gm1 RL tracks over process (constant-gm bias).} -100 -420 0 0 0.3 0.3 {}
T {RL: res_high_po W=2.85 L=0.87, about 242 ohm at tt: M1 at W=200 and 2.25 mA (gm about 29 mS); 0.8 of the former 303 ohm, so the drop stays about 0.55 V at 1.25 times the current; 2.85 um wide for matching and current} 400 -125 0 0 0.2 0.2 {}
T {CL: 27 x 27 um MIM, 1.46 pF across the IF: passes 40 MHz, filters the LO and 2 f_LO} 400 -15 0 0 0.2 0.2 {}
C {iopin.sym} 0 120 0 0 {name=p_ifp lab=ifp}
C {iopin.sym} 300 120 0 0 {name=p_ifn lab=ifn}
C {iopin.sym} -100 -200 0 1 {name=p_vdd lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=RL1
W=2.85
L=0.87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 1 {name=RL2
W=2.85
L=0.87
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 3 0 {name=CL model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N -100 -200 -40 -200 {}
N -40 -200 0 -200 {}
N 0 -200 300 -200 {}
N 300 -200 340 -200 {}
N 0 -130 0 -200 {}
N 300 -130 300 -200 {}
N -20 -100 -40 -100 {}
N -40 -100 -40 -200 {}
N 320 -100 340 -100 {}
N 340 -100 340 -200 {}
N 0 -70 0 0 {}
N 0 0 0 120 {}
N 0 0 120 0 {}
N 300 -70 300 0 {}
N 300 0 300 120 {}
N 300 0 180 0 {}
