// tb_wake_seq_reset: the reset test of the wake sequencer, for the RTL (rtl/wake_seq.sv) or the
// synthesised kit-cell netlist (build/logic/wake_seq_syn.v). Run by scripts/logic_bench.py.
//
// The start: every input unknown, and every register unknown as Icarus starts them (4-state variables
// and the kit's flop primitives start at x). The bench first checks that both outputs are then x: if
// either is known, the run did not start from an unknown state and it says so (start_unknown=0), which
// the runner takes as a test that could not run.
//
// Then en is driven high and bias_ok held low (design review, finding R8: a supply ramp with en high
// must reset the sequencer through bias_ok), first with clk still unknown, then with clk stopped low,
// then with clk running at 32 MHz for 8 cycles; the outputs are checked after each step. Last, bias_ok
// rises and the sequence runs for 10 cycles, checked every cycle. Every check counts the outputs that
// are x or z (unknowns) and the known outputs that differ from the value the header's timing gives
// (wrong: pre = 1, ready = 0 in reset; pre = 0, ready = 1 at the end).
//
// Output: UNKNOWN and WRONG lines, one LOGIC_RESULT line of counts, then LOGIC_DONE.

`timescale 1ns / 1ps
`default_nettype none

module tb_wake_seq_reset;

  localparam real HALF_NS = 15.625;  // 32 MHz

  logic clk, en, bias_ok;  // unknown until driven
  wire  pre, ready;

  wake_seq dut (.clk(clk), .en(en), .bias_ok(bias_ok), .pre(pre), .ready(ready));

  int checks = 0, unknowns = 0, wrong = 0;
  bit start_unknown;

  task automatic check(input string where, input logic want_pre, input logic want_ready);
    checks++;
    if ($isunknown(pre)) begin
      unknowns++;
      $display("UNKNOWN t=%0.3f ns %s: pre=%b", $realtime, where, pre);
    end else if (pre !== want_pre) begin
      wrong++;
      $display("WRONG t=%0.3f ns %s: pre=%b, expected %b", $realtime, where, pre, want_pre);
    end
    if ($isunknown(ready)) begin
      unknowns++;
      $display("UNKNOWN t=%0.3f ns %s: ready=%b", $realtime, where, ready);
    end else if (ready !== want_ready) begin
      wrong++;
      $display("WRONG t=%0.3f ns %s: ready=%b, expected %b", $realtime, where, ready, want_ready);
    end
  endtask

  task automatic cycle();
    #(HALF_NS) clk = 1'b1;
    #(HALF_NS) clk = 1'b0;
  endtask

  initial begin : main
    int k;
    clk     = 1'bx;
    en      = 1'bx;
    bias_ok = 1'bx;
    #5.0;
    start_unknown = $isunknown(pre) && $isunknown(ready);
    $display("start: pre=%b ready=%b", pre, ready);

    en      = 1'b1;
    bias_ok = 1'b0;
    #5.0 check("reset, clk unknown", 1'b1, 1'b0);
    clk = 1'b0;
    #5.0 check("reset, clk stopped", 1'b1, 1'b0);
    for (k = 0; k < 8; k++) begin
      cycle();
      check("reset, clk running", 1'b1, 1'b0);
    end

    // Released 5 ns after a falling edge: edge 1 comes 15.625 ns later; the header's timing gives
    // pre = 0 from edge 4 and ready = 1 from edge 6; the check after cycle k sees k edges.
    #5.0 bias_ok = 1'b1;
    for (k = 1; k <= 10; k++) begin
      cycle();
      check("after release", (k >= 4) ? 1'b0 : 1'b1, (k >= 6) ? 1'b1 : 1'b0);
    end

    $display("LOGIC_RESULT kind=reset start_unknown=%0d checks=%0d unknowns=%0d wrong=%0d",
             start_unknown, checks, unknowns, wrong);
    $display("LOGIC_DONE");
    $finish;
  end

endmodule

`default_nettype wire
