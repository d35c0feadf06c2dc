// The part-select on line 5 runs against the declared range.
module reversed_part(a, y);
  input [3:0] a;
  output [1:0] y;
  assign y = a[0:1];
endmodule
