// The flop on line 6 leaves D unconnected.
module open_input(clk, q);
  input clk;
  output q;
  netlist_dff u_flop (
    .CLK(clk),
    .Q(q)
  );
endmodule
