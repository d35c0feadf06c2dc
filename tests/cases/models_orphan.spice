.lib tt
* the first statement of the section is lost
+ nokit_vto=0.4
.param corner_factor=1
.endl tt
