im2_injector_lp: upper -3 dB frequency of the IM2 path of im2_injector, the block alone
* The block as the IP runs it after wake-up (pre low, pre_b high: preset released), with the IP's own
* bias: bias_gen's schematic netlist (built by `make netlists`), enabled through 50 ohm, makes vb_a, vb_3
* and the regulated vr2 at each corner and feeds them to the block's pins as im2_core does (vr2 on both
* the vb_deg and vr2 pins: the IP returns R2 and Rb2 both to vr2; bias_gen's regulator senses its own
* replica vb_deg at deg_fb), with bias_gen's 20 fF wire loads (spice/wire_loads.spice). So the bias
* levels and bias_gen's output impedances are the IP's at each corner, not bench estimates.
* pre and pre_b come through 50 ohm.
* vdeg is loaded as gm_stage loads it: the gates of Mdeg1 and Mdeg2 (nfet_01v8 W=96 nf=24 L=0.15,
* drain and source at the common source's DC level, 45 mV) and the 30 fF route (cw_vdeg).
* Drive: rfp and rfn together (common mode), each from a 50 ohm source through the bench's 4 pF coupling
* (benches/rf_match.spice), AC 1 V; their DC is vb_rf through gate resistors of gm_stage's RG size
* (res_high_po W=1.41 L=12.5), as in the IP. The joined drains of M1a/M2a (node x) turn the gate drive
* into a current at x, the node where the IM2 current of the square-law pair appears; from there Rb1,
* the C1-R1 high-pass, M3a and the R2 || Rb2, C2 low-pass shape it into vdeg. The drive reaches the gates
* through Cc and Ra (a high-pass near 70 MHz) which the IM2 current never passes (it is made at x from
* the 2.4 GHz tones, where Cc is a short), so the path's response is read as v(vdeg) over the mean
* gate voltage v(ga), v(gb): the band-pass of x to vdeg, times g_m of the pair.
* Prints: lowpass_mhz (upper -3 dB point against the band-pass peak), highpass_mhz (lower -3 dB
* point), peak_gain_db (|v(vdeg)| / gate drive at the peak), z10_db and phase10_deg (gain and phase
* at 10 MHz, the tone spacing), the operating point of the IM2 path: vdeg_v, vx_v, vy_v, and the bias
* levels bias_gen gives it: vb_a_v, vb_3_v, vr2_v.

.include $ROOT/build/xschem/bias_gen.spice

vdd vdd 0 {vdd}

* ---- bias from bias_gen, as im2_core connects it ----
ven en_s 0 {vdd}
ren en_s en 50
xbias en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vb_deg vdd 0 bias_gen
* bias_gen's wire loads as spice/wire_loads.spice estimates them
cwrf vb_rf 0 20f
cwlo vb_lo 0 20f
cwa vb_a 0 20f
cw3 vb_3 0 20f
cwbdeg vb_deg 0 20f
cwvr2 vr2 0 20f
cok bias_ok 0 5f
vpre pre_s 0 dc 0
rpre pre_s pre 50
rpreb vdd pre_b 50

* ---- common-mode drive on the RF gates: 50 ohm sources through the bench's 4 pF; DC from vb_rf ----
vrf rf_s 0 dc 0 ac 1
rrfp rf_s rfsp 50
rrfn rf_s rfsn 50
ccp rfsp rfp 4p
ccn rfsn rfn 4p
xrgp rfp vb_rf 0 sky130_fd_pr__res_high_po W=1.41 L=12.5 mult=1 m=1
xrgn rfn vb_rf 0 sky130_fd_pr__res_high_po W=1.41 L=12.5 mult=1 m=1

xdut rfp rfn vdeg vb_a vb_3 vr2 vr2 pre pre_b vdd 0 im2_injector

* ---- load on vdeg: gm_stage's Mdeg1 and Mdeg2 gates and the route ----
vcs cs 0 dc 0.045
xmdeg1 cs vdeg 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=24 ad='13*4*0.29' as='12*4*0.29' pd='2*13*(4+0.29)' ps='2*12*(4+0.29)' nrd='0.29/96' nrs='0.29/96'
xmdeg2 cs vdeg 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=24 ad='13*4*0.29' as='12*4*0.29' pd='2*13*(4+0.29)' ps='2*12*(4+0.29)' nrd='0.29/96' nrs='0.29/96'
cwdeg vdeg 0 30f

.control
set num_threads=1
op
let vdeg_v = v(vdeg)
let vx_v = v(xdut.x)
let vy_v = v(xdut.y)
echo "vdeg_v = $&vdeg_v"
echo "vx_v = $&vx_v"
echo "vy_v = $&vy_v"
let vb_a_v = v(vb_a)
let vb_3_v = v(vb_3)
let vr2_v = v(vr2)
echo "vb_a_v = $&vb_a_v"
echo "vb_3_v = $&vb_3_v"
echo "vr2_v = $&vr2_v"
ac dec 100 1e5 1e9
let r = v(vdeg) / ((v(xdut.ga) + v(xdut.gb)) / 2)
let h = abs(r)
let hmax = vecmax(h)
let hn = h / hmax
meas ac f_lo when hn=0.70710678 rise=1
meas ac f_hi when hn=0.70710678 fall=1
meas ac h10 find h at=10e6
let ph = 180 / pi * cph(r)
meas ac ph10 find ph at=10e6
let lowpass_mhz = f_hi / 1e6
let highpass_mhz = f_lo / 1e6
let peak_gain_db = db(hmax)
let z10_db = db(h10)
echo "lowpass_mhz = $&lowpass_mhz"
echo "highpass_mhz = $&highpass_mhz"
echo "peak_gain_db = $&peak_gain_db"
echo "z10_db = $&z10_db"
echo "phase10_deg = $&ph10"
.endc
.end
