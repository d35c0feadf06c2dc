.subckt side_synthetic_glitch11 CLK D DE VGND VNB VPB VPWR Q
* Each delay is a lossless LTRA line (l times c = td squared, l over c = z0 squared):
* ngspice-45's T line reads freed memory from the second transient of a run on,
* which made a run crash, or take other time steps, depending on the memory layout.
* D delayed by 37.3 ps, DE by 21.1 ps
O1 D VGND dd VGND delay1
.model delay1 ltra r=0 g=0 l=1.865e-09 c=7.46e-13 len=1
Rterm1 dd VGND 50
O2 DE VGND delayed VGND delay2
.model delay2 ltra r=0 g=0 l=1.055e-09 c=4.22e-13 len=1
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
* A falling DE, differentiated, lifts Q by 0.198 V (11% of 1.8 V) for about 200 ps.
Chp DE hp 10f
Rhp hp VGND 5k
Bout qo VGND V = V(qi) + (V(hp) < -0.1 ? 0.198 : 0)
Ro qo Q 10k
.ends
