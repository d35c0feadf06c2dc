namespace eval dogwatch::characterise {
    variable guard_extra 0.5    ;# ps added to the worst unseen-point error
    variable tight_extra 2.0    ;# ps past the guard where the cell must fail
    variable most_points 5      ;# slews on a constraint axis after refinement
    variable fit_limit 2.0      ;# ps, largest unseen miss of a written contour
    variable refine_limit 2.0   ;# ps, time to add past which a slew joins its grid
    variable carry_stop 0.25    ;# ps, the search's stop, added to every carry
    variable carry_rounds 3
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
    return [dict merge [dict get $corners $name] [dict create name $name]]
}

proc dogwatch::characterise::header_path {} {
    return [file join $dogwatch::root liberty header.lib]
}

# The corner's whole section of the combined models, for decks of a design rather than a cell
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

# Base of every contour job of one cell at one corner. Its decks load the trimmed device
# models of the cell's netlist.
proc dogwatch::characterise::base_job {name cell corner conventions} {
    set job [job_shape $name $cell $corner $conventions]
    dict set job model_lines [dogwatch::models::lines $name [dict get $job netlist] [dict get $corner name] $corner $job]
    return $job
}

# A contour job without its device models
proc dogwatch::characterise::job_shape {name cell corner conventions} {
    set index_2 [dict get $cell delay_index_2]
    set job [dict create cell $name netlist [netlist_path $cell] ports [dict get $cell ports] \
        supplies [dict get $cell supplies] clock [dict get $cell clock] output [dict get $cell output] \
        vdd [dict get $corner vdd] load [expr {[lindex $index_2 1] * 1e-12}] conventions $conventions]
    foreach key {next_state store select} {
        if {[dict exists $cell $key]} {
            dict set job $key [dict get $cell $key]
        }
    }
    return $job
}

# CONTOUR JOBS

proc dogwatch::characterise::contour_key {pin edges side clock data} {
    return [join [list $pin $edges [dogwatch::contours::side_text $side] c[format %g $clock] d[format %g $data]] .]
}

# The start grid of every constrained pin and edge pair: the configured constraint index
# on both slew axes, in ns
proc dogwatch::characterise::start_grids {cell} {
    set index [dict get $cell constraint_index]
    set grids [dict create]
    dict for {pin arc} [dict get $cell constrained] {
        foreach edges [dict get $arc edges] {
            dict set grids [list $pin $edges] [list $index $index]
        }
    }
    return $grids
}

# The traced contour nearest to a new grid point of the same pin, edge pair and side:
# the same clock slew first, then the same data slew, then any, each by the nearest index.
proc dogwatch::characterise::nearest {pin edges side clock data clocks datas traced} {
    set i [lsearch -real -exact $clocks $clock]
    set j [lsearch -real -exact $datas $data]
    set best {}
    set best_cost {}
    for {set a 0} {$a < [llength $clocks]} {incr a} {
        for {set b 0} {$b < [llength $datas]} {incr b} {
            set key [contour_key $pin $edges $side [lindex $clocks $a] [lindex $datas $b]]
            if {$key ni $traced} {
                continue
            }
            set cost [expr {abs($a - $i) * 100 + abs($b - $j) * ($a == $i ? 1 : 10)}]
            if {$best_cost eq "" || $cost < $best_cost} {
                set best $key
                set best_cost $cost
            }
        }
    }
    return $best
}

# Jobs for every grid point not yet traced. On the start grid each contour is seeded from
# its neighbour at the next lower data slew, else clock slew, which runs first. A point
# added by refinement is seeded from the nearest contour already traced. A side state
# that moves a pin is traced at its age from ages, by pin, edge pair and side state, else
# with the deck's own relaxed side move.
proc dogwatch::characterise::contour_jobs {name cell corner conventions grids {traced {}} {ages {}}} {
    set base [base_job $name $cell $corner $conventions]
    set jobs {}
    dict for {pin arc} [dict get $cell constrained] {
        foreach edges [dict get $arc edges] {
            lassign [dict get $grids [list $pin $edges]] clocks datas
            foreach side [dict get $arc sides] {
                for {set i 0} {$i < [llength $clocks]} {incr i} {
                    for {set j 0} {$j < [llength $datas]} {incr j} {
                        set clock [lindex $clocks $i]
                        set data [lindex $datas $j]
                        set key [contour_key $pin $edges $side $clock $data]
                        if {$key in $traced} {
                            continue
                        }
                        set neighbour {}
                        if {[llength $traced] > 0} {
                            set neighbour [nearest $pin $edges $side $clock $data $clocks $datas $traced]
                        } elseif {$j > 0} {
                            set neighbour [contour_key $pin $edges $side $clock [lindex $datas [expr {$j - 1}]]]
                        } elseif {$i > 0} {
                            set neighbour [contour_key $pin $edges $side [lindex $clocks [expr {$i - 1}]] $data]
                        }
                        # the slowest data slew takes the first interior unseen rays
                        set job [dict merge $base [dict create \
                            title "$name $pin $edges $clock $data" \
                            key $key data $pin related [dict get $arc related] edges $edges side $side \
                            clock_slew [expr {$clock * 1000.0}] data_slew [expr {$data * 1000.0}] \
                            clock_index $i data_index $j neighbour $neighbour \
                            pair [expr {[llength [dict get $arc sides]] == 1}] \
                            turn [expr {([llength $datas] - 1 - $j) * [llength $clocks] + $i}]]]
                        lappend jobs [dogwatch::ages::apply $job [age_of $ages $job]]
                    }
                }
            }
        }
    }
    return $jobs
}

