.lib tt
.param corner_factor=1
.include "models_devices.spice"
