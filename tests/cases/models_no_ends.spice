.lib tt
.param corner_factor=1
.subckt nokit_nfet d g s b
m0 d g s b nokit_n
.model nokit_n nmos level=1 vto=0.4 kp=100u
.endl tt
