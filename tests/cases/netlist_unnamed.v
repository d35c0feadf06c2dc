// The inverter on line 5 has no instance name.
module unnamed(a, y);
  input a;
  output y;
  netlist_inv (.A(a), .Y(y));
endmodule
