// The inverter output on line 7 goes to a net that is never declared.
module undeclared(a, y);
  input a;
  output y;
  netlist_inv u_inv (
    .A(a),
    .Y(y_int)
  );
  assign y = a;
endmodule
