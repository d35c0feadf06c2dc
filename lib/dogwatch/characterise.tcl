namespace eval dogwatch::characterise {
    variable guard_extra 0.5    ;# ps added to the worst unseen-point error
    variable tight_extra 2.0    ;# ps past the guard where the cell must fail
}

# CONFIGURATION

proc dogwatch::characterise::load_config {} {
    set cells [dict create]
    set corners [dict create]
    foreach path [lsort [glob -nocomplain -directory [file join $dogwatch::root config] *.tcl]] {
        if {[file tail $path] eq "corners.tcl"} {
            source $path
        } else {
            set description {}
            source $path
        }
    }
    return [list $cells $corners]
}

proc dogwatch::characterise::cell_config {name} {
    lassign [load_config] cells
    if {![dict exists $cells $name]} {
        error "unknown cell '$name' (known: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $name]
}

proc dogwatch::characterise::corner_config {name} {
    lassign [load_config] cells corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc dogwatch::characterise::header_path {} {
    return [file join $dogwatch::root liberty header.lib]
}

proc dogwatch::characterise::model_lines {corner} {
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "device models not found at $models"
    }
    return ".lib \"$models\" [dict get $corner process]\n.temp [dict get $corner temp]"
}

proc dogwatch::characterise::netlist_path {cell} {
    set path [file join $dogwatch::root [dict get $cell netlist]]
    if {![file readable $path]} {
        error "netlist [dict get $cell netlist] not found"
    }
    return [file normalize $path]
}

# Base of every contour job of one cell at one corner
proc dogwatch::characterise::base_job {name cell corner conventions} {
    set index_2 [dict get $cell delay_index_2]
    return [dict create cell $name netlist [netlist_path $cell] ports [dict get $cell ports] \
        supplies [dict get $cell supplies] clock [dict get $cell clock] output [dict get $cell output] \
        model_lines [model_lines $corner] vdd [dict get $corner vdd] \
        load [expr {[lindex $index_2 1] * 1e-12}] conventions $conventions]
}

# CONTOUR JOBS

proc dogwatch::characterise::contour_key {pin edges side i j} {
    return [join [list $pin $edges [expr {$side eq "" ? "none" : [join $side _]}] $i $j] .]
}

proc dogwatch::characterise::contour_jobs {name cell corner conventions} {
    set base [base_job $name $cell $corner $conventions]
    set index [dict get $cell constraint_index]
    set jobs {}
    dict for {pin arc} [dict get $cell constrained] {
        foreach edges [dict get $arc edges] {
            foreach side [dict get $arc sides] {
                for {set i 0} {$i < [llength $index]} {incr i} {
                    for {set j 0} {$j < [llength $index]} {incr j} {
                        set key [contour_key $pin $edges $side $i $j]
                        set neighbour {}
                        if {$j > 0} {
                            set neighbour [contour_key $pin $edges $side $i [expr {$j - 1}]]
                        } elseif {$i > 0} {
                            set neighbour [contour_key $pin $edges $side [expr {$i - 1}] $j]
                        }
                        # the slowest data slew takes the first interior unseen rays
                        set job [dict merge $base [dict create \
                            title "$name $pin $edges [lindex $index $i] [lindex $index $j]" \
                            key $key data $pin related [dict get $arc related] edges $edges side $side \
                            clock_slew [expr {[lindex $index $i] * 1000.0}] \
                            data_slew [expr {[lindex $index $j] * 1000.0}] \
                            clock_index $i data_index $j neighbour $neighbour \
                            turn [expr {([llength $index] - 1 - $j) * [llength $index] + $i}]]]
                        lappend jobs $job
                    }
                }
            }
        }
    }
    return $jobs
}

# Every contour job of a cell at a corner under the team's conventions
proc dogwatch::characterise::cell_jobs {name corner_name {pushout 10}} {
    set header [dogwatch::liberty::read [header_path]]
    set conventions [dogwatch::contour::conventions [dict get $header header] $pushout]
    return [contour_jobs $name [cell_config $name] [corner_config $corner_name] $conventions]
}

# Seeds from a finished neighbour: its s0, h0 and 45 degree product
proc dogwatch::characterise::seed_from {result} {
    set s0 {}
    set h0 {}
    set c {}
    foreach search [dict get $result searches] {
        switch -- [expr {double([dict get $search angle])}] {
            0.0 {set s0 [dict get $search s]}
            90.0 {set h0 [dict get $search h]}
            45.0 {set c [expr {[dict get $search xh] * [dict get $search xh] / 2.0}]}
        }
    }
    return [list $s0 $h0 $c]
}

proc dogwatch::characterise::run_contour {job folder results} {
    set seed {}
    set neighbour [dict get $job neighbour]
    if {$neighbour ne ""} {
        set path [file join $results $neighbour.result]
        if {![file readable $path]} {
            error "seed contour $neighbour has no result"
        }
        set seed [seed_from [read_dict $path]]
    }
    dict set job plan [dogwatch::contour::full_plan $seed [dict get $job turn]]
    dict set job pair 1
    set started [clock milliseconds]
    set result [retry_finer $job $folder [dict get $job key]]
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set result job [dict remove $job model_lines plan]
    write_dict [file join $results [dict get $job key].result] $result
    return $result
}

# ngspice can abort a transient at a PWL corner with "timestep too small" after an
# earlier transient of the same process. The failed deck is kept, and the trace is
# repeated once in a new deck at half the time step.
proc dogwatch::characterise::retry_finer {job folder name} {
    if {![catch {dogwatch::contour::run $job $folder $name} result options]} {
        return $result
    }
    if {![regexp -nocase {timestep too small} $result]} {
        return -options $options $result
    }
    set step [dogwatch::contour::largest_step $job]
    dict set job time_step [expr {$step / 2.0}]
    set result [dogwatch::contour::run $job $folder $name.fine]
    dict set result retried [list [expr {$step / 2.0}] [file join $folder $name.log]]
    return $result
}

# FIT AND WRITTEN PAIR

# A contour's fit, its unseen-point errors and the pair written for it. The search
# results pass through the rounding of the contour file, so that a fit made from the
# committed file is the same.
proc dogwatch::characterise::summarise {searches} {
    variable guard_extra
    set rows {}
    foreach search $searches {
        set angle [dict get $search angle]
        lappend rows [dict create line 0 angle [dogwatch::contours::fmt $angle] \
            role [expr {[dogwatch::contour::is_unseen $angle] ? "unseen" : "traced"}] \
            setup_ps [dogwatch::contours::fmt [dict get $search s]] \
            hold_ps [dogwatch::contours::fmt [dict get $search h]] \
            high_ps [dogwatch::contours::fmt [dict get $search xh]]]
    }
    lassign [dogwatch::contours::model $rows] model unseen
    if {[llength $unseen] == 0} {
        error "contour has no unseen ray"
    }
    set worst 0.0
    set errors {}
    foreach point $unseen {
        lassign $point angle radius
        set miss [expr {abs($radius - [dogwatch::fit::radius $model $angle])}]
        lappend errors $angle $miss
        if {$miss > $worst} {
            set worst $miss
        }
    }
    lassign [dogwatch::fit::knee $model] setup hold angle
    set guard [expr {$worst + $guard_extra}]
    set shift [expr {$guard * sqrt(0.5)}]
    return [dict create model $model unseen_errors $errors worst_error $worst guard $guard \
        knee [list $setup $hold $angle] setup [expr {$setup + $shift}] hold [expr {$hold + $shift}]]
}

# RECORD FILES

proc dogwatch::characterise::write_dict {path value} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel $value
    close $channel
    file rename -force $path.part $path
}

