bias_loop: loop gain and phase margin of bias_gen's vr2 regulator (the Mdeg gate reference loop)
* The loop (bias_gen): the OTA compares vb_deg, the replica of the injector's output branch (copies of R2 ||
* Rb2 under vr2 and of M3a), with vb_ref, and drives the pass device onto vr2; vr2 feeds the replica and,
* in the IP, the injector's R2 and Rb2 (so vdeg sits at vb_ref). im2_core joins bias_gen's sense pin deg_fb
* to vb_deg. This bench opens that join: the blocks of im2_core are wired here as im2_core wires them, with
* deg_fb fed from vb_deg through 1 H (the DC operating point is the IP's) and the AC test signal injected at
* deg_fb through 1 F (a gate: the voltage-injection method is exact there). T = -v(vb_deg) / v(deg_fb).
* A second, unopened im2_core runs beside the fixture; fixture_error_mv, the difference of their vdeg,
* shows that the fixture's wiring still stands for the IP's (row bias_loop_fixture_agrees).
* Prints: loop_gain_db (at 10 kHz), ugf_mhz (unity-gain frequency), phase_margin_deg, gain_margin_db
* (less the highest loop gain where the phase has turned by 180 degrees; 60 dB if it never does),
* vdeg_v, vb_ref_v (reference), vdeg_error_mv (vdeg - vb_ref).

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice
.include $ROOT/benches/rf_match.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
* pre low: the sequencer's released state, through the kit inverters as im2_core buffers it
vpre pre_s 0 0
rpre pre_s pre 50

* ---- the fixture: im2_core's blocks with the loop opened at deg_fb ----
vrfp rfs_p 0 dc 0
vrfn rfs_n 0 dc 0
rrfp rfs_p rfa_p 25
rrfn rfs_n rfa_n 25
xmatch rfa_p rfa_n rfp rfn rf_match
vlop los_p 0 dc 0
vlon los_n 0 dc 0
rlop los_p loa_p 25
rlon los_n loa_n 25
clop loa_p lop 2p
clon loa_n lon 2p
cifp ifp 0 0.5p
cifn ifn 0 0.5p
xgm    rfp rfn dp dn vdeg vb_rf 0 gm_stage
xinj   rfp rfn vdeg vb_a vb_3 vr2 vr2 pre_i pre_b vdd 0 im2_injector
xquad  lop lon dp dn ifp ifn vb_lo 0 quad
xload  ifp ifn vdd if_load
xbias  en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok deg_fb vdd 0 bias_gen
xpinv1 pre 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_1
xpinv2 pre_b 0 0 vdd vdd pre_i sky130_fd_sc_hd__inv_1
xwl    rfp rfn lop lon dp dn ifp ifn vdeg vb_rf vb_lo vb_a vb_3 vb_deg vr2 pre_i pre_b 0 wire_loads
* the opening: DC closed, AC open; the test signal at the OTA's sense gate
lbrk vb_deg deg_fb 1
cinj deg_fb inj 1
vinj inj 0 dc 0 ac 1

* ---- the IP's own im2_core, unopened, on its own quiet ports ----
xmatchr rfa_p rfa_n rfpr rfnr rf_match
clopr loa_p lopr 2p
clonr loa_n lonr 2p
cifpr ifpr 0 0.5p
cifnr ifnr 0 0.5p
xref rfpr rfnr lopr lonr ifpr ifnr en pre bias_okr vdd 0 im2_core

.control
set num_threads=1
op
let vdg = v(vdeg)
let vrf = v(xbias.vb_ref)
let verr = 1e3*(v(vdeg) - v(xbias.vb_ref))
let ferr = 1e3*(v(vdeg) - v(xref.vdeg))
echo "vdeg_v = $&vdg"
echo "vb_ref_v = $&vrf"
echo "vdeg_error_mv = $&verr"
echo "fixture_error_mv = $&ferr"
ac dec 40 1e4 1e10
let t = -v(vb_deg)/v(deg_fb)
let tmag = db(t)
let tph = 180/pi*cph(t)
let t0 = tmag[0]
echo "loop_gain_db = $&t0"
meas ac ugf when tmag=0 fall=1
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
* the phase of T starts near 0 (negative feedback: -v(vb_deg)/v(deg_fb) is positive at DC)
meas ac ph_ugf find tph at=ugf
let ph0 = tph[0]
let pm = 180 + ph_ugf - ph0
echo "phase_margin_deg = $&pm"
* gain margin: the highest loop gain where the phase has turned by 180 degrees or more (60 dB if nowhere)
let tphr = tph - ph0
let beyond = tphr lt -180
let g_beyond = vecmax(tmag*beyond - 1000*(1 - beyond))
let gm = -g_beyond
if gm > 60
  let gm = 60
end
echo "gain_margin_db = $&gm"
.endc
.end
