# Traces contours of one cell at a largest time step (the deck's own unless -step is
# given) and at half of it, with the same simulator options, and prints how far each
# traced point moves and what a probe costs. With -reference, each point is also held
# against a trace at that step and those options.
# Usage: tclsh tests/timestep.tcl CELL CORNER [-step PS] [-options DICT]
#            [-reference {STEP OPTIONS}] [-limit PS] [-j N] KEY ...
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwatch

lassign [dogwatch::commands::options $argv {step value options value reference value limit value j value}] values positional
lassign $positional name corner_name
set keys [lrange $positional 2 end]
if {[llength $keys] == 0} {
    puts stderr "usage: tclsh tests/timestep.tcl CELL CORNER \[-step PS\] \[-options DICT\] \[-reference {STEP OPTIONS}\] \[-limit PS\] \[-j N\] KEY ..."
    exit 2
}
set coarse [dogwatch::commands::option $values step {}]
set options [dogwatch::commands::option $values options $dogwatch::contour::options]
set limit [dogwatch::commands::option $values limit 0.2]
set workers [dogwatch::commands::workers $values]
set variants [list coarse [list 1.0 $options] fine [list 0.5 $options]]
if {[dict exists $values reference]} {
    dict set variants reference [dict get $values reference]
}

set folder [file join $dogwatch::root build timestep $corner_name $name]
file delete -force $folder

set jobs {}
foreach work [dogwatch::characterise::cell_jobs $name $corner_name] {
    set key [dict get $work key]
    if {$key ni $keys} {
        continue
    }
    # the deck's own step, or the one given, and half of it
    set step $coarse
    if {$step eq ""} {
        set step [dogwatch::contour::largest_step $work]
    }
    dict for {variant setting} $variants {
        lassign $setting share simulator
        dict set work plan [dogwatch::contour::full_plan]
        dict set work time_step [expr {$variant eq "reference" ? $share : $share * $step}]
        dict set work options $simulator
        dict set work neighbour {}
        lappend jobs [dict create id $key.$variant kind direct work $work runs [file join $folder runs] results [file join $folder results]]
    }
}
if {[llength $jobs] != [dict size $variants] * [llength $keys]} {
    puts stderr "unknown contour key among: $keys"
    exit 2
}
set outcome [dogwatch::commands::run_jobs $jobs $workers $folder]

# POINT MOVES AND COST

# The searches for s0 and h0 hold the other time at its relaxed value, which is no point
# of the contour, so only the searched time counts there.
proc distance {one two} {
    switch -- [expr {double([dict get $one angle])}] {
        0.0 {return [expr {abs([dict get $one s] - [dict get $two s])}]}
        90.0 {return [expr {abs([dict get $one h] - [dict get $two h])}]}
    }
    return [expr {hypot([dict get $one s] - [dict get $two s], [dict get $one h] - [dict get $two h])}]
}

set worst 0.0
set worst_reference 0.0
set past 0
set points 0
set failed 0
set cost [dict map {variant setting} $variants {dict create cpu 0.0 probes 0 decks 0}]
foreach key $keys {
    set results [dict create]
    dict for {variant setting} $variants {
        if {[dict get $outcome $key.$variant status] ne "ok"} {
            puts "$key $variant failed: [dogwatch::characterise::last_line [dict get $outcome $key.$variant output]]"
            set failed 1
            continue
        }
        set result [dogwatch::characterise::read_dict [file join $folder results $key.$variant.result]]
        dict set results $variant $result
        dict with cost $variant {
            set cpu [expr {$cpu + [dict get $result cpu_seconds]}]
            incr probes [dict get $result probes]
            incr decks
        }
    }
    if {![dict exists $results coarse] || ![dict exists $results fine]} {
        continue
    }
    set others [lrepeat [llength [dict get $results coarse searches]] {}]
    if {[dict exists $results reference]} {
        set others [dict get $results reference searches]
    }
    foreach one [dict get $results coarse searches] two [dict get $results fine searches] three $others {
        set move [distance $one $two]
        set line [format "%-24s %5.1f degrees  (%.3f, %.3f) -> (%.3f, %.3f) ps  moved %.3f ps" $key \
            [dict get $one angle] [dict get $one s] [dict get $one h] [dict get $two s] [dict get $two h] $move]
        if {$three ne ""} {
            set off [distance $one $three]
            append line [format ", %.3f ps from the reference" $off]
            set worst_reference [expr {max($worst_reference, $off)}]
        }
        puts $line
        set worst [expr {max($worst, $move)}]
        incr points
        if {$move > $limit} {
            incr past
        }
    }
}
dict for {variant figures} $cost {
    dict with figures {
        puts [format "%-9s %d decks, %d probes, %.1f CPU seconds, %.1f a contour, %.3f a probe" $variant \
            $decks $probes $cpu [expr {$cpu / max(1, $decks)}] [expr {$cpu / max(1, $probes)}]]
    }
}
puts [format "largest move at half the step (%s) with options {%s}: %.3f ps, %d of %d points past %g ps" \
    [expr {$coarse eq "" ? "each deck's own" : "$coarse ps"}] $options $worst $past $points $limit]
if {[dict exists $variants reference]} {
    puts [format "largest distance from the reference {%s}: %.3f ps" [dict get $variants reference] $worst_reference]
}
exit [expr {$failed || $past > 0}]
