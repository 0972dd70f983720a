* im2_mixer: the IP. im2_core (the five analog blocks) and the wake sequencer's synthesised kit cells
* (wake_seq, built from rtl/wake_seq.sv by `make logic` into build/spice/wake_seq.spice). A deck
* includes spice/wire_loads.spice, spice/im2_core.spice and build/spice/wake_seq.spice before this file.
* en = 1 is on: it drives bias_gen directly (power-down needs no clock) and resets wake_seq while low.
* en may fall at any time: bias_gen pulls bias_ok low about 2 ns after en falls (1.99 ns at slow_cold,
* drawn blocks extracted, the system bench in the CI run of c1c6fe7), so an enable after en
* has been low longer than that waits for a fresh bias_ok and a whole preset (the system bench's
* re-enable deck: en low 12, 22 and 32 ns).
* clk: 32 to 42 MHz, needed from enable until ready; it may run or stop in power-down (wake_seq gates it
* with en, so no flop sees it while en is low). The window's minimum is from the wake (pre falls at most
* 50 ns + 4 periods after enable), the maximum from the preset (3 periods, less the first flop's removal
* time of up to 2.7 ns, >= 5 Rb1 C1, 68 ns at slow_hot).
.subckt im2_mixer rfp rfn lop lon ifp ifn en clk ready vdd vss
xcore rfp rfn lop lon ifp ifn en pre bias_ok vdd vss im2_core
xseq  clk en bias_ok pre ready vdd vss wake_seq
.ends im2_mixer
