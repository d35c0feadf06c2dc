.subckt deck_synthetic_glitch CLK D VGND VNB VPB VPWR Q
* D delayed by 37.3 ps
T1 D VGND dd VGND z0=50 td=37.3p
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
* The falling edge of D, differentiated, pulls Q down by about 0.6 V after it was
* stored, a glitch that stays above the 50% threshold.
Chp D hp 10f
Rhp hp VGND 5k
Bout qo VGND V = V(qi) + 0.5 * min(V(hp), 0)
Ro qo Q 10k
.ends