proc dogwatch::characterise::age_of {ages job} {
    set group [list [dict get $job data] [dict get $job edges] [dogwatch::contours::side_text [dict get $job side]]]
    if {[dict exists $ages $group]} {
        return [dict get $ages $group age]
    }
    return [expr {[dogwatch::ages::moves $job] ? "relaxed" : "none"}]
}

# SIDE-STATE AGES

# Each side state that moves a pin is traced at the first slew pair of its grid from its
# state at every age of the grid: s0, h0 and the 45 degree ray. The age whose 45 degree
# point lies furthest out is the one its contours are traced at. Returns, by pin, edge
# pair and side state, the age and the setup plus hold at each age.
proc dogwatch::characterise::age_scan {name cell corner conventions grids runs results workers folder} {
    set jobs {}
    set groups [dict create]
    set plan [list [dict create angle 0 role s0] [dict create angle 90 role h0] [dict create angle 45 role traced]]
    foreach work [contour_jobs $name $cell $corner $conventions $grids] {
        lassign [dict get $grids [list [dict get $work data] [dict get $work edges]]] clocks datas
        if {[dict get $work clock_index] != 0 || [dict get $work data_index] != 0 || ![dogwatch::ages::moves $work]} {
            continue
        }
        set group [list [dict get $work data] [dict get $work edges] [dogwatch::contours::side_text [dict get $work side]]]
        foreach age $dogwatch::ages::grid {
            set id [join [list {*}$group age $age] .]
            set job [dogwatch::ages::apply [dict merge $work [dict create plan $plan pair 0 points {} \
                title "[dict get $work title] age $age"]] $age]
            lappend jobs [dict create id $id kind direct work $job runs $runs results $results]
            dict set groups $group $age $id
        }
    }
    if {[llength $jobs] == 0} {
        return {}
    }
    set outcome [dogwatch::commands::run_jobs $jobs $workers $folder]
    set ages [dict create]
    dict for {group ids} $groups {
        set sums [dict create]
        dict for {age id} $ids {
            if {[dict get $outcome $id status] ne "ok"} {
                error "$name [join $group { }] at age $age: [last_line [dict get $outcome $id output]]"
            }
            set result [read_dict [file join $results $id.result]]
            foreach search [dict get $result searches] {
                if {[dict get $search angle] == 45} {
                    dict set sums $age [expr {[dict get $search s] + [dict get $search h]}]
                }
            }
        }
        dict set ages $group [dict create age [dogwatch::ages::worst $sums] sums $sums]
    }
    return $ages
}

