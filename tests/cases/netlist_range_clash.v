// The wire on line 4 gives the port a different range.
module range_clash(a);
  input [1:0] a;
  wire [2:0] a;
endmodule
