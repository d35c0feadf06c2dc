# Runs every test file in its own interpreter, one a core, and sums the tcltest counts.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch

set files [lsort [glob -directory $here *.test]]
set jobs {}
foreach path $files {
    lappend jobs [dict create id [file tail $path] command [list [info nameofexecutable] $path]]
}
set outcome [dogwatch::pool::run $jobs [dogwatch::pool::cores]]

set totals [dict create passed 0 failed 0 skipped 0]
set broken {}
foreach path $files {
    set name [file tail $path]
    set output [dict get $outcome $name output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        lappend broken $name
        continue
    }
    dict incr totals passed $passed
    dict incr totals skipped $skipped
    dict incr totals failed $failed
    if {[dict get $outcome $name status] ne "ok" && $failed == 0} {
        lappend broken $name
    }
}
foreach name $broken {
    puts "test file $name did not finish"
    dict incr totals failed
}
puts "unit tests: [dict get $totals passed] passed, [dict get $totals failed] failed, [dict get $totals skipped] skipped"
exit [expr {[dict get $totals failed] > 0}]
