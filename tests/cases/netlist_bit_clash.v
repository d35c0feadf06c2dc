// The escaped wire on line 4 has the name of a bit of the bus.
module bit_clash(a);
  input [1:0] a;
  wire \a[1] ;
endmodule
