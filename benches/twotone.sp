twotone: two-tone IIP3 of pec-im2-mixer, the IP alone (tones 2.420 and 2.430 GHz, LO 2.400 GHz)
* Bench conventions (architecture): 50 ohm differential sources through the bench's 2 pF, a 50 ohm
* termination across the RF gates, the LO 3 dBm available and unterminated, 0.5 pF of next stage a side,
* pre from a bench source through 50 ohm with 200 ps edges. The transient starts from the operating point
* with the coupling network preset (pre = 1); RF and LO start at t = 0 and pre is released at 50 ns,
* so C1 has charged to the RF-on operating point (5 Rb1 C1 = 50 ns) before it is released.
* The injector's high-pass settles with C1 (Rb1 + R1) = 50 ns after the release; the record is the
* last 200 ns of 350 ns (150-350 ns, from two time constants after the release; two periods of 10 MHz;
* every product on a 10 MHz bin, odd 5 MHz bins read the floor). At tt the pair deck (below) with the
* record of 150-350 ns read IIP3 +7.659 dBm, conventional +5.284, injected vector 1.076 at +32.4 deg (low) and 1.062 at +24.6 deg
* (high), against +7.635, +5.280, 1.084 at +32.4 and 1.070 at +24.1 with 250-450 ns; 100-300 ns read
* +7.27 dBm, not settled (design note 37). Each level is two runs with the RF drive inverted (design review R3); the post script
* (python3 -m im2mix.iip3) separates odd and even orders and prints iip3_dbm, the worse side.
* The IP alone, for the rows that hold its own IIP3 at typical and in each fixed-seed mismatch sample.
* The same deck with the conventional copy beside the IP, for the gain of injection and the injected
* vector at every corner, is benches/twotone_pair.sp (design note 37: the copy doubles a run's time, and
* the mismatch samples judge the IP). At tt this deck reads IIP3 +7.702 dBm against twotone_pair's +7.722, in 7 minutes against 15.
* Drive: -15 dBm available per tone from the 50 ohm source (about -16.7 dBm at the gates, which the
* post script reads from the gate record): IM3 stays 30 dB above the floor and well inside the 3:1 region.

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice

.include $ROOT/benches/twotone_ports.spice

vpre pre_s 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpre pre_s pre 50

xdut rfp rfn lop lon ifp ifn en pre bias_ok vdd 0 im2_core

* Trapezoidal integration, step at most 15 ps: at tt the pair deck (records of 150-350 ns) read IIP3
* +7.722 dBm, conventional +5.297, injected vector 1.078 at +31.8 deg (low) and 1.075 at +24.3 deg (high), against +7.659, +5.284,
* 1.076 at +32.4 and 1.062 at +24.6 with gear at 10 ps, in 15 minutes against 19 with the machine full;
* trapezoidal at 20 ps read +7.36 dBm and was not taken (design note 37). Gear at 10 ps had read within
* 0.06 dB of gear at 5 ps (design note 31).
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
.endc
.end
