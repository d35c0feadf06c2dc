// The comment on line 4 never closes.
module open_comment(a, y);
  input a;
  /* output y;
  assign y = a;
endmodule
