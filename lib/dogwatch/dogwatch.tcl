package require Tcl 8.6
package provide dogwatch 0.1

namespace eval dogwatch {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

foreach part {liberty table spice pool fit contour contours delay characterise check between findings report validate writer netlist verilog path release commands} {
    source [file join $dogwatch::libdir $part.tcl]
}
