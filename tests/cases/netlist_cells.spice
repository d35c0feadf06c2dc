.subckt netlist_inv A VGND VNB VPB VPWR Y
Xpull_up Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xpull_down Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends netlist_inv

* Transmission-gate flop, master open while CLK is low
.subckt netlist_dff CLK D
+ VGND VNB VPB VPWR
+ Q Q_N
* CLOCK
Xclock_bar CLK VGND VNB VPB VPWR clock_bar netlist_inv
Xclock_buf clock_bar VGND VNB VPB VPWR clock_buf netlist_inv

* MASTER LATCH
Xmaster_pass_n D clock_bar master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_pass_p D clock_buf master VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmaster_inv master VGND VNB VPB VPWR master_bar netlist_inv
Xmaster_keep_inv master_bar VGND VNB VPB VPWR master_keep netlist_inv
Xmaster_keep_n master_keep clock_buf master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_keep_p master_keep clock_bar master VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* SLAVE LATCH
Xslave_pass_n master_bar clock_buf slave VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_pass_p master_bar clock_bar slave VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xslave_inv slave VGND VNB VPB VPWR Q netlist_inv
Xslave_keep_inv Q VGND VNB VPB VPWR slave_keep netlist_inv
Xslave_keep_n slave_keep clock_bar slave VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_keep_p slave_keep clock_buf slave VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* OUTPUT
Xoutput_inv Q VGND VNB VPB VPWR Q_N netlist_inv
.ends netlist_dff
