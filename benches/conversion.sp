conversion: voltage conversion gain of pec-im2-mixer, one tone at 2.420 GHz against a 2.400 GHz LO
* Bench conventions (architecture, Bench conventions): the RF and LO come from 50 ohm differential
* sources (two antiphase 25 ohm halves) through the bench's RF match (benches/rf_match.spice); a 50 ohm termination across the RF
* gates; the LO is 3 dBm available, unterminated; 0.5 pF of next stage on each IF output; pre comes
* from a bench source through 50 ohm with 200 ps edges (preset for the first 50 ns, then released).
* The transient starts from the operating point with the preset on; RF and LO start at t = 0; the
* record is the last 100 ns (150-250 ns), two periods of 20 MHz and 242 of 2.42 GHz, so both are
* coherent. At tt it reads cg_db 11.2771, power 9.7476 mW, offset -0.6555 mV and i_m1_ma 2.1300 against
* 11.2784, 9.7492, -0.6556 and 2.1304 with the record of 250-450 ns (design note 37).
* Prints: cg_db = |V_IF(20 MHz)| / |V_gate(2.42 GHz)| (both differential), if_offset_mv (mean
* differential IF over the record, untrimmed), supply power and i_m1_ma, M1's drain current (the mean of
* M1 and M2) from the loads' mean drop over the record: (2 vdd - V_ifp - V_ifn) / (2 RL), RL read from an
* array of bare kit resistors of if_load's unit with 1 V across it at this corner (below). The quad passes all of M1's
* and M2's current to the two loads and nothing else flows there, so the loads' sum is M1 + M2; it reads
* labelled nets only, so it holds once extracted. The headroom (V_DS - V_DSAT, design review
* R2) is the headroom bench's, read from labelled nets (E3): device probes would break once extracted.

.include $ROOT/benches/rf_match.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice

.param pin_dbm=-30
* open-circuit differential amplitude for pin_dbm available from 50 ohm: 2 sqrt(2 * 50 * P)
.param vrf={2*sqrt(2*50*1e-3*pow(10,pin_dbm/10))}
* 3 dBm available from 50 ohm, open circuit: 2 sqrt(2 * 50 * 2 mW) = 0.894 V differential
.param vlo=0.894

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
vpre pre_s 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpre pre_s pre 50

* RF: two antiphase 25 ohm halves
vrfp rfs_p 0 dc 0 sin(0 {vrf/2} 2.42e9)
vrfn rfs_n 0 dc 0 sin(0 {-vrf/2} 2.42e9)
rrfp rfs_p rfa_p 25
rrfn rfs_n rfa_n 25
xmatch rfa_p rfa_n rfp rfn rf_match

* LO: two antiphase 25 ohm halves, unterminated
vlop los_p 0 dc 0 sin(0 {vlo/2} 2.4e9)
vlon los_n 0 dc 0 sin(0 {-vlo/2} 2.4e9)
rlop los_p loa_p 25
rlon los_n loa_n 25
clop loa_p lop 2p
clon loa_n lon 2p

* next stage
cifp ifp 0 0.5p
cifn ifn 0 0.5p

xdut rfp rfn lop lon ifp ifn en pre bias_ok vdd 0 im2_core

* RL's value at this corner: an 8 x 8 series-parallel array of if_load's RL unit (res_high_po W=2.85 L=0.87),
* the same resistance as one RL, 1 V across it. Each string of 8 parallel units (mult=8) takes one draw scaled
* by 1/sqrt(8), and 8 strings in series average 8 draws: its mismatch is 1/8 of one RL's (about 1.9% at
* this size, head and body), so the reading's error is RL1 and RL2's own, about 1.3% of the pair.
vrl rl1 0 1
xrlb1 rl1 rl2 0 sky130_fd_pr__res_high_po W=2.85 L=0.87 mult=8 m=8
xrlb2 rl2 rl3 0 sky130_fd_pr__res_high_po W=2.85 L=0.87 mult=8 m=8
xrlb3 rl3 rl4 0 sky130_fd_pr__res_high_po W=2.85 L=0.87 mult=8 m=8
xrlb4 rl4 rl5 0 sky130_fd_pr__res_high_po W=2.85 L=0.87 mult=8 m=8
xrlb5 rl5 rl6 0 sky130_fd_pr__res_high_po W=2.85 L=0.87 mult=8 m=8
xrlb6 rl6 rl7 0 sky130_fd_pr__res_high_po W=2.85 L=0.87 mult=8 m=8
xrlb7 rl7 rl8 0 sky130_fd_pr__res_high_po W=2.85 L=0.87 mult=8 m=8
xrlb8 rl8 0 0 sky130_fd_pr__res_high_po W=2.85 L=0.87 mult=8 m=8

* Time step at most 10 ps (gear): at tt cg_db 11.10, power 9.352 mW, offset 0.0106 mV, against 11.0986,
* 9.3526 and 0.0105 with 5 ps on the same circuit (design note 31).
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) i(vrl)
tran 10p 250n 0 10p
* DFT over the record, on linearize's uniform grid (the tran step, 10 ps)
linearize v(vdd) v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) i(vrl)
* the record's points from linearize's step (a count written for one step is wrong at another: note 37)
let n1 = length(time) - 1
let n0 = n1 + 1 - floor(100e-9 / (time[1] - time[0]) + 0.5)
let tt = time[n0,n1]
let vif = v(ifp)[n0,n1] - v(ifn)[n0,n1]
let vg = v(rfp)[n0,n1] - v(rfn)[n0,n1]
let w_if = 2*pi*20e6
let w_rf = 2*pi*2.42e9
let if_c = 2*mean(vif*cos(w_if*tt))
let if_s = 2*mean(vif*sin(w_if*tt))
let rf_c = 2*mean(vg*cos(w_rf*tt))
let rf_s = 2*mean(vg*sin(w_rf*tt))
let a_if = sqrt(if_c^2 + if_s^2)
let a_rf = sqrt(rf_c^2 + rf_s^2)
let cg = 20*log10(a_if/a_rf)
let offs = 1e3*mean(vif)
let pwr = -1e3*mean(i(vdd)[n0,n1]*v(vdd)[n0,n1])
let rl = -1/mean(i(vrl)[n0,n1])
let im1 = 1e3*mean(2*v(vdd)[n0,n1] - v(ifp)[n0,n1] - v(ifn)[n0,n1])/(2*rl)
echo "cg_db = $&cg"
echo "if_offset_mv = $&offs"
echo "power_mw = $&pwr"
echo "i_m1_ma = $&im1"
echo "vif_20mhz_mv = $&a_if"
.endc
.end
