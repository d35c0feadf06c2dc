.SUBCKT netlist_buf A Y VGND VPWR params: size=1
Xfirst A VGND VGND VPWR VPWR middle netlist_inv
Xsecond middle VGND VGND VPWR VPWR Y netlist_inv
.ENDS netlist_buf
