library (path_kit) {
  delay_model : table_lookup;
  time_unit : "1ns";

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

}
