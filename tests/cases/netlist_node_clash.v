// The escaped wire on line 5 becomes the same node as bit 0 of count.
module node_clash(count);
  output [1:0] count;
  wire [1:0] count;
  wire \count_0_ ;
endmodule
