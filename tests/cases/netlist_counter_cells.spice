* Port lists of the kit cells in the counter, as signoff extract signoff/kit.toml writes them
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__a21oi_1
.subckt sky130_fd_sc_hd__a41oi_1 A1 A2 A3 A4 B1 VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__a41oi_1
.subckt sky130_fd_sc_hd__and3_1 A B C VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__and3_1
.subckt sky130_fd_sc_hd__and4_1 A B C D VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__and4_1
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__nor2_1
.subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__nor3_1
.subckt sky130_fd_sc_hd__o21a_1 A1 A2 B1 VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__o21a_1
