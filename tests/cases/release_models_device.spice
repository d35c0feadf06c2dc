* Stand-in device
.subckt nokit_nfet d g s b w=1 l=0.15
m0 d g s b nokit_n w={w} l={l}
.model nokit_n nmos level=1 vto=0.4 kp=100u
.ends nokit_nfet
