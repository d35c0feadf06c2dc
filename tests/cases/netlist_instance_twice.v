// The instance name u_inv is used twice.
module instance_twice(a, y, z);
  input a;
  output y, z;
  netlist_inv u_inv (.A(a), .Y(y));
  netlist_inv u_inv (.A(a), .Y(z));
endmodule
