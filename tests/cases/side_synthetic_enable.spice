.subckt side_synthetic_enable CLK D DE VGND VNB VPB VPWR Q
* D delayed by 37.3 ps, DE by 21.1 ps
T1 D VGND dd VGND z0=50 td=37.3p
Rterm1 dd VGND 50
T2 DE VGND delayed VGND z0=50 td=21.1p
Rterm2 delayed VGND 50

* enable mux
Bmux m VGND V = V(delayed) > 0.9 ? V(dd) : V(fb)

* master, tracks the mux while CLK is below half swing
Bsample VGND held I = 0.01 * (V(m) - V(held)) / (1 + exp((V(CLK) - 0.9) / 0.01))
Chold held VGND 1f

* slave, follows the master while CLK is above 1.2 V and keeps its value otherwise
Bq qi VGND V = V(VPWR) * ((V(CLK) > 1.2) ? (V(held) > 0.9 ? 1 : 0) : (V(fb) > 0.9 ? 1 : 0))
Rf qi fb 1k
Cf fb VGND 1f

* output
Ro qi Q 10k
.ends
