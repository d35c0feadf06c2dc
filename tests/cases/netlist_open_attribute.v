// The attribute on line 4 never closes.
module open_attribute(a, y);
  input a;
  (* keep
  output y;
  assign y = a;
endmodule
