library (release_dw_dfxtp_1) {
  cell (dw_dfxtp_1) { }
}