proc dogwatch::characterise::read_dict {path} {
    if {![file readable $path]} {
        error "record $path not found"
    }
    set channel [open $path r]
    set value [string trim [read $channel]]
    close $channel
    if {[catch {dict size $value}]} {
        error "record $path is not a dictionary"
    }
    return $value
}

proc dogwatch::characterise::record_path {name corner} {
    return [file join $dogwatch::root build records $corner $name.tcl]
}

# RUN

proc dogwatch::characterise::run {name corner_name workers pushout} {
    variable tight_extra
    set cell [cell_config $name]
    set corner [corner_config $corner_name]
    set header [dogwatch::liberty::read [header_path]]
    set conventions [dogwatch::contour::conventions [dict get $header header] $pushout]
    set folder [file join $dogwatch::root build char $corner_name $name]
    set results [file join $folder results]
    set runs [file join $dogwatch::root build runs $corner_name $name]
    file delete -force $folder $runs
    file mkdir $results
    set started [clock milliseconds]

    # contours and clock-to-Q
    set jobs {}
    foreach work [contour_jobs $name $cell $corner $conventions] {
        set job [dict create id [dict get $work key] kind contour work $work runs $runs results $results]
        if {[dict get $work neighbour] ne ""} {
            dict set job after [list [dict get $work neighbour]]
        }
        lappend jobs $job
    }
    set delay [dict merge [base_job $name $cell $corner $conventions] [dict create \
        title "$name clock to Q" index_1 [dict get $cell delay_index_1] index_2 [dict get $cell delay_index_2] \
        data [lindex [dict keys [dict get $cell constrained]] 0] workers [expr {min(4, $workers)}] \
        internal_nodes [expr {[dict get $cell set] eq "team"}]]]
    lappend jobs [dict create id delay kind delay work $delay runs $runs results $results]
    set outcome [dogwatch::commands::run_jobs $jobs $workers $folder]

    # fits, written pairs and their tightness runs
    set summaries [dict create]
    set failures [dict create]
    set rows {}
    set netlist [dict get $cell netlist]
    set probes 0
    set decks 0
    set seconds 0.0
    set cpu 0.0
    foreach job $jobs {
        set id [dict get $job id]
        if {[dict get $job kind] ne "contour"} {
            continue
        }
        if {[dict get $outcome $id status] ne "ok"} {
            dict set failures $id [last_line [dict get $outcome $id output]]
            continue
        }
        set result [read_dict [file join $results $id.result]]
        incr decks
        incr probes [dict get $result probes]
        set seconds [expr {$seconds + [dict get $result seconds]}]
        set cpu [expr {$cpu + [dict get $result cpu_seconds]}]
        if {[catch {summarise [dict get $result searches]} summary]} {
            dict set failures $id $summary
            continue
        }
        lappend rows {*}[dogwatch::contours::rows $result $corner_name $netlist]
        set direct [dict get $result direct]
        if {[catch {tight_direct $direct $summary} verdict]} {
            dict set failures $id "tightness run: $verdict"
            continue
        }
        lassign $direct at inside
        dict set summary tight [list [dict get $at class] [dict get $at margin] [dict get $inside class] [dict get $inside margin]]
        dict set summaries $id $summary
        if {$verdict ne ""} {
            dict set failures $id $verdict
        }
    }

    if {[dict get $outcome delay status] ne "ok"} {
        error "$name: clock-to-Q characterisation failed: [last_line [dict get $outcome delay output]]"
    }
    set delay_result [read_dict [file join $results delay.result]]
    set limits [dogwatch::delay::output_limits $delay [dict get $delay_result tables] [dict get $header header] \
        [file join $runs confirm]]
    set record [dict create cell $name corner $corner_name netlist $netlist vdd [dict get $corner vdd] \
        temp [dict get $corner temp] area [dict get $cell area] state [dict get $cell state] \
        clock [dict get $cell clock] next_state [dict get $cell next_state] output [dict get $cell output] \
        pg_pins [dict get $cell pg_pins] conventions $conventions \
        delay [dict get $delay_result tables] capacitance [dict get $delay_result capacitance] \
        max_capacitance [dict get $limits max_capacitance] max_transition [dict get $limits max_transition] \
        confirm [dict get $limits confirm] \
        constraints [arcs $cell $summaries $failures] contour_rows $rows \
        failures $failures contours [dict map {id summary} $summaries {dict remove $summary model}] \
        statistics [dict create decks $decks probes $probes contour_seconds $seconds contour_cpu_seconds $cpu \
            wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}] workers $workers]]
    if {[dict exists $delay_result internal_slews]} {
        dict set record internal_slews [dict get $delay_result internal_slews]
    }
    set path [record_path $name $corner_name]
    write_dict $path $record
    dict set record path $path
    return $record
}

