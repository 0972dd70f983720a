/* A small mapped netlist in the form that Yosys's write_verilog -noattr gives, written for the tests of
   scripts/netlist_to_spice.py: a flop with an asynchronous reset, a bus, a tie cell with one output
   left open, an inverter, a plain assign, and an output buffer. */

module mini(clk, rst_n, q, qb);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  output qb;
  wire qb;
  wire _0_;
  wire [1:0] s;
  sky130_fd_sc_hd__conb_1 _1_ (
    .HI(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(s[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__clkinv_1 _3_ (
    .A(s[0]),
    .Y(s[1])
  );
  // the buffer drives q through a plain assign, as write_verilog leaves some port nets
  sky130_fd_sc_hd__buf_2 \u_buf (
    .A(s[1]),
    .X(_4_)
  );
  wire _4_;
  assign q = _4_;
  assign qb = s[1];
endmodule
