// The inverter on line 6 drives a net that is tied low.
module output_tied(a, y);
  input a;
  output y;
  assign y = 1'b0;
  netlist_inv u_inv (.A(a), .Y(y));
endmodule
