// wake_seq: the wake sequencer of pec-im2-mixer.
//
// After enable, holds the injector's coupling network preset (pre = 1 shorts R1) until the bias is up
// and C1 has charged, then releases it (pre falls) and, once the release has settled, raises ready.
//
// Reset: asynchronous, active while en or bias_ok is low (pre = 1, ready = 0). bias_ok comes from the
// bias generator's start-up circuit, so a supply ramp with en high also starts the sequence from reset
// (design review, finding R8). The bias generator pulls bias_ok low with its power-down, about 2 ns
// after en falls (1.99 ns at slow_cold: transistors, drawn blocks extracted, the system bench in the CI
// run of c1c6fe7), and raises it only once its core runs again: so
// every enable, after a power-down of any length, waits for a fresh bias_ok, and the preset lasts at
// least (1 + N_PRE) T after it. Release of the reset is synchronised to clk by the first two stages of
// a thermometer shift register; every stage is reset, and both outputs come from a single flop each,
// so neither can glitch. When the reset releases, only stage 0 has D = 1, so only it can see the release
// inside its recovery window; stage 1 gives it a period to resolve. Either way the count moves by at
// most one edge, which the timing below already allows for.
//
// Clock: the flops are clocked by clk gated with en (clk_g = clk & en), so a clock that keeps running in
// power-down reaches no flop: a dfrtp_1's own clock inverters switch at every edge even while it is held
// in reset (without the gate, microamps at 42 MHz against the power-down row's 1 uA). As en
// rises with clk high, the gate makes a rising edge; in the IP bias_ok is low then (it falls with en, as
// above), so that edge comes while every flop is held in reset. Where en itself releases the reset
// (bias_ok already high: in the IP only after en pulses low for less than bias_ok's fall), the edge falls
// at the release and may count or not, as with a release inside a flop's recovery window. A fall of en
// never makes a rising edge.
//
// Timing, in edges of clk after the reset releases (edge 1 is the first rising edge after release):
//   edge 2             the two-flop synchroniser releases (wake_q[1] = 1)
//   edge 2 + N_PRE     pre falls  (wake_q[N_PRE + 1] = 1)
//   edge 2 + N_PRE + N_RDY  ready rises
//
// How N_PRE and N_RDY follow from the wake-up times (pec-im2-mixer: architecture, section Budgets, wake
// at slow_cold): bias_ok rises at most 50 ns after enable at slow_cold; the first edge after it comes at
// most one period T = 31.25 ns (32 MHz) later. So pre falls at most 50 + (2 + N_PRE) T after enable,
// which must be <= 175 ns: N_PRE <= 2 (at exactly the latest phase, pre falls 175 ns plus the cells'
// delay from clk's pin to pre (the clock gate and a flop) after enable, 0.87 ns at slow_cold in a
// transistor run of its kit cells (the system bench at the latest phase, clk's and pre's 0.9 V crossings), and
// up to a recovery time, at most 1.5 ns at the kit's slow corner, where bias_ok rises just before an edge).
// The preset lasts at least (1 + N_PRE) T after bias_ok less the first flop's removal time (a release just
// after an edge, inside the removal window, may let that edge count: up to 2.72 ns in the kit's Liberty
// at ss, -40 C, 1.60 V with 2.5 ns edges), which must cover five time constants of Rb1 C1 (50 ns in the plan; 68 ns at slow_hot as drawn):
// N_PRE >= 1; N_PRE = 2 gives 94 ns. ready rises at most 50 + (2 + N_PRE + N_RDY) T after enable, which
// must be <= 250 ns: N_RDY <= 2; N_RDY = 2 gives 237.5 ns at the latest phase and leaves the IF at least
// 2 T = 62.5 ns after the release to settle.
// clk is a window, 32 to 42 MHz: a slower clock delays pre past 175 ns; a faster one cuts the preset
// (3 periods less the removal time) below 5 Rb1 C1, which is 68 ns at slow_hot (Rb1 5.83 kohm, C1 2.33 pF):
// 3 periods at 42 MHz are 71.4 ns (0.7 ns spare after 2.72 ns of removal time), at 44 MHz 68.2 ns, which
// leaves no room for it. clk's edges must be 2.5 ns or faster (slower edges lengthen the removal time). Another
// frequency needs N_PRE and N_RDY worked out again from these times in ns.

`timescale 1ns / 1ps
`default_nettype none

module wake_seq #(
    parameter int N_PRE = 2,  // clock periods of preset after the synchroniser releases
    parameter int N_RDY = 2   // clock periods from the release of pre to ready
) (
    input  wire clk,      // bench clock, 32 to 42 MHz
    input  wire en,       // 1 = on; low resets the sequence
    input  wire bias_ok,  // 1 once the bias generator's core runs; low resets the sequence
    output wire pre,      // 1 = coupling network preset (R1 shorted)
    output wire ready     // 1 = network released and settled
);

  localparam int LAST = N_PRE + N_RDY + 1;  // index of the stage that raises ready

  wire rst_n = en & bias_ok;
  wire clk_g = clk & en;  // the flops' clock: static while en is low

  // Thermometer: stage k is 1 from edge k + 1 after release. Stages 0 and 1 are the synchroniser.
  logic [LAST:0] wake_q;

  always_ff @(posedge clk_g or negedge rst_n) begin
    if (!rst_n) wake_q <= '0;
    else wake_q <= {wake_q[LAST-1:0], 1'b1};
  end

  assign pre   = ~wake_q[N_PRE+1];
  assign ready = wake_q[LAST];

endmodule

`default_nettype wire
