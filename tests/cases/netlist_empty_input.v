// The flop on line 6 connects D to nothing.
module empty_input(clk, q);
  input clk;
  output q;
  netlist_dff u_flop (
    .CLK(clk),
    .D(),
    .Q(q)
  );
endmodule
