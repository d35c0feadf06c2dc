// Two wires differ only in case, and ngspice folds case.
module case_clash(a);
  input a;
  wire Net;
  wire net;
endmodule
