// The assign on line 4 ties a net to x.
module x_constant(y);
  output [1:0] y;
  assign y = 2'b0x;
endmodule
