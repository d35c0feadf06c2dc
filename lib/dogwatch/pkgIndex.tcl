package ifneeded dogwatch 0.1 [list source [file join $dir dogwatch.tcl]]
