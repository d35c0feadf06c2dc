* Stand-in devices, binned models at the end
.subckt nokit_nfet d g s b w=1 l=0.15
mnokit d g s b nokit_n__model w={w} l={l}
.ends nokit_nfet

.subckt nokit_pfet d g s b w=1 l=0.15
m0 d g s b nokit_p__model
+ w={w} l={l}
.ends nokit_pfet

.subckt nokit_nfet_unused d g s b w=1 l=0.15
m0 d g s b nokit_n_local w={w} l={l}
.model nokit_n_local nmos level=1 vto=0.5 kp=90u
.ends nokit_nfet_unused

.subckt nokit_inverter a y vdd vss
xp y a vdd vdd nokit_pfet w=0.84
xn y a vss vss nokit_nfet w=0.42
.ends nokit_inverter

.subckt nokit_broken d g s b
m0 d g s b nokit_absent
.ends nokit_broken

.model nokit_n__model.0 nmos level=1 vto={nokit_vto} kp={nokit_kp}
.model nokit_n__model.1 nmos level=1 vto={nokit_vto} kp={nokit_kp}
.model nokit_n__model_other nmos level=1 vto=0.6 kp=80u
.model nokit_p__model.0 pmos level=1 vto=-0.4 kp=40u
