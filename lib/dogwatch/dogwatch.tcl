package require Tcl 8.6
package provide dogwatch 0.1

namespace eval dogwatch {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

# The value of an optional key of a job or record, else its default
proc dogwatch::optional {values key {default {}}} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $default
}

foreach part {liberty table spice models pool fit contour ages contours delay characterise check between findings report validate writer netlist verilog path release commands} {
    source [file join $dogwatch::libdir $part.tcl]
}
