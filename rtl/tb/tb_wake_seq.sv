// tb_wake_seq: self-checking bench of the wake sequencer, for the RTL (rtl/wake_seq.sv) or the
// synthesised kit-cell netlist (build/logic/wake_seq_syn.v); both are module wake_seq with the same
// ports, and the bench instantiates it with its shipped parameters. Run by scripts/logic_bench.py.
//
// The reference model is written from the timing that wake_seq's header states, not from its code:
// reset is asynchronous while en or bias_ok is low (pre = 1, ready = 0); once it releases, the model
// counts rising clk edges (edge 1 is the first after the release), pre falls at edge 2 + N_PRE and
// ready rises at edge 2 + N_PRE + N_RDY. The model is a counter; the RTL is a shift register.
//
// A release near a clock edge: a flop whose reset releases inside its recovery or removal window may
// take that edge or not, and RTL cannot say which. The bench therefore treats a release within
// WINDOW_NS of a rising edge, either side, as counting that edge or not: the model then holds two
// counts, c and c + 1, accepts the outputs of either, and keeps the one the outputs choose (they must
// keep to it from then on). WINDOW_NS = 3 ns covers the kit's dfrtp_1 recovery (at most 1.5 ns) and
// removal (at most 2.7 ns) at its slow corner, ss_n40C_1v60, for input slews up to 2.5 ns (read from
// the kit's Liberty). The flops' clock is clk gated by en (the header): en rising while clk is high makes
// a rising edge there, which the model takes as an edge at that time; where en releases the reset, the
// release falls on that edge and may count it or not. Every other release must give exactly the
// header's edges.
//
// Comparisons: twice a clock cycle, 0.111 ns after the falling edge and 1.111 ns before the next rising
// edge (odd offsets, so that no input change of the stimulus, on a 0.25 ns grid from an edge, falls on
// a sample), both outputs against the model, with === (x or z fails). A sample within SETTLE_NS of an
// input change is skipped (the netlist's unit delays); a clock cycle counts as compared when at least
// one of its two samples was made.
//
// Stimulus, at the clock given by +clk_mhz=N (the clk window is 32 to 42 MHz; the bench runs at 32 and at 44 MHz, beyond its fast end): the release swept
// across the clock period in 0.25 ns steps, once by bias_ok (en high) and once by en (bias_ok high);
// enable pulses from 2 ns to 300 cycles, with bias_ok high throughout and with bias_ok following en
// 45.9 ns later as the bias generator does at slow_cold; bias_ok and en dropped for 2 ns, 1.5 and 4
// periods after each edge from 1 to 2 + N_PRE + N_RDY + 3 (before pre falls, between pre and ready,
// after ready); a fixed-seed random walk of both inputs. Input pulses are at least 2 ns, above the kit's
// RESET_B minimum pulse width for sharp edges (at most 0.54 ns at ss_n40C_1v60, slew 0.01 ns).
//
// Output: MISMATCH lines (the first MAX_PRINT), one LOGIC_RESULT line of counts, then LOGIC_DONE.

`timescale 1ns / 1ps
`default_nettype none

