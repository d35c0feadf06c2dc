.subckt side_synthetic_high CLK D DE VGND VNB VPB VPWR Q
* Q is held high whatever the inputs do
Rd D VGND 1meg
Rde DE VGND 1meg
Rc CLK VGND 1meg
Ro Q VPWR 10k
.ends
