* im2_mixer: the IP. im2_core (the five analog blocks) and the wake sequencer's synthesised kit cells
* (wake_seq, built from rtl/wake_seq.sv by `make logic` into build/spice/wake_seq.spice). A deck
* includes spice/wire_loads.spice, spice/im2_core.spice and build/spice/wake_seq.spice before this file.
* en = 1 is on: it drives bias_gen directly (power-down needs no clock) and resets wake_seq while low.
* clk: 32 MHz at most (the preset lasts a fixed number of clock periods), needed from enable until ready.
.subckt im2_mixer rfp rfn lop lon ifp ifn en clk ready vdd vss
xcore rfp rfn lop lon ifp ifn en pre bias_ok vdd vss im2_core
xseq  clk en bias_ok pre ready vdd vss wake_seq
.ends im2_mixer
