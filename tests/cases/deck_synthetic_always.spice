.subckt deck_synthetic_always CLK D VGND VNB VPB VPWR Q
* first clock edge seen
Bfirst first VGND V = V(VPWR) * ((V(CLK) > 1.2) || (V(firsthold) > 0.9) ? 1 : 0)
Rfirst first firsthold 1k
Cfirst firsthold VGND 1f

* clock low again
Blow low VGND V = V(VPWR) * (((V(firsthold) > 0.9) && (V(CLK) < 0.5)) || (V(lowhold) > 0.9) ? 1 : 0)
Rlow low lowhold 1k
Clow lowhold VGND 1f

* Q set on the second clock edge whatever D does
Bq qi VGND V = V(VPWR) * (((V(lowhold) > 0.9) && (V(CLK) > 1.2)) || (V(fb) > 0.9) ? 1 : 0)
Rf qi fb 1k
Cf fb VGND 1f

* output
Ro qi Q 10k
.ends
