// The connection of pin A on line 6 closes twice, so the ")" on line 8 closes nothing.
module extra_paren(a, y);
  input a;
  output y;
  netlist_inv u_inv (
    .A(a)),
    .Y(y)
  );
endmodule
