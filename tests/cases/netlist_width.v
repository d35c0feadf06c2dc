// The assign on line 6 puts three bits on two.
module width(a, y);
  input [2:0] a;
  output [1:0] y;
  assign y[1:0] = a[1:0];
  assign y = a;
endmodule
