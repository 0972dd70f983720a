model_quad_y: the quad's input admittance at dp, LO-averaged, for the model of pec-im2-mixer
* Design review H1: M1's drain is loaded by the quad's input admittance Y_q(w), not held. The quad, if_load
* and bias_gen as in the quad deck (benches/model/quad.sp: the LO running as in the two-tone bench, 0.5 pF
* of next stage a side), driven at dp and dn by bench current sources carrying M1's operating current i0
* and small tones of iy each: antiphase on dp and dn at the frequencies where M1's odd-order currents
* are (the RF tones and their IM3, 2.41-2.50 GHz), in phase where its even-order ones are (the IM2
* products: 5-35 MHz and 4.845-4.925 GHz). The model reads Y_q = -I / V_dp (the tone drawn from dp
* against dp's phasor, the half-difference of dp and dn antiphase, the mean in phase) at each tone: the
* LO-averaged admittance. Every tone sits at its own offset from a multiple of the LO (antiphase tones at
* multiples of 10 MHz above 2.4 GHz, in-phase ones at odd multiples of 5 MHz above 0 and 4.8 GHz), so
* no tone's image through the LO, nor a second-order product of two tones, lands on another tone.
* The transient starts from the operating point; the record is the last 200 ns of 300 ns, at most 10 ps a
* step, trapezoidal (5 ps with gear before: the model's equality run at tt moved no figure by more than
* 0.02 deg or 0.01 dB, Y_q at 2.42 GHz by 0.15 %). The 100 ns of settling stay: the in-phase tones near
* DC are still settling at 250 ns (records cut at 250 ns read Y_q at 10 MHz 4 % higher and moved the
* model's IIP3 by 0.14 dB, at 290 ns the injected vector's phase by 0.07 deg).
* Parameters (NAME_params.spice, written by the model): i0, iy (A).
* Writes quad_y.txt (time vdp vdn).

.include $ROOT/spice/wire_loads.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
.param vlo=0.894

vlop los_p 0 dc 0 sin(0 {vlo/2} 2.4e9)
vlon los_n 0 dc 0 sin(0 {-vlo/2} 2.4e9)
rlop los_p loa_p 25
rlon los_n loa_n 25
clop loa_p lop 2p
clon loa_n lon 2p
cifp ifp 0 0.5p
cifn ifn 0 0.5p

* M1's stand-in on each side: its operating current
idp0 dp 0 dc {i0}
idn0 dn 0 dc {i0}
* the small tones (I drawn from the node)
iydp10 dp 0 dc 0 sin(0 {iy} 2410e6)
iydn10 dn 0 dc 0 sin(0 {-iy} 2410e6)
iydp20 dp 0 dc 0 sin(0 {iy} 2420e6)
iydn20 dn 0 dc 0 sin(0 {-iy} 2420e6)
iydp30 dp 0 dc 0 sin(0 {iy} 2430e6)
iydn30 dn 0 dc 0 sin(0 {-iy} 2430e6)
iydp40 dp 0 dc 0 sin(0 {iy} 2440e6)
iydn40 dn 0 dc 0 sin(0 {-iy} 2440e6)
iydp50 dp 0 dc 0 sin(0 {iy} 2450e6)
iydn50 dn 0 dc 0 sin(0 {-iy} 2450e6)
iydp70 dp 0 dc 0 sin(0 {iy} 2470e6)
iydn70 dn 0 dc 0 sin(0 {-iy} 2470e6)
iydp100 dp 0 dc 0 sin(0 {iy} 2500e6)
iydn100 dn 0 dc 0 sin(0 {-iy} 2500e6)
iyp5 dp 0 dc 0 sin(0 {iy} 5e6)
iyn5 dn 0 dc 0 sin(0 {iy} 5e6)
iyp15 dp 0 dc 0 sin(0 {iy} 15e6)
iyn15 dn 0 dc 0 sin(0 {iy} 15e6)
iyp25 dp 0 dc 0 sin(0 {iy} 25e6)
iyn25 dn 0 dc 0 sin(0 {iy} 25e6)
iyp35 dp 0 dc 0 sin(0 {iy} 35e6)
iyn35 dn 0 dc 0 sin(0 {iy} 35e6)
iyp4845 dp 0 dc 0 sin(0 {iy} 4845e6)
iyn4845 dn 0 dc 0 sin(0 {iy} 4845e6)
iyp4855 dp 0 dc 0 sin(0 {iy} 4855e6)
iyn4855 dn 0 dc 0 sin(0 {iy} 4855e6)
iyp4865 dp 0 dc 0 sin(0 {iy} 4865e6)
iyn4865 dn 0 dc 0 sin(0 {iy} 4865e6)
iyp4885 dp 0 dc 0 sin(0 {iy} 4885e6)
iyn4885 dn 0 dc 0 sin(0 {iy} 4885e6)
iyp4925 dp 0 dc 0 sin(0 {iy} 4925e6)
iyn4925 dn 0 dc 0 sin(0 {iy} 4925e6)

xquad lop lon dp dn ifp ifn vb_lo 0 quad
xload ifp ifn vdd if_load
xbias en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vb_deg vdd 0 bias_gen
xwl 0 0 lop lon dp dn ifp ifn 0 vb_rf vb_lo vb_a vb_3 vb_deg vr2 0 0 0 wire_loads

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dp) v(dn)
tran 10p 300n 0 10p
let vdp = v(dp)
let vdn = v(dn)
wrdata quad_y.txt vdp vdn
.endc
.end