# Every contour job of a cell at a corner under the team's conventions
proc dogwatch::characterise::cell_jobs {name corner_name {pushout 10}} {
    set header [dogwatch::liberty::read [header_path]]
    set conventions [dogwatch::contour::conventions [dict get $header header] $pushout]
    set cell [cell_config $name]
    return [contour_jobs $name $cell [corner_config $corner_name] $conventions [start_grids $cell]]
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

# A contour whose neighbour left no result, because its trace failed, is traced from
# the full brackets, and its result says so under unseeded.
proc dogwatch::characterise::run_contour {job folder results} {
    set seed {}
    set unseeded {}
    set neighbour [dict get $job neighbour]
    if {$neighbour ne ""} {
        set path [file join $results $neighbour.result]
        if {[file readable $path]} {
            set seed [seed_from [read_dict $path]]
        } else {
            set unseeded "seed contour $neighbour has no result"
        }
    }
    dict set job plan [dogwatch::contour::full_plan $seed [dict get $job turn]]
    if {![dict exists $job pair]} {
        dict set job pair 1
    }
    set started [clock milliseconds]
    set result [retry_finer $job $folder [dict get $job key]]
    set result [adapt $job $result $folder]
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set result unseeded $unseeded
    dict set result job [dict remove $job model_lines plan]
    write_dict [file join $results [dict get $job key].result] $result
    return $result
}

# Rays join a contour where its fit misses an unseen ray by more than the insertion
# limit. Each insertion runs one more deck with the new unseen rays, seeded at the fit
# with a first step of four stops, and the tightness pair of the new fit. The result
# lists each insertion, and a contour still missing after the last one says why.
proc dogwatch::characterise::adapt {job result folder} {
    set insertions {}
    while 1 {
        set searches [dict get $result searches]
        set summary [summarise $searches]
        set rays [lmap search $searches {list [dict get $search angle] [dogwatch::contours::role_of $search]}]
        set step [dogwatch::contour::insertion $rays [dict get $summary unseen_errors] [llength $insertions]]
        if {[dict get $step action] ne "insert"} {
            if {[dict get $step action] eq "refused"} {
                dict set result refused [dict get $step reason]
            }
            break
        }
        set joined [dict get $step angle]
        set prior [lmap search $searches {
            if {[dict get $search angle] == $joined} {
                dict set search role traced
            }
            set search
        }]
        set model [dict get [summarise $prior] model]
        set plan [lmap angle [dict get $step unseen] {
            dict create angle $angle seed [dogwatch::fit::product $model $angle] role unseen \
                step [expr {4 * $dogwatch::contour::tolerance}]
        }]
        set work [dict merge $job [dict create plan $plan prior $prior \
            s0 [dict get $model s0] h0 [dict get $model h0] \
            cqref [dict get $result cqref] relaxed [dict get $result relaxed]]]
        set name [dict get $job key].insert[expr {[llength $insertions] + 1}]
        set more [retry_finer $work $folder $name]
        lappend insertions [dict create angle $joined miss [dict get $step miss] unseen [dict get $step unseen] \
            probes [dict get $more probes] cpu_seconds [dict get $more cpu_seconds] log [dict get $more log]]
        dict set result searches [concat $prior [dict get $more searches]]
        dict set result direct [dict get $more direct]
        dict incr result probes [dict get $more probes]
        dict set result cpu_seconds [expr {[dict get $result cpu_seconds] + [dict get $more cpu_seconds]}]
    }
    dict set result insertions $insertions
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

# ONE CONTOUR ALONE

# Traces one contour of a cell from the full brackets, with the interior unseen ray that
# its place on the start grid gives it, and writes its rows and summary to a folder. A
# side state that moves a pin is traced at the given age, else at the age of the cell's
# committed contours of that side state.
proc dogwatch::characterise::trace {name corner_name pin edges side clock data pushout folder {age {}}} {
    set cell [cell_config $name]
    set corner [corner_config $corner_name]
    set header [dogwatch::liberty::read [header_path]]
    set conventions [dogwatch::contour::conventions [dict get $header header] $pushout]
    if {![dict exists $cell constrained $pin]} {
        error "$name has no constrained pin $pin"
    }
    set grids [start_grids $cell]
    if {![dict exists $grids [list $pin $edges]]} {
        error "$name $pin has no edge pair $edges"
    }
    lassign [dict get $grids [list $pin $edges]] clocks datas
    set clocks [lsort -real -unique [concat $clocks [list $clock]]]
    set datas [lsort -real -unique [concat $datas [list $data]]]
    dict set grids [list $pin $edges] [list $clocks $datas]
    set key [contour_key $pin $edges [dogwatch::contours::side_dict $side] $clock $data]
    set group [list $pin $edges [dogwatch::contours::side_text [dogwatch::contours::side_dict $side]]]
    if {$age eq ""} {
        set committed [file join $dogwatch::root liberty $corner_name $name.contour.csv]
        if {[file readable $committed]} {
            dict for {other rows} [dogwatch::contours::read $committed] {
                set first [lindex $rows 0]
                if {[list [dict get $first pin] [dict get $first edges] [dict get $first side]] eq $group} {
                    set age [dict get $first age]
                }
            }
        }
    }
    set ages {}
    if {$age ne ""} {
        set ages [dict create $group [dict create age $age]]
    }
    set jobs [contour_jobs $name $cell $corner $conventions $grids {} $ages]
    set job [lsearch -inline -index 1 [lmap work $jobs {list $work [dict get $work key]}] $key]
    if {$job eq ""} {
        error "$name has no contour $key"
    }
    set job [dict replace [lindex $job 0] neighbour {}]
    file delete -force $folder
    file mkdir $folder
    set result [run_contour $job [file join $folder run] $folder]
    set summary [summarise [dict get $result searches]]
    set rows [dogwatch::contours::rows [read_dict [file join $folder $key.result]] $corner_name [dict get $cell netlist]]
    dogwatch::contours::write [file join $folder $key.contour.csv] "dogwatch trace $name $key" $rows
    return [list $key $result $summary]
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
            role [dogwatch::contours::role_of $search] \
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
    set part $path.[pid].part
    set channel [open $part w]
    puts $channel $value
    close $channel
    file rename -force $part $path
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
    variable most_points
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
    set state [dict create summaries {} failures {} rows {} probes 0 decks 0 seconds 0.0 cpu 0.0 traced {} joint {} inserted {} carries {}]
    set unresolved [dict create]

    # side-state ages, then contours on the start grid and clock-to-Q
    set grids [start_grids $cell]
    set ages [age_scan $name $cell $corner $conventions $grids $runs $results $workers [file join $folder ages]]
    dict for {group entry} $ages {
        dogwatch::commands::say "side-state age of $name [join $group { }]: [dict get $entry age]"
    }
    set jobs [contour_batch $name $cell $corner $conventions $grids {} $runs $results $ages]
    set delay [dict merge [base_job $name $cell $corner $conventions] [dict create \
        title "$name clock to Q" index_1 [dict get $cell delay_index_1] index_2 [dict get $cell delay_index_2] \
        data [lindex [dict keys [dict get $cell constrained]] 0] workers [expr {min(4, $workers)}] \
        side [expr {[dict exists $cell select] ? [dict get $cell select] : {}}] \
        internal_nodes [expr {[dict get $cell set] eq "team"}]]]
    set outcome [dogwatch::commands::run_jobs [concat $jobs [list [dict create id delay kind delay work $delay runs $runs results $results]]] \
        $workers [file join $folder round0]]
    set state [collect $state $jobs $outcome $results [dict get $cell netlist] $corner_name]
    set state [joint $state $cell $corner $grids $results $runs $workers [file join $folder joint0]]
    if {[dict get $outcome delay status] ne "ok"} {
        error "$name: clock-to-Q characterisation failed: [last_line [dict get $outcome delay output]]"
    }
    set delay_result [read_dict [file join $results delay.result]]
    set limits [dogwatch::delay::output_limits $delay [dict get $delay_result tables] [dict get $header header] \
        [file join $runs confirm]]
    set record [dict create cell $name corner $corner_name netlist [dict get $cell netlist] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] area [dict get $cell area] state [dict get $cell state] \
        clock [dict get $cell clock] next_state [dict get $cell next_state] output [dict get $cell output] \
        pg_pins [dict get $cell pg_pins] conventions $conventions \
        delay [dict get $delay_result tables] capacitance [dict get $delay_result capacitance] \
        max_capacitance [dict get $limits max_capacitance] max_transition [dict get $limits max_transition] \
        confirm [dict get $limits confirm]]
    if {[dict exists $delay_result internal_slews]} {
        dict set record internal_slews [dict get $delay_result internal_slews]
    }

    # refinement between grid points
    set known [dict create]
    set history {}
    set between_cpu 0.0
    set between_count 0
    set between_logs {}
    for {set round 1} {1} {incr round} {
        set record [with_constraints $record $cell $grids $state]
        set checked [between_check $record $state $corner_name $conventions $workers \
            [file join $folder between round$round] $known]
        lassign [tally $checked $known $between_count $between_cpu $between_logs] known between_count between_cpu between_logs
        lassign [refine $grids $checked $most_points] grids added
        lappend history [dict create round $round searched [llength $checked] \
            optimistic [llength [optimistic_pairs $checked]] added $added]
        if {[llength $added] == 0} {
            break
        }
        set jobs [contour_batch $name $cell $corner $conventions $grids [dict get $state traced] $runs $results $ages]
        set outcome [dogwatch::commands::run_jobs $jobs $workers [file join $folder round$round]]
        set state [collect $state $jobs $outcome $results [dict get $cell netlist] $corner_name]
        set state [joint $state $cell $corner $grids $results $runs $workers [file join $folder joint$round]]
    }

    # the written pairs carry what refinement left
    variable carry_rounds
    set carried {}
    for {set round 1} {$round <= $carry_rounds} {incr round} {
        set groups [carried_arcs $checked]
        if {[llength $groups] == 0} {
            break
        }
        dict set state carries [carry $grids $checked [dict get $state carries] $groups]
        set record [with_constraints $record $cell $grids $state]
        set checked [between_check $record $state $corner_name $conventions $workers \
            [file join $folder between carry$round] $known]
        lassign [tally $checked $known $between_count $between_cpu $between_logs] known between_count between_cpu between_logs
        lappend carried [dict create round $round arcs $groups searched [llength $checked] \
            optimistic [llength [optimistic_pairs $checked]]]
    }

    # an arc still optimistic between its points is left out
    foreach pair [optimistic_pairs $checked] {
        dict lappend unresolved [list [dict get $pair pin] [dict get $pair edges]] $pair
    }
    dict for {group pairs} $unresolved {
        lassign $group pin edges
        set worst [worst_pair $pairs]
        dict set state failures "$pin.$edges.between" \
            "between grid points at [dict get $worst related] [format %g [dict get $worst clock_slew]] ns, $pin [format %g [dict get $worst data_slew]] ns the interpolated pair needs [format %.2f [expr {-[dict get $worst margin]}]] ps more on both setup and hold after [llength $carried] rounds of carry"
    }

    # tightness of the written pairs, read back from the library
    set record [with_constraints $record $cell $grids $state]
    set tight [tightness_check $record $state $cell $corner_name $conventions $workers [file join $folder tightness]]
    lassign [tally $tight $known $between_count $between_cpu $between_logs] known between_count between_cpu between_logs
    dict for {group reason} [tight_failures $tight] {
        lassign $group pin edges
        dict set state failures "$pin.$edges.tightness" $reason
    }
    set record [with_constraints $record $cell $grids $state]
    dict set record grids $grids
    dict set record ages $ages
    dict set record refinement $history
    dict set record carry_rounds $carried
    dict set record carries [dict get $state carries]
    dict set record between [lmap pair [concat $checked $tight] {dict remove $pair row}]
    dict set record contour_rows [sorted_rows [dict get $state rows]]
    dict set record failures [dict get $state failures]
    dict set record contours [dict map {id summary} [dict get $state summaries] {dict remove $summary model}]
    dict set record joint [dict get $state joint]
    dict set record insertions [dict get $state inserted]
    dict set record statistics [dict create decks [dict get $state decks] probes [dict get $state probes] \
        contour_seconds [dict get $state seconds] contour_cpu_seconds [dict get $state cpu] \
        between_searches $between_count between_cpu_seconds $between_cpu between_decks [llength [lsort -unique $between_logs]] \
        inserted_contours [llength [lsort -unique [lmap entry [dict get $state inserted] {lindex $entry 0}]]] \
        wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}] workers $workers]
    set path [record_path $name $corner_name]
    write_dict $path $record
    dict set record path $path
    return $record
}

