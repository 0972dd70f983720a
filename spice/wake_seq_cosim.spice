* wake_seq_cosim: the wake sequencer for transients that cannot afford its cells at transistor level
* (the 2.4 GHz system bench). The logic runs in Icarus through ngspice's d_cosim; its two outputs
* leave through kit buffer cells (sky130_fd_sc_hd__buf_2) at transistor level, as in the synthesised
* wake_seq, so the core's pre input sees a real kit driver.
*
* Pins as wake_seq's (clk en bias_ok pre ready vdd vss). The deck includes this file as
* `.include $ROOT/spice/wake_seq_cosim.spice`, with the kit's sky130_fd_sc_hd cells (for buf_2), after
* `make logic` has built build/logic/wake_seq.vvp. signoff copies a file that a deck includes by $ROOT
* into the deck and then replaces the $ROOT in d_cosim's sim_args with a link to the vvp in the run's
* folder; this was seen working both in the deck itself and here (scratch runs of seq_demo).
* The bridges read and drive against global ground and take their levels from the global parameter
* vdd: the subcircuit's vdd pin must be at {vdd} and vss at 0 (as in every bench of this project).
* d_cosim sets its outputs to 0 at the operating point; the logic's reset state (pre = 1) reaches
* pre about 0.3 ns into the transient. One instance a run: the Icarus engine is one library per process.

.subckt wake_seq_cosim clk en bias_ok pre ready vdd vss
* Inputs: one threshold at vdd/2 (in_low = in_high), so no input is ever unknown to the logic (a
* clock edge that passed through an unknown state would count as two rising edges in Verilog), and
* 1 ps delays in place of the bridge's default 1 ns.
abridge_in [clk en bias_ok] [clk_d en_d bias_ok_d] wake_seq_adc
.model wake_seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* The logic: ports in wake_seq's declaration order, inputs (clk en bias_ok) then outputs (pre ready).
acosim [clk_d en_d bias_ok_d] [pre_d ready_d] wake_seq_vvp
.model wake_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_seq.vvp"] delay=1e-12

* Outputs: 200 ps edges (the bridges' default is 1 ns), levels vss..vdd.
abridge_out [pre_d ready_d] [pre_a ready_a] wake_seq_dac
.model wake_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p

* Kit output buffers, as the synthesised netlist has them (pins A VGND VNB VPB VPWR X).
Xbuf_pre   pre_a   vss vss vdd vdd pre   sky130_fd_sc_hd__buf_2
Xbuf_ready ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
.ends wake_seq_cosim
