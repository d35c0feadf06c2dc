// A wire named gnd would be ground in ngspice.
module ground_clash(a);
  input a;
  wire gnd;
endmodule
