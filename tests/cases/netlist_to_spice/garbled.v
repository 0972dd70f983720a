/* A truncated and garbled mapped netlist for the tests of scripts/netlist_to_spice.py: the second
   instance lost its closing bracket and the file ends before endmodule. It must fail. */
module mini(clk, q);
  input clk;
  wire clk;
  output q;
  wire q;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(clk),
    .Y(n1)
  );
  sky130_fd_sc_hd__buf_2 _2_ (
    .A(n1
    .X(q)
