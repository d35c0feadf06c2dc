// The two inverters become the same SPICE instance name.
module instance_clash(a, y, z);
  input a;
  output y, z;
  netlist_inv \u.1  (.A(a), .Y(y));
  netlist_inv u_1 (.A(a), .Y(z));
endmodule
