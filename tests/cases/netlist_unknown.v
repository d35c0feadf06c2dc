// Behavioural code is not read, so the reg on line 5 fails.
module unknown(clk, d, q);
  input clk, d;
  output q;
  reg q;
  always @(posedge clk) q <= d;
endmodule
