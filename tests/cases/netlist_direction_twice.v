// The port a is declared input and then output.
module direction_twice(a);
  input a;
  output a;
endmodule
