noise: DSB noise figure of pec-im2-mixer, an estimate from .noise at both switch states (frozen LO)
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of this
* clocked circuit is an estimate from .noise, by the specification's two-state method (architecture,
* Model): the LO is frozen at its peak, a side (vb_lo +- 0.447 V through the LO's own 25 ohm), once in
* each switch state.
*  - RF side (the 50 ohm source, gm_stage, im2_injector, bias_gen): each device's IF-node noise at
*    fLO +- fIF is referred to the gates through the frozen gate-to-IF transfer of the same state (.ac),
*    then brought to the IF with the transient conversion gain of that sideband.
*  - IF side (quad, if_load, the LO's source resistance): each device's noise read at fIF.
*  - The source's noise is referred to 290 K, as the definition of F asks; the 50 ohm termination across
*    the gates is noiseless (bench convention); F = total / source, averaged over 1-20 MHz on a linear
*    grid, both states averaged. The post script (python3 -m im2mix.noise) prints nf_dsb_db.
*  - Reported beside it: the IF side averaged over eight LO phases of a half period instead of the two
*    peaks (nf_phase_avg_db), so the quad's noise while both devices of a pair conduct shows.
* Conversion gain per sideband: one transient with the LO running and two small tones, 2.420 GHz (upper
* sideband, 20 MHz IF) and 2.390 GHz (lower, 10 MHz IF), read on a coherent 100 ns record (one period of
* 10 MHz, whole periods of every tone) after 50 ns of settling, at most 10 ps a step (gear); its shape over
* 1-20 MHz follows the frozen transimpedance from the quad's sources to the IF. The transient is nearly all
* of this deck's time (the .noise and .ac runs below take about 20 s). A run of this deck at tt with the
* model's cells, against the former 200 ns record after 100 ns at 5 ps: gains 3.66577 and 3.68035
* against 3.66507 and 3.67893, nf_dsb_db 11.3020 against 11.3024, nf_phase_avg_db 13.0014 against
* 13.0025 (100 ns of settling read the gains to five digits; a 20 ps step moved nf_phase_avg_db by
* 0.04 dB and was not taken).
* Ports as in every bench: 50 ohm differential source through the bench's coupling capacitors, the LO
* 3 dBm available through the same, 0.5 pF of next stage a side, pre low (settled operating point).

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice
.include $ROOT/benches/rf_match.spice

.param pin_dbm=-40
.param vrf={2*sqrt(2*50*1e-3*pow(10,pin_dbm/10))}
.param vlo=0.894

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
vpre pre_s 0 0
rpre pre_s pre 50

* RF: two antiphase 25 ohm halves, two tones (upper and lower sideband) for the transient, AC for .ac
vrfp rf1_p 0 dc 0 ac 0.5 sin(0 {vrf/2} 2.42e9)
vrfp2 rfs_p rf1_p dc 0 sin(0 {vrf/2} 2.39e9)
vrfn rf1_n 0 dc 0 ac -0.5 sin(0 {-vrf/2} 2.42e9)
vrfn2 rfs_n rf1_n dc 0 sin(0 {-vrf/2} 2.39e9)
rrfp rfs_p rfa_p 25
rrfn rfs_n rfa_n 25
xmatch rfa_p rfa_n rfp rfn rf_match

* LO: running through the coupling capacitors for the transient; frozen through rfz (25 ohm, the
* LO's own source resistance) from DC sources for .noise and .ac (rfz is open, 1 Tohm, in the transient)
vlop los_p 0 dc 0 sin(0 {vlo/2} 2.4e9)
vlon los_n 0 dc 0 sin(0 {-vlo/2} 2.4e9)
rlop los_p loa_p 25
rlon los_n loa_n 25
clop loa_p lop 2p
clon loa_n lon 2p
vlfp lfz_p 0 dc 0
vlfn lfz_n 0 dc 0
rfzp lfz_p lop 1e12
rfzn lfz_n lon 1e12

cifp ifp 0 0.5p
cifn ifn 0 0.5p

xdut rfp rfn lop lon ifp ifn en pre bias_ok vdd 0 im2_core
* probe current into the quad's sources for the IF transimpedance (zero except in its .ac)
iqp 0 xdut.dp dc 0 ac 0
iqn 0 xdut.dn dc 0 ac 0

.options method=gear reltol=1e-4
.control
set num_threads=1
set filetype=ascii
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.vb_lo)
* ---- conversion gain per sideband, LO running ----
tran 10p 150n 0 10p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
* the record's points from linearize's step, as in the conversion bench (design note 37)
let n1 = length(time) - 1
let n0 = n1 + 1 - floor(100e-9 / (time[1] - time[0]) + 0.5)
let tt = time[n0,n1]
let vif = v(ifp)[n0,n1] - v(ifn)[n0,n1]
let vg = v(rfp)[n0,n1] - v(rfn)[n0,n1]
let wi1 = 2*pi*20e6
let wi2 = 2*pi*10e6
let wr1 = 2*pi*2.42e9
let wr2 = 2*pi*2.39e9
let ai1 = sqrt((2*mean(vif*cos(wi1*tt)))^2 + (2*mean(vif*sin(wi1*tt)))^2)
let ai2 = sqrt((2*mean(vif*cos(wi2*tt)))^2 + (2*mean(vif*sin(wi2*tt)))^2)
let ar1 = sqrt((2*mean(vg*cos(wr1*tt)))^2 + (2*mean(vg*sin(wr1*tt)))^2)
let ar2 = sqrt((2*mean(vg*cos(wr2*tt)))^2 + (2*mean(vg*sin(wr2*tt)))^2)
let g_usb = ai1/ar1
let g_lsb = ai2/ar2
let gu_db = 20*log10(g_usb)
let gl_db = 20*log10(g_lsb)
echo "cg_usb_db = $&gu_db"
echo "cg_lsb_db = $&gl_db"
echo "g_usb $&g_usb" > conv_gain.txt
echo "g_lsb $&g_lsb" >> conv_gain.txt
* ---- frozen LO around vb_lo, read from the operating point with the LO at rest ----
save all
op
let vbl = v(xdut.vb_lo)
echo "vb_lo_v = $&vbl"
set vbls = "$&vbl"
alter rfzp 25
alter rfzn 25
alter rlop 1e12
alter rlon 1e12
* states: 0 = A (lop high), 1 = B (lon high), both at the LO peak; 2..9 = eight phases of a half period
setplot const
let vb0 = $vbls
let cphs = vector(10)
let cphs[0] = 1
let cphs[1] = -1
let j = 0
while j < 8
  let cphs[j+2] = cos(pi*(j+0.5)/8)
  let j = j + 1
end
let k = 0
while k < 10
  let vhi = vb0 + 0.447*cphs[k]
  let vlw = vb0 - 0.447*cphs[k]
  alter vlfp dc = $&vhi
  alter vlfn dc = $&vlw
  set kk = "$&k"
  noise v(ifp,ifn) vrfp lin 20 1e6 20e6 1
  setplot previous
  set fn = "nif_$kk"
  write $fn
  if k < 2
    noise v(ifp,ifn) vrfp lin 41 2.38e9 2.42e9 1
    setplot previous
    set fn = "nrf_$kk"
    write $fn
    ac lin 41 2.38e9 2.42e9
    let hrf = abs(v(ifp) - v(ifn)) / abs(v(rfp) - v(rfn))
    set fn = "hrf_$kk"
    wrdata $fn hrf
    alter vrfp ac = 0
    alter vrfn ac = 0
    alter iqp ac = 0.5
    alter iqn ac = -0.5
    ac lin 20 1e6 20e6
    let zif = abs(v(ifp) - v(ifn))
    set fn = "zif_$kk"
    wrdata $fn zif
    alter iqp ac = 0
    alter iqn ac = 0
    alter vrfp ac = 0.5
    alter vrfn ac = -0.5
  end
  let k = k + 1
end
.endc
.end
