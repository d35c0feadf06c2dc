// Inverter into a flop, with a bus, an alias, a tie and an open output.
module small(clk, din, q, y);
  input clk;
  wire clk;
  input [1:0] din;
  wire [1:0] din;
  output [1:0] q;
  wire [1:0] q;
  output y;
  wire y;
  wire din_n;
  netlist_inv u_inv (
    .A(din[1]),
    .Y(din_n)
  );
  netlist_dff u_flop (
    .CLK(clk),
    .D(din_n),
    .Q(q[0]),
    .Q_N()
  );
  assign q[1] = 1'b0;
  assign y = q[0];
endmodule
