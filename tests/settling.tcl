# Clock-to-Q of one point against the time since the storing pulse: the pulse's high
# time, the clock's low time before the capture edge, and a pad on the point, which
# delays the capture edge and the end of the run further.
# Usage: tclsh tests/settling.tcl CELL CORNER KEY SETUP HOLD [-step PS] [-options DICT] [-j N]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwatch

lassign [dogwatch::commands::options $argv {j value step value options value}] values positional
lassign $positional name corner_name key setup hold
if {![string is double -strict $setup] || ![string is double -strict $hold]} {
    puts stderr "usage: tclsh tests/settling.tcl CELL CORNER KEY SETUP HOLD \[-step PS\] \[-options DICT\] \[-j N\]"
    exit 2
}
set simulator [dict create options [dogwatch::commands::option $values options $dogwatch::contour::options]]
if {[dict exists $values step]} {
    dict set simulator time_step [dict get $values step]
}
set cases {{500 1000} {1000 1000} {2000 1000} {4000 1000} {8000 1000} {1000 200}}
set pads {0 1000 3000 6000 12000}

set folder [file join $dogwatch::root build settling $corner_name $name]
file delete -force $folder
set contours [dogwatch::contours::read [file join $dogwatch::root liberty $corner_name $name.contour.csv]]

set jobs {}
foreach work [dogwatch::characterise::cell_jobs $name $corner_name] {
    if {[dict get $work key] ne $key} {
        continue
    }
    set rows [dict get $contours [join [list $name [dict get $work data] [dict get $work related] [dict get $work edges] \
        none [format %g [expr {[dict get $work clock_slew] / 1000.0}]] [format %g [expr {[dict get $work data_slew] / 1000.0}]]] |]]
    set first [lindex $rows 0]
    foreach case $cases {
        lassign $case high low
        set points [lmap pad $pads {list $setup $hold $pad}]
        set run [dict merge $work $simulator [dict create plan {} neighbour {} store_hold $high gap $low points $points \
            cqref [dict get $first cqref_ps] relaxed [dict get $first relaxed_ps]]]
        lappend jobs [dict create id $high.$low kind direct work $run runs [file join $folder runs] results [file join $folder results]]
    }
}
if {[llength $jobs] == 0} {
    puts stderr "unknown contour key $key"
    exit 2
}
set outcome [dogwatch::commands::run_jobs $jobs [dogwatch::commands::workers $values] $folder]

# CLOCK-TO-Q TABLE
set step [expr {[dict exists $simulator time_step] ? "[dict get $simulator time_step] ps" : "the deck's own"}]
puts "clock-to-Q in ps of $name $key at setup $setup ps, hold $hold ps, options {[dict get $simulator options]}, step $step"
puts [format "%-6s %-6s %s" high low "[join [lmap pad $pads {format %9s +$pad}]]"]
set failed 0
foreach case $cases {
    lassign $case high low
    if {[dict get $outcome $high.$low status] ne "ok"} {
        puts "high $high ps, low $low ps failed: [dogwatch::characterise::last_line [dict get $outcome $high.$low output]]"
        set failed 1
        continue
    }
    set direct [dict get [dogwatch::characterise::read_dict [file join $folder results $high.$low.result]] direct]
    set values {}
    foreach run $direct {
        if {[dict get $run class] <= 1} {
            lappend values [format %9.3f [dict get $run cq]]
        } else {
            lappend values [format %9s fails]
        }
    }
    puts [format "%-6s %-6s %s" $high $low [join $values]]
}
exit $failed
