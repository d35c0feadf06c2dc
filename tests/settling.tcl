# Clock-to-Q of one point against the time since the storing pulse: the pulse's high
# time, and the low time before the capture edge, which a pad on the point lengthens.
# Usage: tclsh tests/settling.tcl CELL CORNER KEY SETUP HOLD [-j N]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwatch

lassign [dogwatch::commands::options $argv {j value}] values positional
lassign $positional name corner_name key setup hold
if {![string is double -strict $setup] || ![string is double -strict $hold]} {
    puts stderr "usage: tclsh tests/settling.tcl CELL CORNER KEY SETUP HOLD \[-j N\]"
    exit 2
}
set highs {500 1000 2000 4000 8000}
set pads {0 1000 3000 6000 12000}

set cell [dogwatch::characterise::cell_config $name]
set corner [dogwatch::characterise::corner_config $corner_name]
set header [dogwatch::liberty::read [dogwatch::characterise::header_path]]
set conventions [dogwatch::contour::conventions [dict get $header header] 10]
set folder [file join $dogwatch::root build settling $corner_name $name]
file delete -force $folder
set contours [dogwatch::contours::read [file join $dogwatch::root liberty $corner_name $name.contour.csv]]

set jobs {}
foreach work [dogwatch::characterise::contour_jobs $name $cell $corner $conventions] {
    if {[dict get $work key] ne $key} {
        continue
    }
    set rows [dict get $contours [join [list $name [dict get $work data] [dict get $work related] [dict get $work edges] \
        none [format %g [expr {[dict get $work clock_slew] / 1000.0}]] [format %g [expr {[dict get $work data_slew] / 1000.0}]]] |]]
    set first [lindex $rows 0]
    foreach high $highs {
        set points [lmap pad $pads {list $setup $hold $pad}]
        set run [dict merge $work [dict create plan {} neighbour {} store_hold $high points $points \
            cqref [dict get $first cqref_ps] relaxed [dict get $first relaxed_ps]]]
        lappend jobs [dict create id high$high kind direct work $run runs [file join $folder runs] results [file join $folder results]]
    }
}
if {[llength $jobs] == 0} {
    puts stderr "unknown contour key $key"
    exit 2
}
set outcome [dogwatch::commands::run_jobs $jobs [dogwatch::commands::workers $values] $folder]

# CLOCK-TO-Q TABLE
puts "clock-to-Q in ps of $name $key at setup $setup ps, hold $hold ps"
puts [format "%-12s %s" "high \\ pad" [join [lmap pad $pads {format %9s $pad}]]]
set failed 0
foreach high $highs {
    if {[dict get $outcome high$high status] ne "ok"} {
        puts "high $high ps failed: [dogwatch::characterise::last_line [dict get $outcome high$high output]]"
        set failed 1
        continue
    }
    set direct [dict get [dogwatch::characterise::read_dict [file join $folder results high$high.result]] direct]
    puts [format "%-12s %s" $high [join [lmap run $direct {
        expr {[dict get $run class] <= 1 ? [format %9.3f [dict get $run cq]] : [format %9s wrong]}
    }]]]
}
exit $failed