# The written pair, and the pair moved inwards along 45 degrees by the guard plus 2 ps
proc dogwatch::characterise::tight_points {setup hold guard} {
    variable tight_extra
    foreach value [list $setup $hold $guard] {
        if {![string is double -strict $value]} {
            error "tightness pair is not a number: '$value'"
        }
    }
    set inward [expr {($guard + $tight_extra) * sqrt(0.5)}]
    return [list [list $setup $hold] [list [expr {$setup - $inward}] [expr {$hold - $inward}]]]
}

# The deck ran its tightness pair from its own fit. The pair must be the one that the
# summary writes, else the verdict would judge another pair.
proc dogwatch::characterise::tight_direct {direct summary} {
    set wanted [tight_points [dict get $summary setup] [dict get $summary hold] [dict get $summary guard]]
    if {[llength $direct] != 2} {
        error "deck ran [llength $direct] tightness points, expected 2"
    }
    foreach record $direct point $wanted {
        foreach key {s h} value $point {
            set ran [dict get $record $key]
            if {abs($ran - $value) > 1e-5 * max(1.0, abs($value))} {
                error "deck ran $key = $ran ps, the fit gives [format %.6g $value] ps"
            }
        }
    }
    return [tight_verdict $direct [dict get $summary guard]]
}

# Empty when the cell passes at the written pair and fails at the inward one
proc dogwatch::characterise::tight_verdict {direct guard} {
    variable tight_extra
    if {[llength $direct] != 2} {
        error "tightness run gave [llength $direct] points, expected 2"
    }
    lassign $direct at inside
    if {[dict get $at class] != 0} {
        return "fails at its written pair (class [dict get $at class], margin [dict get $at margin] ps)"
    }
    if {[dict get $inside class] == 0} {
        return "passes [format %.2f [expr {$guard + $tight_extra}]] ps inside its written pair, so the pair is not tight"
    }
    return {}
}

