library (path_kit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell ("path_and2") {
    area : 6.256;
    pin (A) { direction : input; capacitance : 0.0015; }
    pin (B) { direction : input; capacitance : 0.0016; }
    pin (X) {
      direction : output;
      function : "(A&B)";
    }
  }

  cell (path_inv) {
    area : 3.754;
    pin (A) { direction : input; capacitance : 0.0023; }
    pin (Y) {
      direction : output;
      function : "(!A)";
    }
  }
}
