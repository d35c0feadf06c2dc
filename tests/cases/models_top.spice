* Stand-in for a combined model file
.lib tt
.param corner_factor=1
.param
+ nokit_vto=0.4
* between continuation lines
+ nokit_kp=100u
.option scale=1.0u
.include "models_devices.spice"
.lib "models_corner.spice" extra
.endl tt

.lib ss
.param corner_factor=0.9
.include "models_absent.spice"
.endl ss
