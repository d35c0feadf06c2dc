// The inverter input on line 6 takes a two-bit bus.
module wide_pin(a, y);
  input [1:0] a;
  output y;
  netlist_inv u_inv (
    .A(a),
    .Y(y)
  );
endmodule
