.lib tt
.param corner_factor=1
m0 d g s b nokit_n
.ends nokit_nfet
.endl tt
