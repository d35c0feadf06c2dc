// The inverter connection on line 6 never closes its parenthesis.
module unbalanced(a, y);
  input a;
  output y;
  netlist_inv u_inv (
    .A(a,
    .Y(y)
  );
endmodule
