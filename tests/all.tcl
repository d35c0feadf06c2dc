# Runs every test file in its own interpreter and sums the tcltest counts.
set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0 skipped 0]
set broken {}
foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        lappend broken [file tail $path]
        continue
    }
    dict incr totals passed $passed
    dict incr totals skipped $skipped
    dict incr totals failed $failed
    if {$status && $failed == 0} {
        lappend broken [file tail $path]
    }
}
foreach name $broken {
    puts "test file $name did not finish"
    dict incr totals failed
}
puts "unit tests: [dict get $totals passed] passed, [dict get $totals failed] failed, [dict get $totals skipped] skipped"
exit [expr {[dict get $totals failed] > 0}]
