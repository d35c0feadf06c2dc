// An inverter with its input tied high and an empty ground pin.
module tie(y);
  output y;
  netlist_inv u_tie (
    .A(1'b1),
    .VGND(),
    .Y(y)
  );
endmodule
