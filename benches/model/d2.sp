model_d2: D2 of im2_injector alone, from a short two-tone transient, for the model of pec-im2-mixer
* Design review R4: D2, the injector's second-order kernel from the RF gate voltage v_in+ to the Mdeg
* gates (the reference's eq. 5), is read straight from a two-tone transient of im2_injector, with no
* hand factor of 2: D2(w1, -w2) = V_deg(w1 - w2) / (X1 conj(X2)) and D2(w1, w1) = 2 V_deg(2 w1) / X1^2,
* X the complex amplitudes of v_in+ = (v(rfp) - v(rfn)) / 2 at the tones. The injector is alone: its
* biases come from bias_gen (as in im2_core), its output vdeg is loaded by its next stage, gm_stage,
* whose gates sit at vb_rf and whose drains are held at M1's operating drain voltage (so no IM2 of M1
* reaches vdeg through Mdeg), and the RF gates are driven as in the two-tone bench (two antiphase
* 25 ohm halves through the bench's match) and biased at vb_rf through bench copies of gm_stage's
* kit gate resistors RG. pre is low (released) through im2_core's two kit inverters.
* The spacing is the parameter df (10 MHz: tones 2.420 and 2.430 GHz, as the two-tone bench); an .ac
* run of the same circuit, a unit current into the generator's node x (labelled inside the injector),
* gives the shape of the IM2 path over 1-40 MHz, by which the model carries D2 to other spacings.
* The transient records 450 ns at most 10 ps a step (gear); the model reads the last 200 ns. The IM2 path
* rings near 10 MHz for a few 50 ns time constants after the tones start, so neither is cut (the model's
* equality run at tt, on this deck's 450 ns record): read up to 400 ns, D2's phase moved 0.35 deg (300 ns:
* 1.7 deg); a 20 ps trapezoidal step moved |D2| by 1.1 % and the model's IIP3 by 0.25 dB.
* Parameters (NAME_params.spice, written by the model): vd0 (M1's drain), pav_dbm.
* Writes d2_tran.txt (time vp vn vdeg) and d2_ac.txt (frequency, real and imaginary vdeg).

.include $ROOT/spice/wire_loads.spice
.include $ROOT/benches/rf_match.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
vpre pre_s 0 0
rpre pre_s pre 50

.param df=10e6
.param vrf={2*sqrt(2*50*1e-3*pow(10,pav_dbm/10))}
vrf1p rf1_p 0 dc 0 sin(0 {vrf/2} 2.42e9)
vrf2p rfs_p rf1_p dc 0 sin(0 {vrf/2} {2.42e9 + df})
vrf1n rf1_n 0 dc 0 sin(0 {-vrf/2} 2.42e9)
vrf2n rfs_n rf1_n dc 0 sin(0 {-vrf/2} {2.42e9 + df})
rrfp rfs_p rfa_p 25
rrfn rfs_n rfa_n 25
xmatch rfa_p rfa_n rfp rfn rf_match
* gm_stage's gate bias resistors, bench copies (gm_stage's own sit on its gates at vb_rf here)
xrgp rfp vb_rf 0 sky130_fd_pr__res_high_po W=1.41 L=12.5 mult=1 m=1
xrgn rfn vb_rf 0 sky130_fd_pr__res_high_po W=1.41 L=12.5 mult=1 m=1

xinj  rfp rfn vdeg vb_a vb_3 vr2 vr2 pre_i pre_b vdd 0 im2_injector
xbias en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vb_deg vdd 0 bias_gen
xpinv1 pre 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_1
xpinv2 pre_b 0 0 vdd vdd pre_i sky130_fd_sc_hd__inv_1
* the next stage: gm_stage, gates at vb_rf, drains held at M1's operating voltage
vdp dp 0 {vd0}
vdn dn 0 {vd0}
xgm vb_rf vb_rf dp dn vdeg vb_rf 0 gm_stage
xwl rfp rfn 0 0 dp dn 0 0 vdeg vb_rf vb_lo vb_a vb_3 vb_deg vr2 pre_i pre_b 0 wire_loads
* the IM2 path's shape: a unit current into the generator's node (zero but in the .ac run)
iinj 0 xinj.x dc 0 ac 0

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(vdeg)
tran 10p 450n 0 10p
let vp = v(rfp)
let vn = v(rfn)
let vdg = v(vdeg)
wrdata d2_tran.txt vp vn vdg
reset
alter iinj ac = 1
ac lin 40 1e6 40e6
let vr = real(v(vdeg))
let vi = imag(v(vdeg))
wrdata d2_ac.txt vr vi
.endc
.end
