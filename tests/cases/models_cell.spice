* A cell of stand-in devices
.subckt nokit_buffer A Y VPWR VGND
Xfirst mid A VPWR VGND nokit_inverter
XP Y mid VPWR VPWR NOKIT_PFET w=0.84 l=0.15
xn Y mid VGND VGND nokit_nfet w = 0.42 l = 0.15
.ends nokit_buffer
