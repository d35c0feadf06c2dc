library (release_sky130_fd_sc_hd__dfxtp_1) {
  cell (sky130_fd_sc_hd__dfxtp_1) { }
}
