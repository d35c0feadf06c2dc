* Stand-in for the combined device models, two sections
.lib tt
.param corner_factor=1
.include "corners/tt.spice"
.endl tt

.lib ss
.param corner_factor=0.9
.include "corners/tt.spice"
.endl ss
