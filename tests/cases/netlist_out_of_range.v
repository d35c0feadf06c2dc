// The bit-select on line 5 is one past the top of the bus.
module out_of_range(a, y);
  input [3:0] a;
  output [1:0] y;
  assign y = { a[3], a[4] };
endmodule
