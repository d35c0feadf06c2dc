// Alias groups named from either side of the assign.
module alias(early, late);
  output early;
  wire early;
  wire first;
  wire second;
  wire third;
  wire fourth;
  wire inner;
  output late;
  wire late;
  wire outer;
  assign second = first;
  assign third = fourth;
  assign early = outer;
  assign inner = late;
endmodule
