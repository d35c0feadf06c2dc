# Traces contours of one cell at the standard time step and at half of it, and prints how
# far each traced point moves. Usage: tclsh tests/timestep.tcl CELL CORNER KEY ...
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwatch

lassign $argv name corner_name
set keys [lrange $argv 2 end]
if {[llength $keys] == 0} {
    puts stderr "usage: tclsh tests/timestep.tcl CELL CORNER KEY ..."
    exit 2
}
set cell [dogwatch::characterise::cell_config $name]
set corner [dogwatch::characterise::corner_config $corner_name]
set header [dogwatch::liberty::read [dogwatch::characterise::header_path]]
set conventions [dogwatch::contour::conventions [dict get $header header] 10]
set folder [file join $dogwatch::root build timestep $corner_name $name]
file delete -force $folder
set coarse $dogwatch::contour::time_step
set fine [expr {$coarse / 2.0}]

set jobs {}
foreach work [dogwatch::characterise::contour_jobs $name $cell $corner $conventions] {
    set key [dict get $work key]
    if {$key ni $keys} {
        continue
    }
    foreach step [list $coarse $fine] {
        dict set work plan [dogwatch::contour::full_plan]
        dict set work time_step $step
        dict set work neighbour {}
        lappend jobs [dict create id $key.$step kind direct work $work runs [file join $folder runs] results [file join $folder results]]
    }
}
if {[llength $jobs] != 2 * [llength $keys]} {
    puts stderr "unknown contour key among: $keys"
    exit 2
}
set outcome [dogwatch::commands::run_jobs $jobs [dogwatch::pool::cores] $folder]

# POINT MOVES
set worst 0.0
set failed 0
foreach key $keys {
    set results {}
    foreach step [list $coarse $fine] {
        if {[dict get $outcome $key.$step status] ne "ok"} {
            puts "$key at $step ps failed: [dogwatch::characterise::last_line [dict get $outcome $key.$step output]]"
            set failed 1
            continue
        }
        lappend results [dogwatch::characterise::read_dict [file join $folder results $key.$step.result]]
    }
    if {[llength $results] != 2} {
        continue
    }
    lassign $results left right
    foreach one [dict get $left searches] two [dict get $right searches] {
        set move [expr {hypot([dict get $one s] - [dict get $two s], [dict get $one h] - [dict get $two h])}]
        puts [format "%-26s %5.1f degrees  (%.3f, %.3f) -> (%.3f, %.3f) ps  moved %.3f ps" $key \
            [dict get $one angle] [dict get $one s] [dict get $one h] [dict get $two s] [dict get $two h] $move]
        if {$move > $worst} {
            set worst $move
        }
    }
}
puts [format "largest move from %.1f ps to %.1f ps: %.3f ps" $coarse $fine $worst]
exit $failed
