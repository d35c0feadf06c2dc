.subckt deck_synthetic_flop CLK D VGND VNB VPB VPWR Q
* Each delay is a lossless LTRA line (l times c = td squared, l over c = z0 squared):
* ngspice-45's T line reads freed memory from the second transient of a run on,
* which made a run crash, or take other time steps, depending on the memory layout.
* D delayed by 37.3 ps
O1 D VGND dd VGND delay1
.model delay1 ltra r=0 g=0 l=1.865e-09 c=7.46e-13 len=1
Rterm dd VGND 50

* master, tracks the delayed D while CLK is below half swing
Bsample VGND held I = 0.01 * (V(dd) - V(held)) / (1 + exp((V(CLK) - 0.9) / 0.01))
Chold held VGND 1f

* slave, set once and held through its feedback
* It waits for CLK at 1.2 V, 2.8 ps after the clock crossing, so Q is still low when
* the deck reads it at the capture time.
Bq qi VGND V = V(VPWR) * (((V(CLK) > 1.2) && (V(held) > 0.9)) || (V(fb) > 0.9) ? 1 : 0)
Rf qi fb 1k
Cf fb VGND 1f

* output
* About 10 ps clock-to-Q, so the 10% push-out stays above the slave's time-step jitter.
Ro qi Q 10k
.ends