# The pair with the most negative margin
proc dogwatch::characterise::worst_pair {pairs} {
    if {[llength $pairs] == 0} {
        error "no pair to take the worst of"
    }
    set worst [lindex $pairs 0]
    foreach pair $pairs {
        if {[dict get $pair margin] < [dict get $worst margin]} {
            set worst $pair
        }
    }
    return $worst
}

proc dogwatch::characterise::contour_batch {name cell corner conventions grids traced runs results {ages {}}} {
    set jobs {}
    foreach work [contour_jobs $name $cell $corner $conventions $grids $traced $ages] {
        set job [dict create id [dict get $work key] kind contour work $work runs $runs results $results]
        if {[dict get $work neighbour] ne "" && [dict get $work neighbour] ni $traced} {
            dict set job seeds [list [dict get $work neighbour]]
        }
        lappend jobs $job
    }
    return $jobs
}

# Fits, written pairs and tightness verdicts of a batch of traced contours
proc dogwatch::characterise::collect {state jobs outcome results netlist corner_name} {
    variable fit_limit
    foreach job $jobs {
        set id [dict get $job id]
        dict with state {
            lappend traced $id
        }
        if {[dict get $outcome $id status] ne "ok"} {
            dict set state failures $id [last_line [dict get $outcome $id output]]
            continue
        }
        set result [read_dict [file join $results $id.result]]
        dict incr state decks
        dict incr state probes [dict get $result probes]
        dict set state seconds [expr {[dict get $state seconds] + [dict get $result seconds]}]
        dict set state cpu [expr {[dict get $state cpu] + [dict get $result cpu_seconds]}]
        if {[catch {summarise [dict get $result searches]} summary]} {
            dict set state failures $id $summary
            continue
        }
        set insertions [dogwatch::optional $result insertions]
        dict set summary insertions [lmap step $insertions {list [dict get $step angle] [dict get $step miss]}]
        dict with state {
            lappend inserted {*}[lmap step $insertions {list $id [dict get $step angle] [dict get $step miss]}]
        }

        # A contour whose fit still misses an unseen ray is not written, and its arc is left out.
        if {[dict get $summary worst_error] > $fit_limit} {
            lassign [worst_unseen [dict get $summary unseen_errors]] angle miss
            dict set state failures $id "the fit misses the unseen ray at $angle degrees by [format %.2f $miss] ps, more than $fit_limit ps, after [llength $insertions] insertions"
            continue
        }
        dict set state rows $id [dogwatch::contours::rows $result $corner_name $netlist]
        if {[dict exists $result job pair] && ![dict get $result job pair]} {
            dict set summary tight {}
            dict set state summaries $id $summary
            continue
        }
        set direct [dict get $result direct]
        if {[catch {tight_direct $direct $summary} verdict]} {
            dict set state failures $id "tightness run: $verdict"
            continue
        }
        lassign $direct at inside
        dict set summary tight [list [dict get $at class] [dict get $at margin] [dict get $inside class] [dict get $inside margin]]
        dict set state summaries $id $summary
        if {$verdict ne ""} {
            dict set state failures $id $verdict
        }
    }
    return $state
}

