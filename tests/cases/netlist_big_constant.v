// The constant on line 4 needs three bits and is sized for two.
module big_constant(y);
  output [1:0] y;
  assign y = 2'h4;
endmodule
