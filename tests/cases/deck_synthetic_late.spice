.subckt deck_synthetic_late CLK D VGND VNB VPB VPWR Q
* Each delay is a lossless LTRA line (l times c = td squared, l over c = z0 squared):
* ngspice-45's T line reads freed memory from the second transient of a run on,
* which made a run crash, or take other time steps, depending on the memory layout.
* D delayed by 37.3 ps
O1 D VGND dd VGND delay1
.model delay1 ltra r=0 g=0 l=1.865e-09 c=7.46e-13 len=1
Rterm dd VGND 50

* latch set while CLK and the delayed D are both high, so late data is captured late
Bq qi VGND V = V(VPWR) * (((V(CLK) > 1.2) && (V(dd) > 1.2)) || (V(fb) > 0.9) ? 1 : 0)
Rf qi fb 1k
Cf fb VGND 1f

* output
Ro qi Q 10k
.ends
