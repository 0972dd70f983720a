gm_stage_gm: differential transconductance of gm_stage at 2.4 GHz, biased as the IP biases it
* The block alone. Its gates are fed as in the IP's benches: a 50 ohm differential source (two
* antiphase 25 ohm halves) through the benches' RF match (rf_match: coupling capacitors and the 50 ohm
* termination across the gates). The figure is read at the gate pins, so it is the block's own. Its drains
* dp and dn are held at 0.5 V DC by bench sources, which stand for the quad's low-impedance common
* sources and read the drain currents: the figure is the short-circuit transconductance (the quad's
* 25 fF wire load on dp and dn, kept as the level above has it, is shorted by those sources).
* vb_rf comes from a replica as bias_gen makes it: a diode-connected nfet_01v8 W=5 L=0.15 (one 5 um
* finger of M1, 1:40) over two series 4.8 um Mdeg fingers with their gates on vdeg (1:40 of Mdeg's
* W=96 at L 0.15), fed by a bench current source of 2.25 mA / 40 (M1's current in the IP at tt: bias_gen's MPRF W=120, design note 21), with bias_gen's 20 fF wire load on vb_rf.
* vdeg: 1.0 V, bias_gen's regulated Mdeg gate reference (0.97 to 1.04 V over the five corners, bias_loop
* bench), through the injector's vdeg node (R2 4.9 kohm and C2 1.8 pF; Rb2 and M3a left out). With vdeg,
* the drains and the replica current all fixed, the figure does not depend on the supply.
* Prints: gm_ms = |i(dp) - i(dn)| / |v(rfp) - v(rfn)| at 2.4 GHz (.ac), with the operating point:
* the drain currents of M1 and M2 (id_m1_ma, id_m2_ma), Mdeg1's V_DS (vs1_mv) and vb_rf (vb_rf_v).

.include $ROOT/benches/rf_match.spice

.param ibias={2.25m/40}
.param vdeg_dc=1.0

vdd vdd 0 {vdd}

* ---- bias: replica of M1 and Mdeg as in bias_gen, fed by a bench current source ----
ibias vdd vb_rf dc {ibias}
xmr vb_rf vb_rf rf_s 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)' nrd='0.29/5' nrs='0.29/5'
xmrd1 rf_s vdeg dg_m 0 sky130_fd_pr__nfet_01v8 W=4.8 L=0.15 nf=1 ad='4.8*0.29' as='4.8*0.29' pd='2*(4.8+0.29)' ps='2*(4.8+0.29)' nrd='0.29/4.8' nrs='0.29/4.8'
xmrd2 dg_m vdeg 0 0 sky130_fd_pr__nfet_01v8 W=4.8 L=0.15 nf=1 ad='4.8*0.29' as='4.8*0.29' pd='2*(4.8+0.29)' ps='2*(4.8+0.29)' nrd='0.29/4.8' nrs='0.29/4.8'
cwvbrf vb_rf 0 20f

* ---- vdeg from the injector's output impedance ----
vdegs vdeg_s 0 dc {vdeg_dc}
rdeg vdeg_s vdeg 4.9k
cdeg vdeg 0 1.8p

* ---- RF: two antiphase 25 ohm halves and the benches' RF match ----
vrfp rfs_p 0 dc 0 ac 0.5
vrfn rfs_n 0 dc 0 ac 0.5 180
rrfp rfs_p rfa_p 25
rrfn rfs_n rfa_n 25
xmatch rfa_p rfa_n rfp rfn rf_match
cwrfp rfp 0 33f
cwrfn rfn 0 33f

* ---- drains held at 0.5 V: the quad's common sources; their wire load ----
vdp dp 0 dc 0.5
vdn dn 0 dc 0.5
cwdp dp 0 25f
cwdn dn 0 25f

xdut rfp rfn dp dn vdeg vb_rf 0 gm_stage

.control
set num_threads=1
op
let id1 = -1e3*i(vdp)
let id2 = -1e3*i(vdn)
let vs1 = 1e3*v(xdut.s1)
let vbrf = v(vb_rf)
ac lin 1 2.4e9 2.4e9
let gmd = (i(vdp) - i(vdn)) / (v(rfp) - v(rfn))
let gm = 1e3*mag(gmd)
echo "gm_ms = $&gm"
echo "id_m1_ma = $&op1.id1"
echo "id_m2_ma = $&op1.id2"
echo "vs1_mv = $&op1.vs1"
echo "vb_rf_v = $&op1.vbrf"
.endc
.end