# The unseen ray with the largest miss, the lower angle where two miss alike
proc dogwatch::characterise::worst_unseen {errors} {
    set worst {}
    foreach {angle miss} $errors {
        if {$worst eq "" || $miss > [lindex $worst 1] || ($miss == [lindex $worst 1] && $angle < [lindex $worst 0])} {
            set worst [list $angle $miss]
        }
    }
    if {$worst eq ""} {
        error "contour has no unseen ray"
    }
    return $worst
}

# Contour rows ordered by pin, edge pair, side and slews, whatever round traced them
proc dogwatch::characterise::sorted_rows {rows} {
    set order {}
    dict for {id contour} $rows {
        set first [lindex $contour 0]
        lappend order [list [join [lrange $first 3 7] |] [lindex $first 8] [lindex $first 9] $id]
    }
    set order [lsort -real -index 2 $order]
    set order [lsort -real -index 1 $order]
    set order [lsort -index 0 $order]
    set result {}
    foreach entry $order {
        lappend result {*}[dict get $rows [lindex $entry 3]]
    }
    return $result
}

proc dogwatch::characterise::with_constraints {record cell grids state} {
    dict set record constraints [arcs $cell $grids [dict get $state summaries] [dict get $state failures] \
        [dict get $state joint] [dict get $state carries]]
    return $record
}

# Searches counted once however many rounds read them
proc dogwatch::characterise::tally {checked known count cpu logs} {
    foreach pair $checked {
        set id [between_key $pair]
        if {![dict exists $known $id]} {
            dict set known $id $pair
            incr count
            set cpu [expr {$cpu + [dict get $pair cpu_seconds]}]
            lappend logs [dict get $pair shared]
        }
    }
    return [list $known $count $cpu $logs]
}

# Pins and edge pairs with an optimistic pair, which carry; an arc that is safe
# everywhere carries nothing
proc dogwatch::characterise::carried_arcs {checked} {
    return [lsort -unique [lmap pair [optimistic_pairs $checked] {list [dict get $pair pin] [dict get $pair edges]}]]
}

proc dogwatch::characterise::optimistic_pairs {checked} {
    return [lmap pair $checked {expr {[dict get $pair verdict] eq "optimistic" ? $pair : [continue]}}]
}

proc dogwatch::characterise::between_key {pair} {
    return [list [dict get $pair pin] [dict get $pair edges] [dict get $pair side] [dict get $pair clock_slew] \
        [dict get $pair data_slew] [dict get $pair where] [dict get $pair setup] [dict get $pair hold]]
}

# The library and contours as they would be written, read back as a check reads them:
# the library, the contours and the library's time unit in ps
proc dogwatch::characterise::read_back {record state folder generator} {
    set name [dict get $record cell]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder $name.lib]
    dogwatch::writer::library $record [header_path] $path
    set csv [file join $folder $name.contour.csv]
    dogwatch::contours::write $csv $generator [sorted_rows [dict get $state rows]]
    set library [dogwatch::liberty::read_cells $path [list $name]]
    return [list $library [dogwatch::contours::read $csv] [expr {[dict get $library header time_unit] / 1e-12}]]
}

# The checker's between-point rule on the tables as they would be written: the library
# and its contours are written and read back, so the pairs are those an analyser reads
# from the file. A pair searched in an earlier round is not searched again.
proc dogwatch::characterise::between_check {record state corner_name conventions workers folder known} {
    set name [dict get $record cell]
    lassign [read_back $record $state $folder "between-point check of $name"] library contours time_scale
    set pairs {}
    set fresh {}
    foreach pair [dogwatch::between::pairs $library $name $contours $time_scale] {
        lappend pairs $pair
        if {![dict exists $known [between_key $pair]]} {
            lappend fresh $pair
        }
    }
    set searched [dict create]
    foreach pair [dogwatch::between::run $fresh $corner_name $conventions $workers [file join $folder searches]] {
        dict set searched [between_key $pair] $pair
    }
    return [lmap pair $pairs {
        set key [between_key $pair]
        expr {[dict exists $searched $key] ? [dict get $searched $key] : [dict get $known $key]}
    }]
}