proc dogwatch::characterise::last_line {text} {
    set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] {}]
    return [lindex $lines end]
}

# Setup and hold tables of every constrained pin. An arc whose contours did not all
# trace, fit and pass the tightness run is left out with the reason.
proc dogwatch::characterise::arcs {cell summaries failures} {
    set index [dict get $cell constraint_index]
    set arcs {}
    dict for {pin arc} [dict get $cell constrained] {
        set related [dict get $arc related]
        foreach edges [dict get $arc edges] {
            foreach {role kind} [dict get $dogwatch::check::edge_tables $edges] {
                set values {}
                set reasons {}
                for {set i 0} {$i < [llength $index]} {incr i} {
                    set row {}
                    for {set j 0} {$j < [llength $index]} {incr j} {
                        set worst {}
                        foreach side [dict get $arc sides] {
                            set key [contour_key $pin $edges $side $i $j]
                            if {[dict exists $failures $key]} {
                                lappend reasons "$key: [dict get $failures $key]"
                                continue
                            }
                            if {![dict exists $summaries $key]} {
                                lappend reasons "$key: not traced"
                                continue
                            }
                            set value [expr {[dict get $summaries $key $role] / 1000.0}]
                            if {$worst eq "" || $value > $worst} {
                                set worst $value
                            }
                        }
                        lappend row $worst
                    }
                    lappend values $row
                }
                set entry [dict create pin $pin related $related timing_type ${role}_rising kind $kind edges $edges]
                if {[llength $reasons] > 0} {
                    dict set entry status left_out
                    dict set entry reason [join $reasons "; "]
                } else {
                    dict set entry status written
                    dict set entry table [dogwatch::table::make $index $index $values]
                }
                lappend arcs $entry
            }
        }
    }
    return $arcs
}
