// Escaped names, selects, concatenations, constants, comments and attributes.
(* top = 1 *)
module \syntax.top (clk, \bus.in , data, out);
  input clk;
  wire clk;
  input [3:0] \bus.in ;
  wire [3:0] \bus.in ;
  input [0:2] data;  /* ascending
                        range */
  wire [0:2] data;
  output [7:0] out;
  wire [7:0] out;
  wire \odd[3] ;  // one bit, brackets in the name
  wire a, b;
  (* keep *)
  wire [1:0] pair;
  wire [7:0] mask;
  wire [3:0] count;
  wire [1:0] low;
  wire [1:0] full;
  assign out[7:4] = \bus.in ;
  assign out[3:2] = 2'b10;
  assign { out[1], out[0] } = { data[2], \odd[3] };
  assign pair = { 2 { a } }, b = 1'h1;
  assign mask = 8'h0f;
  assign count = { 4'd9 };
  assign low = data[0:1];
  assign full = 2'h3;
  netlist_inv \u.inv  (
    .A(\odd[3] ),
    .Y(a)
  );
endmodule