# Grid points added where an interpolated pair needs more than the refinement limit:
# the slew of an interval middle, worst pair first, while the axis has fewer than the
# most points. A cell centre adds both of its slews, unless the round already added
# either, because a table that bends along one axis also puts the centres on that axis
# outside. A smaller need is left to the carry. Returns the new grids and what was added.
proc dogwatch::characterise::refine {grids checked most} {
    variable refine_limit
    set added {}
    set order [lsort -real -index 1 [lmap pair $checked {
        expr {[dict get $pair verdict] eq "optimistic" && -[dict get $pair margin] > $refine_limit
            ? [list [expr {[dict get $pair where] eq "centre"}] [dict get $pair margin] $pair] : [continue]}
    }]]
    set order [lsort -integer -index 0 $order]
    foreach entry $order {
        set pair [lindex $entry 2]
        set group [list [dict get $pair pin] [dict get $pair edges]]
        if {[dict get $pair where] eq "centre" && ([lsearch -exact $added [list {*}$group clock [dict get $pair clock_slew]]] >= 0
                || [lsearch -exact $added [list {*}$group data [dict get $pair data_slew]]] >= 0)} {
            continue
        }
        if {![dict exists $grids $group]} {
            error "between-point pair of [join $group { }] has no grid"
        }
        lassign [dict get $grids $group] clocks datas
        set wanted {}
        if {[dict get $pair where] in {clock centre}} {
            lappend wanted clock [dict get $pair clock_slew]
        }
        if {[dict get $pair where] in {data centre}} {
            lappend wanted data [dict get $pair data_slew]
        }
        foreach {axis slew} $wanted {
            set list [expr {$axis eq "clock" ? $clocks : $datas}]
            if {[lsearch -real -exact $list $slew] >= 0 || [llength $list] >= $most} {
                continue
            }
            set list [lsort -real [concat $list [list $slew]]]
            if {$axis eq "clock"} {
                set clocks $list
            } else {
                set datas $list
            }
            lappend added [list {*}$group $axis $slew]
        }
        dict set grids $group [list $clocks $datas]
    }
    return [list $grids $added]
}

# THE CARRY

# Carries of the grid points of the given pins and edge pairs, added to those already
# carried. A grid point carries the larger of zero and the largest time to add among the
# checked points of the grid cells that touch it, plus the search's stop. Each checked
# point lies in one cell, or on the edge between two, and reads only corners of those.
proc dogwatch::characterise::carry {grids checked carries groups} {
    variable carry_stop
    foreach group $groups {
        if {![dict exists $grids $group]} {
            error "carry of [join $group { }], which has no grid"
        }
        lassign [dict get $grids $group] clocks datas
        set needs [dict create]
        foreach pair $checked {
            if {[list [dict get $pair pin] [dict get $pair edges]] ne $group} {
                continue
            }
            set need [expr {-[dict get $pair margin]}]
            foreach cell [cells_of $clocks $datas [dict get $pair clock_slew] [dict get $pair data_slew] [dict get $pair where]] {
                if {![dict exists $needs $cell] || $need > [dict get $needs $cell]} {
                    dict set needs $cell $need
                }
            }
        }
        for {set i 0} {$i < [llength $clocks]} {incr i} {
            for {set j 0} {$j < [llength $datas]} {incr j} {
                set largest {}
                foreach cell [list [list [expr {$i - 1}] [expr {$j - 1}]] [list [expr {$i - 1}] $j] [list $i [expr {$j - 1}]] [list $i $j]] {
                    if {[dict exists $needs $cell] && ($largest eq "" || [dict get $needs $cell] > $largest)} {
                        set largest [dict get $needs $cell]
                    }
                }
                if {$largest eq ""} {
                    error "grid point [lindex $clocks $i] ns, [lindex $datas $j] ns of [join $group { }] touches no checked point"
                }
                set point [list [format %g [lindex $clocks $i]] [format %g [lindex $datas $j]]]
                set before 0.0
                if {[dict exists $carries $group $point]} {
                    set before [dict get $carries $group $point]
                }
                dict set carries $group $point [expr {$before + max(0.0, $largest) + $carry_stop}]
            }
        }
    }
    return $carries
}

# The grid cells, by the index of their lower corner, that a checked point lies in: the
# one of a cell centre, and both cells beside an interval middle, or one at the border
proc dogwatch::characterise::cells_of {clocks datas clock data where} {
    set lower [list [interval_of $clocks $clock] [interval_of $datas $data]]
    set on [list [lsearch -real -exact $clocks $clock] [lsearch -real -exact $datas $data]]
    switch -- $where {
        centre {
            if {[lindex $lower 0] < 0 || [lindex $lower 1] < 0} {
                error "cell centre at $clock ns, $data ns lies off the grid"
            }
            return [list $lower]
        }
        clock {
            set i [lindex $lower 0]
            set j [lindex $on 1]
            set count [llength $datas]
        }
        data {
            set i [lindex $lower 1]
            set j [lindex $on 0]
            set count [llength $clocks]
        }
        default {error "unknown between-point position '$where'"}
    }
    if {$i < 0 || $j < 0} {
        error "interval middle at $clock ns, $data ns lies off the grid"
    }
    set cells {}
    foreach k [list [expr {$j - 1}] $j] {
        if {$k < 0 || $k > $count - 2} {
            continue
        }
        lappend cells [expr {$where eq "clock" ? [list $i $k] : [list $k $i]}]
    }
    if {[llength $cells] == 0} {
        error "interval middle at $clock ns, $data ns borders no grid cell"
    }
    return $cells
}

# Index of the interval that holds a value strictly between two grid points, else -1
proc dogwatch::characterise::interval_of {values value} {
    for {set i 0} {$i < [llength $values] - 1} {incr i} {
        if {$value > [lindex $values $i] && $value < [lindex $values [expr {$i + 1}]]} {
            return $i
        }
    }
    return -1
}