module tb_wake_seq;

  // The header's timing, typed in here (the bench does not read the RTL's parameters).
  localparam int N_PRE    = 2;
  localparam int N_RDY    = 2;
  localparam int PRE_EDGE = 2 + N_PRE;          // pre falls at this edge after the release
  localparam int RDY_EDGE = 2 + N_PRE + N_RDY;  // ready rises at this edge

  localparam real WINDOW_NS = 3.0;   // release this close to a rising edge: the edge may count or not
  localparam real SETTLE_NS = 3.0;   // no comparison this soon after an input change
  localparam real STEP_NS   = 0.25;  // phase step of the sweeps and grid of the stimulus
  localparam real OK_LAG_NS = 45.9;  // bias_ok after en at slow_cold (system bench, README results)
  localparam int  SEED      = 1;     // the random walk's fixed seed
  localparam int  N_RANDOM  = 600;   // events of the random walk
  localparam int  MAX_PRINT = 20;    // MISMATCH lines printed; the rest are only counted
  localparam int  C_MAX     = 1000;  // the model's count saturates here

  int  clk_mhz;
  real period_ns;

  // en and bias_ok start unknown and are driven low at 1 ns: a fall of rst_n at time 0 would race the
  // start of the flops' process, and with the clock gated by en no edge would reset them later
  logic clk = 1'b0, en = 1'bx, bias_ok = 1'bx;
  wire  pre, ready;

  wake_seq dut (.clk(clk), .en(en), .bias_ok(bias_ok), .pre(pre), .ready(ready));

  // ---- the reference model -------------------------------------------------------------------------
  bit  m_reset   = 1'b1;    // reset asserted (en or bias_ok low)
  int  c_lo      = 0;       // edges counted since the release: c_lo .. c_hi (two values near an edge)
  int  c_hi      = 0;
  real t_release = -1.0e9;  // time of the last release
  real t_edge    = -1.0e9;  // time of the last rising edge
  real t_change  = -1.0e9;  // time of the last input change

  int cycles = 0, compared_cycles = 0, compares = 0, skipped = 0, failures = 0, ambiguous = 0;
  bit cycle_compared = 1'b0;

  function automatic logic exp_pre(input int c);
    return (c < PRE_EDGE) ? 1'b1 : 1'b0;
  endfunction

  function automatic logic exp_ready(input int c);
    return (c >= RDY_EDGE) ? 1'b1 : 1'b0;
  endfunction

  // Every input change goes through here: the model sees it in the same step as the DUT.
  task automatic drive(input logic e, input logic b);
    bit now_reset;
    now_reset = !(e && b);
    t_change = $realtime;
    if (e && !en && clk === 1'b1) t_edge = $realtime;  // the gated clock rises with en
    if (now_reset && !m_reset) begin
      m_reset = 1'b1;
      c_lo = 0;
      c_hi = 0;
    end else if (!now_reset && m_reset) begin
      m_reset   = 1'b0;
      t_release = $realtime;
      c_lo = 0;
      c_hi = 0;
      if ($realtime - t_edge < WINDOW_NS) begin  // just after an edge: that edge may still count
        c_hi = 1;
        ambiguous++;
      end
    end
    en      = e;
    bias_ok = b;
  endtask

  task automatic model_edge();
    t_edge = $realtime;
    if (!m_reset) begin
      if ($realtime - t_release < WINDOW_NS) begin  // just after the release: this edge may not count
        if (c_lo == 0 && c_hi == 0) ambiguous++;
        if (c_hi < C_MAX) c_hi++;
      end else begin
        if (c_lo < C_MAX) c_lo++;
        if (c_hi < C_MAX) c_hi++;
      end
    end
  endtask

  task automatic sample();
    int c, first, last;
    if ($realtime - t_change < SETTLE_NS) begin
      skipped++;
      return;
    end
    compares++;
    cycle_compared = 1'b1;
    first = -1;
    last  = -1;
    for (c = c_lo; c <= c_hi; c++)
      if (pre === exp_pre(c) && ready === exp_ready(c)) begin
        if (first < 0) first = c;
        last = c;
      end
    if (first < 0) begin
      failures++;
      if (failures <= MAX_PRINT)
        $display("MISMATCH t=%0.3f ns en=%b bias_ok=%b pre=%b ready=%b model edges %0d..%0d expects pre=%b ready=%b",
                 $realtime, en, bias_ok, pre, ready, c_lo, c_hi, exp_pre(c_lo), exp_ready(c_lo));
    end else begin
      c_lo = first;  // keep the counts that the outputs chose
      c_hi = last;
    end
  endtask

  // ---- the clock, its samples and the cycle count ------------------------------------------------
  task automatic run_clock();
    real half;
    half = period_ns / 2.0;
    forever begin
      clk = 1'b1;
      model_edge();
      if (cycles > 0 && cycle_compared) compared_cycles++;  // the cycle that ends at this edge
      cycles++;
      cycle_compared = 1'b0;
      #(half) clk = 1'b0;
      #(0.111) sample();
      #(half - 1.222) sample();
      #(1.111);
    end
  endtask

  task automatic edges(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Reset held, then released by one input at a phase after a rising edge; run to ready and beyond.
  task automatic release_at(input real phase, input bit via_en);
    if (via_en) drive(1'b0, 1'b1);
    else        drive(1'b1, 1'b0);
    edges(2);
    @(posedge clk);
    #(phase) drive(1'b1, 1'b1);
    edges(RDY_EDGE + 2);
    @(posedge clk);
    #(7.0) drive(1'b0, 1'b0);
    edges(2);
  endtask

  task automatic sweep(input bit via_en);
    int k, n;
    n = $rtoi(period_ns / STEP_NS);
    if (n * STEP_NS >= period_ns) n--;
    for (k = 0; k <= n; k++) release_at(k * STEP_NS, via_en);
  endtask

  // en high for width_ns; bias_ok high throughout, or following en by OK_LAG_NS and falling 5 ns after it.
  task automatic en_pulse(input real width_ns, input bit ok_follows);
    @(posedge clk);
    #(7.0);
    if (!ok_follows) begin
      drive(1'b0, 1'b1);
      edges(2);
      @(posedge clk);
      #(7.0) drive(1'b1, 1'b1);
      #(width_ns) drive(1'b0, 1'b1);
      edges(3);
      drive(1'b0, 1'b0);
    end else begin
      drive(1'b1, 1'b0);
      if (width_ns > OK_LAG_NS) begin
        #(OK_LAG_NS) drive(1'b1, 1'b1);
        #(width_ns - OK_LAG_NS) drive(1'b0, 1'b1);
      end else begin
        #(width_ns) drive(1'b0, 1'b0);
      end
      #(5.0) drive(1'b0, 1'b0);
    end
    edges(3);
  endtask

  // Release 7 ns after an edge, then drop one input for width_ns, 9 ns after edge k; release again.
  task automatic drop_after(input int k, input real width_ns, input bit drop_en);
    drive(1'b1, 1'b0);
    edges(2);
    @(posedge clk);
    #(7.0) drive(1'b1, 1'b1);
    edges(k);
    #(9.0);
    if (drop_en) drive(1'b0, 1'b1);
    else         drive(1'b1, 1'b0);
    #(width_ns) drive(1'b1, 1'b1);
    edges(RDY_EDGE + 2);
    @(posedge clk);
    #(7.0) drive(1'b1, 1'b0);
    edges(2);
  endtask

  task automatic random_walk();
    int   seed, i, span, r;
    logic e, b;
    seed = SEED;
    span = $rtoi(10.0 * period_ns / STEP_NS);  // up to 10 periods between changes
    e = en;
    b = bias_ok;
    for (i = 0; i < N_RANDOM; i++) begin
      #(2.0 + STEP_NS * ($unsigned($random(seed)) % span));
      r = $unsigned($random(seed)) % 10;
      if (r < 3)      e = !e;
      else if (r < 8) b = !b;
      else begin
        e = 1'b1;
        b = 1'b1;
      end
      drive(e, b);
    end
  endtask

  // ---- the run -------------------------------------------------------------------------------------
  initial begin : main
    int k, w;
    real widths[3];
    if (!$value$plusargs("clk_mhz=%d", clk_mhz)) $fatal(1, "tb_wake_seq: +clk_mhz=N is required");
    if (clk_mhz < 32 || clk_mhz > 44) $fatal(1, "tb_wake_seq: clk_mhz %0d is outside the bench's range 32-44", clk_mhz);
    period_ns = 1000.0 / clk_mhz;

    #1.0 drive(1'b0, 1'b0);
    fork
      run_clock();
    join_none
    edges(3);

    sweep(1'b0);  // release by bias_ok, en high (the bias generator's start)
    sweep(1'b1);  // release by en, bias_ok high

    en_pulse(2.0, 1'b0);
    en_pulse(5.0, 1'b0);
    en_pulse(10.0, 1'b0);
    for (k = 1; k <= RDY_EDGE + 2; k++) en_pulse(k * period_ns, 1'b0);
    en_pulse(300 * period_ns, 1'b0);
    en_pulse(20.0, 1'b1);
    en_pulse(60.0, 1'b1);
    en_pulse(100.0, 1'b1);
    en_pulse(150.0, 1'b1);
    en_pulse(200.0, 1'b1);
    en_pulse(250.0, 1'b1);
    en_pulse(400.0, 1'b1);
    en_pulse(300 * period_ns, 1'b1);

    widths[0] = 2.0;
    widths[1] = 1.5 * period_ns;
    widths[2] = 4.0 * period_ns;
    for (k = 1; k <= RDY_EDGE + 3; k++)
      for (w = 0; w < 3; w++) begin
        drop_after(k, widths[w], 1'b0);  // bias_ok drops
        drop_after(k, widths[w], 1'b1);  // en drops
      end

    random_walk();
    drive(1'b0, 1'b0);
    edges(3);

    $display("LOGIC_RESULT kind=check clk_mhz=%0d cycles=%0d compared_cycles=%0d compares=%0d skipped=%0d failures=%0d ambiguous_releases=%0d",
             clk_mhz, cycles, compared_cycles, compares, skipped, failures, ambiguous);
    $display("LOGIC_DONE");
    $finish;
  end

endmodule

`default_nettype wire
