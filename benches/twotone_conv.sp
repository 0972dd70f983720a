twotone_conv: two-tone IIP3 of the conventional mixer (no IM2 injection), for comparison with twotone
* The same bench as twotone, on conv_core (spice/conv_core.spice): the same leaf cells with the Mdeg
* gates on bias_gen's fixed vb_deg and no injector. Reported, not a row of the specification.
* Bench conventions (architecture): 50 ohm differential sources through the bench's 2 pF, a 50 ohm
* termination across the RF gates, the LO 3 dBm available and unterminated, 0.5 pF of next stage a side,
* (no preset: there is no injector). The transient starts from the operating point; RF and LO start at
* t = 0. The record is the
* last 200 ns of 450 ns (two periods of 10 MHz; every product on a 10 MHz bin, odd 5 MHz bins read the
* floor). Each level is two runs with the RF drive inverted (design review R3); the post script
* (python3 -m im2mix.iip3) separates odd and even orders and prints iip3_dbm, the worse side.
* Drive: -15 dBm available per tone from the 50 ohm source (about -16.7 dBm at the gates, which the
* post script reads from the gate record): IM3 stays 30 dB above the floor and well inside the 3:1 region.

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/conv_core.spice

.include $ROOT/benches/twotone_ports.spice

xdut rfp rfn lop lon ifp ifn en bias_ok vdd 0 conv_core

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 5p 450n 0 5p
let vif = v(ifp) - v(ifn)
let vgate = v(rfp) - v(rfn)
wrdata twotone_m15_p.txt vif vgate
alterparam rfsign=-1
reset
tran 5p 450n 0 5p
let vif = v(ifp) - v(ifn)
let vgate = v(rfp) - v(rfn)
wrdata twotone_m15_n.txt vif vgate
.endc
.end
