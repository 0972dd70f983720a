# Timing constraints of the wake sequencer (rtl/wake_seq.sv), for OpenROAD-flow-scripts (sky130hd) and
# for the per-corner timing runs of flow/sta.tcl, which read this same file. Units: ns, pF.

current_design wake_seq

# ---- clock -------------------------------------------------------------------------------------
# clk is a window of 32 to 42 MHz (docs, Blocks: Ports). It is constrained beyond the window's fast end,
# at 1 / 44 MHz = 22.73 ns, so that every clock in the window meets timing.
set clk_period 22.727
create_clock -name clk -period $clk_period [get_ports clk]
# jitter and margin of the bench's clock source: 0.2 ns on setup, 0.05 ns on hold
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---- on-chip variation ---------------------------------------------------------------------------
# 5% early and late, on cell and net delays (the specification's derate for the flow's timing).
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- drivers and loads -------------------------------------------------------------------------
# Every input is driven by a kit buffer's output stage (buf_2) in the IP: en from the user's logic,
# bias_ok from the bias generator's run detector, clk from the bench's clock buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# pre drives im2_core's first kit inverter (an inv_1 input, about 2.4 fF in the kit's Liberty) and the
# estimated 10 fF of wire (spice/wire_loads.spice, cw_pre); ready goes to the user's logic, the same load.
set_load 0.015 [get_ports {pre ready}]

# ---- en and bias_ok: asynchronous resets ---------------------------------------------------------
# rst_n = en & bias_ok resets every flop asynchronously. Both come from outside the clock's domain
# (en from the user, bias_ok from the analog bias generator), so no input delay relative to clk
# describes them; they are referred to clk at zero only so that OpenSTA times paths from them.
# The assertion of the reset needs no timing. Its release is synchronised inside: at release only stage
# 0 has D = 1, stage 1 gives it a period to resolve, so a release inside any flop's recovery window moves
# the sequence by at most one edge, which the wake arithmetic already allows (rtl/wake_seq.sv, header).
# What must hold is that the release reaches every flop within one period of the others: bound the
# port-to-reset-pin delay to 5 ns (a quarter of the period) with set_max_delay, which replaces the
# recovery check on these paths, and drop the removal (hold) check, which asks for a clock relation that
# an asynchronous input does not have.
# en also gates the flops' clock (clk_g = clk & en, rtl/wake_seq.sv), so that a running clock reaches no
# flop in power-down. The same two lines cover OpenSTA's clock-gating checks on that gate: its setup is
# bounded by the 5 ns, and its hold is dropped, because a change of en while clk is high moves clk_g only
# while the flops are in reset: a rise of en comes while bias_ok still holds them (in the IP bias_ok
# comes from the bias generator that en starts, so it is low when en rises), and a fall of en resets them
# itself.
set async_inputs [get_ports {en bias_ok}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---- pre and ready: outputs into the analog core -------------------------------------------------
# Nothing samples them on clk: pre switches the injector's preset through im2_core's kit inverters and
# ready is a status level. The wake budget counts whole clock periods and allows for the
# clock-to-output delay on top of them (rtl/wake_seq.sv, header): the budget keeps that delay, clock
# tree and output buffer included, under half a period (-max), and asks for no hold margin (-min 0).
set_output_delay [expr {0.5 * $clk_period}] -max -clock clk [get_ports {pre ready}]
set_output_delay 0.0 -min -clock clk [get_ports {pre ready}]
