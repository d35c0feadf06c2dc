library (path_kit) {
  delay_model : table_lookup;
  cell (path_dff) {
    area : 20.019;
    /* ff group follows
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
