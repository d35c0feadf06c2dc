// The header port on line 2 has no direction.
module undirected_port(a, y);
  input a;
  wire y;
  assign y = a;
endmodule
