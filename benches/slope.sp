slope: IM3 slope of pec-im2-mixer at two drive levels 10 dB apart (design review R3), nominal only
* The twotone bench at -15 and -25 dBm available per tone; the post script prints im3_slope_low and
* im3_slope_high (3 for a third-order product) and the iip3 figures of the higher level.
* Bench conventions (architecture): 50 ohm differential sources through the bench's 2 pF, a 50 ohm
* termination across the RF gates, the LO 3 dBm available and unterminated, 0.5 pF of next stage a side,
* pre from a bench source through 50 ohm with 200 ps edges. The transient starts from the operating point
* with the coupling network preset (pre = 1); RF and LO start at t = 0 and pre is released at 50 ns,
* so C1 has charged to the RF-on operating point (5 Rb1 C1 = 50 ns) before it is released.
* The injector's high-pass settles with C1 (Rb1 + R1) = 50 ns after the release; the record is the
* last 200 ns of 350 ns (150-350 ns, from two time constants after the release; two periods of 10 MHz;
* every product on a 10 MHz bin, odd 5 MHz bins read the floor). At tt the two-tone bench's record of 150-350 ns reads
* IIP3 +7.659 dBm, conventional +5.284, injected vector 1.076 at +32.4 deg (low) and 1.062 at +24.6 deg
* (high), against +7.635, +5.280, 1.084 at +32.4 and 1.070 at +24.1 with 250-450 ns; 100-300 ns read
* +7.27 dBm, not settled (design note 37). Each level is two runs with the RF drive inverted (design review R3); the post script
* (python3 -m im2mix.iip3) separates odd and even orders and prints iip3_dbm, the worse side.
* Drive: -15 dBm available per tone from the 50 ohm source (about -16.7 dBm at the gates, which the
* post script reads from the gate record): IM3 stays 30 dB above the floor and well inside the 3:1 region.

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice

.include $ROOT/benches/twotone_ports.spice

vpre pre_s 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpre pre_s pre 50

xdut rfp rfn lop lon ifp ifn en pre bias_ok vdd 0 im2_core

* Trapezoidal integration, step at most 15 ps, as the two-tone bench: at tt slopes 2.964 (low) and 2.990
* (high), IIP3 at -15 dBm +7.70 dBm, against 3.114, 3.152 and +7.58 with gear at 10 ps and records of
* 250-450 ns, and 3.00 and 3.04 with gear at 5 ps (sign-off run of 111fef5) (design note 37).
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 15p 350n 0 15p
let vif = v(ifp) - v(ifn)
let vgate = v(rfp) - v(rfn)
wrdata twotone_m15_p.txt vif vgate
alterparam rfsign=-1
reset
tran 15p 350n 0 15p
let vif = v(ifp) - v(ifn)
let vgate = v(rfp) - v(rfn)
wrdata twotone_m15_n.txt vif vgate
alterparam pav_dbm=-25
alterparam rfsign=1
reset
tran 15p 350n 0 15p
let vif = v(ifp) - v(ifn)
let vgate = v(rfp) - v(rfn)
wrdata twotone_m25_p.txt vif vgate
alterparam rfsign=-1
reset
tran 15p 350n 0 15p
let vif = v(ifp) - v(ifn)
let vgate = v(rfp) - v(rfn)
wrdata twotone_m25_n.txt vif vgate
.endc
.end
