// A second module follows the first.
module first(a, y);
  input a;
  output y;
  netlist_inv u_inv (.A(a), .Y(y));
endmodule

module second(a, y);
  input a;
  output y;
  assign y = a;
endmodule
