model_op: operating point of M1, Mdeg and the quad for the Volterra model of pec-im2-mixer
* The model's first block simulation (architecture, Model): the DC operating point of the IP's own
* core at this corner, read from labelled nets only (rfp, dp, vdeg at im2_core's level; s1 inside
* gm_stage), so it reads the same on extracted blocks. The LO is frozen at its zero crossing
* (lop = lon = vb_lo, each switch carrying half of M1's current, dp lowest) and at its peak
* (vb_lo +- 0.447 V, dp highest); the model holds M1's drain at the mean of the two.
* It takes no parameters.
* Writes op.txt: lines `name value` (volts).

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice
.include $ROOT/benches/rf_match.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
* preset released, as in operation
vpre pre_s 0 0
rpre pre_s pre 50

* RF quiet: the 25 ohm halves through the bench's match
vrfp rfs_p 0 dc 0
vrfn rfs_n 0 dc 0
rrfp rfs_p rfa_p 25
rrfn rfs_n rfa_n 25
xmatch rfa_p rfa_n rfp rfn rf_match

* LO frozen: DC sources through the LO's 25 ohm (set from vb_lo in the control block)
vlop los_p 0 dc 1.4
vlon los_n 0 dc 1.4
rlop los_p lop 25
rlon los_n lon 25

cifp ifp 0 0.5p
cifn ifn 0 0.5p

xdut rfp rfn lop lon ifp ifn en pre bias_ok vdd 0 im2_core

.control
set num_threads=1
* vb_lo at rest, with the LO sources opened
alter rlop = 1e12
alter rlon = 1e12
op
let vbl = v(xdut.vb_lo)
set vbls = "$&vbl"
alter rlop = 25
alter rlon = 25
* zero crossing
alter vlop dc = $vbls
alter vlon dc = $vbls
op
let vg = v(rfp)
let vs = v(xdut.xgm.s1)
let vdx = v(xdut.dp)
let vdg = v(xdut.vdeg)
let vif = v(ifp)
echo "vb_lo $vbls" > op.txt
echo "vg_m1 $&vg" >> op.txt
echo "vs_m1 $&vs" >> op.txt
echo "vd_m1_cross $&vdx" >> op.txt
echo "vdeg $&vdg" >> op.txt
echo "vif_cross $&vif" >> op.txt
* peak
let vhi = $vbls + 0.447
let vlw = $vbls - 0.447
alter vlop dc = $&vhi
alter vlon dc = $&vlw
op
let vdp = v(xdut.dp)
let vif = v(ifp)
echo "vd_m1_peak $&vdp" >> op.txt
echo "vif_peak $&vif" >> op.txt
.endc
.end
