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
  cell (path_dff) {
    area : 20.019;
    /* one } in a comment */
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) {
      direction : output;
      function : "IQ";
      sdf_cond : "D == 1'b1 {";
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
