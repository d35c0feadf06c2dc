// The module ends without endmodule.
module no_end(a, y);
  input a;
  output y;
  netlist_inv u_inv (
    .A(a),
    .Y(y)
  );
