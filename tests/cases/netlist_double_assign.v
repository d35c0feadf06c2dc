// The net y is assigned twice, from a and from b.
module double_assign(a, b, y);
  input a, b;
  output y;
  assign y = a;
  assign y = b;
endmodule
