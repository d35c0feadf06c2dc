// The concatenation on line 5 never closes.
module open_brace(a, b, y);
  input a, b;
  output [1:0] y;
  assign y = { a, b;
endmodule
