// The net y is assigned twice from the same net.
module same_assign(a, y);
  input a;
  output y;
  assign y = a;
  assign y = a;
endmodule