# TIGHTNESS AFTER THE CARRY

# Every written grid pair is read back from the library and run in the between-point
# decks of its side state: at the pair and at its inward pair.
proc dogwatch::characterise::tightness_check {record state cell corner_name conventions workers folder} {
    set name [dict get $record cell]
    lassign [read_back $record $state $folder "tightness run of $name"] library contours time_scale
    set pairs [dogwatch::between::grid_pairs $library $name $contours $time_scale [tightness_inputs $cell $record $state]]
    return [dogwatch::between::run $pairs $corner_name $conventions $workers [file join $folder runs]]
}

# Carry and guard of each written grid pair, by pin, edge pair, side state and slews.
# A pin with side states is written at its joint pair, with the joint guard.
proc dogwatch::characterise::tightness_inputs {cell record state} {
    set tightness [dict create]
    foreach arc [dict get $record constraints] {
        if {[dict get $arc status] ne "written" || [dict get $arc timing_type] ne "setup_rising"} {
            continue
        }
        set pin [dict get $arc pin]
        set edges [dict get $arc edges]
        set sides [dict get $cell constrained $pin sides]
        set table [dict get $arc table]
        foreach clock [dict get $table index_1] {
            foreach data [dict get $table index_2] {
                set point [list [format %g $clock] [format %g $data]]
                set carried 0.0
                if {[dict exists $state carries [list $pin $edges] $point]} {
                    set carried [dict get $state carries [list $pin $edges] $point]
                }
                foreach side $sides {
                    if {[llength $sides] > 1} {
                        set guard [dict get $state joint [joint_key $pin $edges $clock $data] guard]
                    } else {
                        set guard [dict get $state summaries [contour_key $pin $edges $side $clock $data] guard]
                    }
                    # rounded as the results file writes them, so that a check finds the same decks
                    dict set tightness [list $pin $edges [dogwatch::contours::side_text $side] {*}$point] \
                        [list [format %.4f $carried] [format %.4f $guard]]
                }
            }
        }
    }
    return $tightness
}

# Reasons by pin and edge pair where a grid pair is not tight in its side states
proc dogwatch::characterise::tight_failures {pairs} {
    set reasons [dict create]
    dict for {point group} [dogwatch::between::by_grid_point $pairs] {
        lassign $point cell pin edges clock data
        set verdict [dogwatch::between::tight_joint $group]
        if {$verdict eq "tight"} {
            continue
        }
        set first [lindex $group 0]
        set text [expr {$verdict eq "failing" ? "fails at its written pair" : "passes [format %.2f [expr {[dict get $first carry] + ([dict get $first guard] + $dogwatch::characterise::tight_extra) * sqrt(0.5)}]] ps inside it on both entries, so it is not tight"}]
        dict lappend reasons [list $pin $edges] "the written pair at [dict get $first related] [format %g $clock] ns, $pin [format %g $data] ns ([format %.1f [dict get $first setup]], [format %.1f [dict get $first hold]]) ps $text"
    }
    return [dict map {group texts} $reasons {join $texts "; "}]
}

# JOINT PAIRS OF SIDE STATES

proc dogwatch::characterise::joint_key {pin edges clock data} {
    return [join [list $pin $edges joint c[format %g $clock] d[format %g $data]] .]
}

# A pin traced in more than one side state is written at the knee of the intersection
# of their pass regions, moved out along 45 degrees by the larger guard. The cell must
# pass at that pair in every state and fail in at least one at the pair moved inwards
# by the guard plus 2 ps. Both runs of every state share one deck per contour.
proc dogwatch::characterise::joint {state cell corner grids results runs workers folder} {
    set jobs {}
    set pending {}
    dict for {pin arc} [dict get $cell constrained] {
        set sides [dict get $arc sides]
        if {[llength $sides] < 2} {
            continue
        }
        foreach edges [dict get $arc edges] {
            lassign [dict get $grids [list $pin $edges]] clocks datas
            foreach clock $clocks {
                foreach data $datas {
                    set id [joint_key $pin $edges $clock $data]
                    if {[dict exists $state joint $id] || [dict exists $state failures $id]} {
                        continue
                    }
                    set keys [lmap side $sides {contour_key $pin $edges $side $clock $data}]
                    set missing [lmap key $keys {expr {[dict exists $state summaries $key] ? [continue] : $key}}]
                    if {[llength $missing] > 0} {
                        continue
                    }
                    set summaries [lmap key $keys {dict get $state summaries $key}]
                    if {[catch {joint_summary $summaries} summary]} {
                        dict set state failures $id "no joint pair: $summary"
                        continue
                    }
                    set points [tight_points [dict get $summary setup] [dict get $summary hold] [dict get $summary guard]]
                    dict set summary points $points
                    dict set summary contours $keys
                    dict set pending $id $summary
                    foreach key $keys {
                        set result [read_dict [file join $results $key.result]]
                        set job [dict get $result job]
                        set models [dogwatch::models::lines [dict get $job cell] [dict get $job netlist] \
                            [dict get $corner name] $corner $job]
                        set work [dict merge $job [dict create \
                            model_lines $models plan {} pair 0 points $points \
                            cqref [dict get $result cqref] relaxed [dict get $result relaxed] \
                            title "[dict get $result job title] joint pair"]]
                        lappend jobs [dict create id $key.joint kind direct work $work runs $runs results $results]
                    }
                }
            }
        }
    }
    if {[llength $jobs] == 0} {
        return $state
    }
    set outcome [dogwatch::commands::run_jobs $jobs $workers $folder]
    dict for {id summary} $pending {
        set runs_of {}
        set broken {}
        foreach key [dict get $summary contours] {
            if {[dict get $outcome $key.joint status] ne "ok"} {
                lappend broken "$key: [last_line [dict get $outcome $key.joint output]]"
                continue
            }
            set direct [dict get [read_dict [file join $results $key.joint.result]] direct]
            if {[llength $direct] != 2} {
                lappend broken "$key: [llength $direct] tightness points, expected 2"
                continue
            }
            lappend runs_of $key $direct
        }
        if {[llength $broken] > 0} {
            dict set state failures $id "tightness run: [join $broken {; }]"
            continue
        }
        set verdict [joint_verdict $runs_of [dict get $summary guard]]
        dict set summary tight [dict map {key direct} $runs_of {
            lassign $direct at inside
            list [dict get $at class] [dict get $at margin] [dict get $inside class] [dict get $inside margin]
        }]
        dict set state joint $id [dict remove $summary points]
        if {$verdict ne ""} {
            dict set state failures $id $verdict
        }
    }
    return $state
}

