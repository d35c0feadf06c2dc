* Stand-in for a file of corner sections
.lib extra
.param nokit_extra=1
.endl extra
