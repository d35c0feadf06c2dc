library (path_kit) {
  delay_model : table_lookup;
  cell (path_dff) {
    area : 20.019;
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
