// The inverter on line 5 connects a pin B that the subcircuit lacks.
module unknown_pin(a, y);
  input a;
  output y;
  netlist_inv u_inv (.A(a), .B(a), .Y(y));
endmodule
