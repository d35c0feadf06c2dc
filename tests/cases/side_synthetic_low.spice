.subckt side_synthetic_low CLK D DE VGND VNB VPB VPWR Q
* Q is held low whatever the inputs do
Rd D VGND 1meg
Rde DE VGND 1meg
Rc CLK VGND 1meg
Ro Q VGND 10k
.ends
