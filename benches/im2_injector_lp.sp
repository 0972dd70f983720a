im2_injector_lp: upper -3 dB frequency of the IM2 path of im2_injector, the block alone
* The block as the IP runs it after wake-up (pre low, pre_b high: preset released), fed from bench
* sources at the bias levels of the IP at tt: vb_a 0.82 V, vb_3 0.87 V, and vr2 1.37 V on both the
* vb_deg and vr2 pins (the IP returns R2 and Rb2 both to bias_gen's regulated vr2). Each comes through a
* resistance that stands for bias_gen's output (an estimate, not a measurement): vb_a and vb_3 about
* 1/g_m of their 1:1 diode replicas, 700 ohm; vr2 the regulator within its band, 200 ohm; with
* bias_gen's 20 fF wire load on each (spice/wire_loads.spice). pre and pre_b come through 50 ohm.
* vdeg is loaded as gm_stage loads it: the gates of Mdeg1 and Mdeg2 (nfet_01v8 W=96 nf=24 L=0.15,
* drain and source at the common source's DC level, 45 mV) and the 30 fF route (cw_vdeg).
* Drive: rfp and rfn together (common mode), each from a 50 ohm source at the RF gates' DC level
* (vb_rf, 0.88 V), AC 1 V. The joined drains of M1a/M2a (node x) turn the gate drive into a current at
* x, the node where the IM2 current of the square-law pair appears; from there Rb1, the C1-R1
* high-pass, M3a and the R2 || Rb2, C2 low-pass shape it into vdeg. The drive reaches the gates
* through Cc and Ra (a high-pass near 70 MHz) which the IM2 current never passes (it is made at x from
* the 2.4 GHz tones, where Cc is a short), so the path's response is read as v(vdeg) over the mean
* gate voltage v(ga), v(gb): the band-pass of x to vdeg, times g_m of the pair.
* Prints: lowpass_mhz (upper -3 dB point against the band-pass peak), highpass_mhz (lower -3 dB
* point), peak_gain_db (|v(vdeg)| / gate drive at the peak), z10_db and phase10_deg (gain and phase
* at 10 MHz, the tone spacing), and the operating point of the IM2 path: vdeg_v, vx_v, vy_v.

vdd vdd 0 {vdd}

* ---- bias pins from bench sources ----
vba vba_s 0 dc 0.82
rba vba_s vb_a 700
cba vb_a 0 20f
vb3 vb3_s 0 dc 0.87
rb3 vb3_s vb_3 700
cb3 vb_3 0 20f
* vr2: bias_gen's regulated node (vdeg target about 1.19 V plus I3a (R2 || Rb2), about 0.18 V), which
* the IP returns both R2 and Rb2 to; the regulator's output impedance within its band, about 200 ohm
vr2s vr2_s 0 dc 1.37
rvr2 vr2_s vr2 200
cvr2 vr2 0 20f
vpre pre_s 0 dc 0
rpre pre_s pre 50
rpreb vdd pre_b 50

* ---- common-mode drive on the RF gates: 50 ohm sources at vb_rf ----
vrf rf_s 0 dc 0.88 ac 1
rrfp rf_s rfp 50
rrfn rf_s rfn 50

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
