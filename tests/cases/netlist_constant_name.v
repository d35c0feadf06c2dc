// An escaped wire whose name reads as a constant.
module constant_name(a);
  input a;
  wire \1'b0 ;
endmodule
