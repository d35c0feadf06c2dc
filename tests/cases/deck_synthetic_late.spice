.subckt deck_synthetic_late CLK D VGND VNB VPB VPWR Q
* D delayed by 37.3 ps
T1 D VGND dd VGND z0=50 td=37.3p
Rterm dd VGND 50

* latch set while CLK and the delayed D are both high, so late data is captured late
Bq qi VGND V = V(VPWR) * (((V(CLK) > 1.2) && (V(dd) > 1.2)) || (V(fb) > 0.9) ? 1 : 0)
Rf qi fb 1k
Cf fb VGND 1f

* output
Ro qi Q 10k
.ends
