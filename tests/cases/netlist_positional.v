// The inverter on line 5 connects by position.
module positional(a, y);
  input a;
  output y;
  netlist_inv u_inv (a, y);
endmodule
