slope: IM3 slope of pec-im2-mixer at two drive levels 10 dB apart (design review R3), nominal only
* The twotone bench at -15 and -25 dBm available per tone; the post script prints im3_slope_low and
* im3_slope_high (3 for a third-order product) and the iip3 figures of the higher level.
* Bench conventions (architecture): 50 ohm differential sources through the bench's 2 pF, a 50 ohm
* termination across the RF gates, the LO 3 dBm available and unterminated, 0.5 pF of next stage a side,
* pre from a bench source through 50 ohm with 200 ps edges. The transient starts from the operating point
* with the coupling network preset (pre = 1); RF and LO start at t = 0 and pre is released at 50 ns,
* so C1 has charged to the RF-on operating point (5 Rb1 C1 = 50 ns) before it is released.
* The injector's high-pass settles with C1 (Rb1 + R1) = 50 ns after the release, so the record is the
* last 200 ns of 450 ns (two periods of 10 MHz; every product on a 10 MHz bin, odd 5 MHz bins read the
* floor). Each level is two runs with the RF drive inverted (design review R3); the post script
* (python3 -m im2mix.iip3) separates odd and even orders and prints iip3_dbm, the worse side.
* Drive: -15 dBm available per tone from the 50 ohm source (about -16.7 dBm at the gates, which the
* post script reads from the gate record): IM3 stays 30 dB above the floor and well inside the 3:1 region.

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice

.include $ROOT/benches/twotone_ports.spice

vpre pre_s 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpre pre_s pre 50

xdut rfp rfn lop lon ifp ifn en pre bias_ok vdd 0 im2_core

* Time step at most 10 ps, as the two-tone bench (design note 31).
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 10p 450n 0 10p
let vif = v(ifp) - v(ifn)
let vgate = v(rfp) - v(rfn)
wrdata twotone_m15_p.txt vif vgate
alterparam rfsign=-1
reset
tran 10p 450n 0 10p
let vif = v(ifp) - v(ifn)
let vgate = v(rfp) - v(rfn)
wrdata twotone_m15_n.txt vif vgate
alterparam pav_dbm=-25
alterparam rfsign=1
reset
tran 10p 450n 0 10p
let vif = v(ifp) - v(ifn)
let vgate = v(rfp) - v(rfn)
wrdata twotone_m25_p.txt vif vgate
alterparam rfsign=-1
reset
tran 10p 450n 0 10p
let vif = v(ifp) - v(ifn)
let vgate = v(rfp) - v(rfn)
wrdata twotone_m25_n.txt vif vgate
.endc
.end
