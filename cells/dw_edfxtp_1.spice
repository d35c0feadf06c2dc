* Diffusion per device side: area w*0.29 and perimeter 2*(w+0.29) where contacted,
* w*0.21 and 2*(w+0.21) on the uncontacted node shared inside a series stack
.subckt dw_edfxtp_1 CLK D DE VGND VNB VPB VPWR Q
* CLOCK BUFFERS
Xclock_bar_p clk_bar CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xclock_bar_n clk_bar CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclock_buf_p clk_buf clk_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclock_buf_n clk_buf clk_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ENABLE
Xenable_bar_p de_bar DE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xenable_bar_n de_bar DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT MUX
* An and-or-invert gate gives d_bar = !(D & DE | Q & !DE) with Q taken from slave_bar. Its
* pull-up is two hvt devices in series, so they are drawn wider to shorten the setup of a
* falling D. Because de_bar lags DE, a DE edge with D equal to Q can lift d_bar by about 0.4 V
* for a moment, too briefly to disturb the master.
Xmux_data_p d_bar D mux_up VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmux_select_p d_bar DE mux_up VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmux_keep_p mux_up slave_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmux_deselect_p mux_up de_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmux_data_n d_bar D mux_data_down VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1344 pd=1.86 ps=1.7
Xmux_select_n mux_data_down DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1344 as=0.1856 pd=1.7 ps=1.86
Xmux_keep_n d_bar slave_bar mux_keep_down VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1344 pd=1.86 ps=1.7
Xmux_deselect_n mux_keep_down de_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1344 as=0.1856 pd=1.7 ps=1.86

* MASTER LATCH
* The master input stack puts its data devices next to the output and its clock
* devices at the rails, so the master follows the mux quickly and setup stays short.
Xmaster_clock_p master_up clk_buf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58
Xmaster_data_p master d_bar master_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42
Xmaster_data_n master d_bar master_down VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1344 pd=1.86 ps=1.7
Xmaster_clock_n master_down clk_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1344 as=0.1856 pd=1.7 ps=1.86
Xmaster_keep_p master_bar master VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_keep_n master_bar master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_hold_data_p master_hold_up master_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42
Xmaster_hold_clock_p master clk_bar master_hold_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26
Xmaster_hold_clock_n master clk_buf master_hold_down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26
Xmaster_hold_data_n master_hold_down master_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42

* SLAVE LATCH
Xslave_data_p slave_up master VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1344 as=0.1856 pd=1.7 ps=1.86
Xslave_clock_p slave clk_bar slave_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1344 pd=1.86 ps=1.7
Xslave_clock_n slave clk_buf slave_down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26
Xslave_data_n slave_down master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42
Xslave_keep_p slave_bar slave VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_keep_n slave_bar slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_hold_data_p slave_hold_up slave_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42
Xslave_hold_clock_p slave clk_buf slave_hold_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26
Xslave_hold_clock_n slave clk_bar slave_hold_down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26
Xslave_hold_data_n slave_hold_down slave_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42

* OUTPUT
Xoutput_p Q slave VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
Xoutput_n Q slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
.ends dw_edfxtp_1