# Joint knee of contour summaries, with the largest guard of them
proc dogwatch::characterise::joint_summary {summaries} {
    set models [lmap summary $summaries {dict get $summary model}]
    set guard 0.0
    foreach summary $summaries {
        set guard [expr {max($guard, [dict get $summary guard])}]
    }
    lassign [dogwatch::fit::joint_knee $models] setup hold
    set shift [expr {$guard * sqrt(0.5)}]
    return [dict create knee [list $setup $hold] guard $guard \
        setup [expr {$setup + $shift}] hold [expr {$hold + $shift}]]
}

# Empty when every state passes at the written pair and one fails at the inward pair
proc dogwatch::characterise::joint_verdict {runs guard} {
    variable tight_extra
    if {[dict size $runs] == 0} {
        error "joint tightness run has no state"
    }
    set inward_fails 0
    dict for {key direct} $runs {
        if {[llength $direct] != 2} {
            error "tightness run of $key gave [llength $direct] points, expected 2"
        }
        lassign $direct at inside
        if {[dict get $at class] != 0} {
            return "fails at its written pair in $key (class [dict get $at class], margin [dict get $at margin])"
        }
        if {[dict get $inside class] != 0} {
            set inward_fails 1
        }
    }
    if {!$inward_fails} {
        return "passes in every side state [format %.2f [expr {$guard + $tight_extra}]] ps inside its written pair, so the pair is not tight"
    }
    return {}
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

# The reason of a failed job: its own error line, which bin/dogwatch prints as
# "dogwatch: ...", before Tcl's note that the child process exited; else the last line
proc dogwatch::characterise::last_line {text} {
    set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] {}]
    set own [lsearch -all -inline -glob $lines {dogwatch: *}]
    if {[llength $own] > 0} {
        return [string range [lindex $own end] [string length "dogwatch: "] end]
    }
    if {[llength $lines] == 0} {
        return "the job printed nothing"
    }
    return [lindex $lines end]
}

# Setup and hold tables of every constrained pin on the grid of its edge pair. An arc
# whose contours did not all trace, fit and pass the tightness run, or whose pairs
# between grid points stay optimistic, is left out with the reason.
proc dogwatch::characterise::arcs {cell grids summaries failures {joint {}} {carries {}}} {
    set arcs {}
    dict for {pin arc} [dict get $cell constrained] {
        set related [dict get $arc related]
        foreach edges [dict get $arc edges] {
            lassign [dict get $grids [list $pin $edges]] clocks datas
            foreach {role kind} [dict get $dogwatch::check::edge_tables $edges] {
                set values {}
                set reasons {}
                foreach rule {between tightness} {
                    if {[dict exists $failures $pin.$edges.$rule]} {
                        lappend reasons [dict get $failures $pin.$edges.$rule]
                    }
                }
                set sides [dict get $arc sides]
                foreach clock $clocks {
                    set row {}
                    foreach data $datas {
                        set worst {}
                        set carried [carried $carries $pin $edges $clock $data]
                        if {[llength $sides] > 1} {
                            set key [joint_key $pin $edges $clock $data]
                            foreach side $sides {
                                set single [contour_key $pin $edges $side $clock $data]
                                if {[dict exists $failures $single]} {
                                    lappend reasons "$single: [dict get $failures $single]"
                                }
                            }
                            if {[dict exists $failures $key]} {
                                lappend reasons "$key: [dict get $failures $key]"
                            } elseif {![dict exists $joint $key]} {
                                lappend reasons "$key: no joint pair"
                            } else {
                                set worst [expr {([dict get $joint $key $role] + $carried) / 1000.0}]
                            }
                            lappend row $worst
                            continue
                        }
                        foreach side $sides {
                            set key [contour_key $pin $edges $side $clock $data]
                            if {[dict exists $failures $key]} {
                                lappend reasons "$key: [dict get $failures $key]"
                                continue
                            }
                            if {![dict exists $summaries $key]} {
                                lappend reasons "$key: not traced"
                                continue
                            }
                            set value [expr {([dict get $summaries $key $role] + $carried) / 1000.0}]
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
                    dict set entry table [dogwatch::table::make $clocks $datas $values]
                }
                lappend arcs $entry
            }
        }
    }
    return $arcs
}

# The carry of a grid point in ps, zero where its arc carries nothing
proc dogwatch::characterise::carried {carries pin edges clock data} {
    set point [list [format %g $clock] [format %g $data]]
    if {[dict exists $carries [list $pin $edges] $point]} {
        return [dict get $carries [list $pin $edges] $point]
    }
    return 0.0
}
