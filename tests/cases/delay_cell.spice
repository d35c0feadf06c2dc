* latch stage for the internal node scan
.subckt delay_inner a y vdd vss
m1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
m2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends delay_inner

.subckt delay_case CLK D VGND VPWR
+ Q
X1 D n1 VPWR VGND delay_inner
M5 n2 CLK n1 VGND sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
.subckt delay_hidden a b
r9 a hidden_only 1k
.ends delay_hidden
C1 N2 VGND 1f ; wiring
x2 n2 Q VPWR VGND delay_inner
R1 n3 n2 10
.ends delay_case
