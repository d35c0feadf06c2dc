// The inverter outputs meet through the assign on line 8.
module two_drivers(a, y);
  input a;
  output y;
  wire other;
  netlist_inv u_first (.A(a), .Y(y));
  netlist_inv u_second (.A(a), .Y(other));
  assign other = y;
endmodule
