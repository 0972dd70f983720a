model_quad: the quad and load's own IM3, a short block two-tone, for the model of pec-im2-mixer
* The floor term of the model (architecture, Model): quad and if_load alone, the LO running as in the
* two-tone bench (3 dBm available, unterminated, through 2 pF; vb_lo from bias_gen), 0.5 pF of next
* stage a side, driven at the quad's sources dp and dn by M1's stand-in: bench current sources carrying
* M1's operating current i0 and two tones of irf a side (2.420 and 2.430 GHz, antiphase on dn), so
* the IM3 at the IF is the quad's and the load's own. The model refers it to the gate through H1.
* Design review H1: in the IP the quad also carries M1's second-order currents, in phase on dp and dn
* (at f2 - f1, 2 f1, 2 f2 and f1 + f2), which its own second-order action mixes with the tones into the
* IM3 bins. The model runs the deck three times: bare (i2* = 0: the quad and load's own IM3, the floor
* of floor_iip3_dbm), and with M1's second-order currents from its kernels at the tones' level
* (X = irf / H1 at the gate) for D2 = 0 (the conventional mixer) and for the injected D2.
* The transient starts from the operating point; the record is the last 200 ns of 300 ns, at most 5 ps a
* step (gear). Neither was cut (the model's equality runs at tt and fast_cold): 250 ns read every figure
* at tt within 0.04 deg and 0.01 dB but moved floor_phase_deg by +0.19 deg at fast_cold (230 ns: 0.08 deg
* at tt, 220 ns: 0.17 deg); a 10 ps step (gear) moved the quad's IM3 by 0.8 dB, and trapezoidal at 10 ps
* (7 ps) the injected vector's phase by 0.2 deg (0.27 deg).
* Parameters (NAME_params.spice, written by the model): i0, irf (A); the second-order currents drawn
* from dp and dn, each an amplitude (A) and the phase (deg) of its phasor: i2d_a i2d_p (f2 - f1),
* i2a_a i2a_p (2 f1), i2b_a i2b_p (2 f2), i2s_a i2s_p (f1 + f2).
* Writes quad_tran.txt (time vif).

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

* M1's stand-in on each side: its operating current and the two tones (antiphase on dn)
idp1 dp 0 dc {i0} sin({i0} {irf} 2.42e9)
idp2 dp 0 dc 0 sin(0 {irf} 2.43e9)
idn1 dn 0 dc {i0} sin({i0} {-irf} 2.42e9)
idn2 dn 0 dc 0 sin(0 {-irf} 2.43e9)
* M1's second-order currents, in phase on dp and dn (SIN's phase is the phasor's angle plus 90 deg)
i2dp dp 0 dc 0 sin(0 {i2d_a} 10e6 0 0 {i2d_p + 90})
i2dn dn 0 dc 0 sin(0 {i2d_a} 10e6 0 0 {i2d_p + 90})
i2ap dp 0 dc 0 sin(0 {i2a_a} 4.84e9 0 0 {i2a_p + 90})
i2an dn 0 dc 0 sin(0 {i2a_a} 4.84e9 0 0 {i2a_p + 90})
i2bp dp 0 dc 0 sin(0 {i2b_a} 4.86e9 0 0 {i2b_p + 90})
i2bn dn 0 dc 0 sin(0 {i2b_a} 4.86e9 0 0 {i2b_p + 90})
i2sp dp 0 dc 0 sin(0 {i2s_a} 4.85e9 0 0 {i2s_p + 90})
i2sn dn 0 dc 0 sin(0 {i2s_a} 4.85e9 0 0 {i2s_p + 90})

xquad lop lon dp dn ifp ifn vb_lo 0 quad
xload ifp ifn vdd if_load
xbias en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vb_deg vdd 0 bias_gen
xwl 0 0 lop lon dp dn ifp ifn 0 vb_rf vb_lo vb_a vb_3 vb_deg vr2 0 0 0 wire_loads

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
tran 5p 300n 0 5p
let vif = v(ifp) - v(ifn)
wrdata quad_tran.txt vif
.endc
.end
