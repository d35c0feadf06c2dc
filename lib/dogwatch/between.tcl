namespace eval dogwatch::between {
    variable lead_extra 100.0   ;# ps behind the pair where the search ray starts
    variable cache [file join $dogwatch::root build cache between]
    variable agreement 0.01     ;# ps, search margin against the direct run's class
    variable models {}          ;# digests of model files, by path
    variable deck_units 4       ;# slew pairs a shared deck
}

# POINTS BETWEEN THE GRID

# Middles of every interval along each axis on every grid line, and the centre of every
# grid cell. Each point is {clock_slew data_slew where}.
proc dogwatch::between::points {clock_index data_index} {
    return [dogwatch::table::interval_points $clock_index $data_index {clock data centre}]
}

# Clock and data axes of a constraint table, whichever order its template names
proc dogwatch::between::axes {table} {
    dogwatch::table::check $table
    if {![dict exists $table index_2]} {
        error "constraint table has a single axis, so no slew pair lies between its points"
    }
    set first related_pin_transition
    if {[dict exists $table variable_1]} {
        set first [dict get $table variable_1]
    }
    switch -- $first {
        related_pin_transition {return [list [dict get $table index_1] [dict get $table index_2]]}
        constrained_pin_transition {return [list [dict get $table index_2] [dict get $table index_1]]}
        default {error "constraint table with variable_1 '$first' is not supported"}
    }
}

# Both tables of a pair are interpolated on the union of their grids
proc dogwatch::between::grid {setup_table hold_table} {
    lassign [axes $setup_table] setup_clock setup_data
    lassign [axes $hold_table] hold_clock hold_data
    return [list [lsort -real -unique [concat $setup_clock $hold_clock]] \
        [lsort -real -unique [concat $setup_data $hold_data]]]
}

# The setup and hold tables of each pin, edge pair and side state that the contours
# cover, with the union of their grids and the group's first contour row
proc dogwatch::between::groups {library cell contours} {
    set groups [dict create]
    dict for {key rows} $contours {
        set first [lindex $rows 0]
        if {[dict get $first cell] ne $cell} {
            continue
        }
        dogwatch::check::sides [dict create $key $rows]
        set group [list [dict get $first pin] [dict get $first related] [dict get $first edges] [dict get $first side]]
        if {![dict exists $groups $group]} {
            dict set groups $group $first
        }
    }
    set found {}
    dict for {group first} $groups {
        lassign $group pin related edges side
        if {![dict exists $dogwatch::check::edge_tables $edges]} {
            error "contour at line [dict get $first line] has unknown edge pair '$edges'"
        }
        set tables [dict create]
        foreach {role kind} [dict get $dogwatch::check::edge_tables $edges] {
            set table [dogwatch::check::arc_table $library $cell $pin $related ${role}_rising $kind]
            if {$table eq ""} {
                set tables {}
                break
            }
            dict set tables $role $table
        }
        if {[dict size $tables] == 0} {
            continue
        }
        lappend found [list $group $first $tables {*}[grid [dict get $tables setup] [dict get $tables hold]]]
    }
    return $found
}

# Every interpolated (setup, hold) pair of a cell, one a point between grid points of
# each edge pair and side that the contours cover. The tables are read as an analyser
# reads them, bilinear between the grid points.
proc dogwatch::between::pairs {library cell contours time_scale} {
    set pairs {}
    foreach entry [groups $library $cell $contours] {
        lassign $entry group first tables clock_index data_index
        foreach point [points $clock_index $data_index] {
            lassign $point clock_slew data_slew where
            lappend pairs [read_pair $cell $group $first $tables $clock_slew $data_slew $where $time_scale $clock_index $data_index]
        }
    }
    return $pairs
}

# Every written grid pair of a cell with its carry and guard for the tightness run. The
# carries and guards are given by pin, edge pair, side state and slew pair; a grid pair
# without one stops the check.
proc dogwatch::between::grid_pairs {library cell contours time_scale tightness} {
    set pairs {}
    foreach entry [groups $library $cell $contours] {
        lassign $entry group first tables clock_index data_index
        lassign $group pin related edges side
        foreach clock_slew $clock_index {
            foreach data_slew $data_index {
                set key [list $pin $edges $side [format %g $clock_slew] [format %g $data_slew]]
                if {![dict exists $tightness $key]} {
                    error "$cell $pin $edges [expr {$side eq "none" ? "" : "$side "}]grid pair at $related $clock_slew ns, $pin $data_slew ns has no carry and guard"
                }
                set pair [read_pair $cell $group $first $tables $clock_slew $data_slew grid $time_scale $clock_index $data_index]
                lassign [dict get $tightness $key] carry guard
                lappend pairs [dict merge $pair [dict create carry $carry guard $guard]]
            }
        }
    }
    return $pairs
}

proc dogwatch::between::read_pair {cell group first tables clock_slew data_slew where time_scale clock_index data_index} {
    lassign $group pin related edges side
    set setup [expr {[dogwatch::check::constraint_at [dict get $tables setup] $clock_slew $data_slew] * $time_scale}]
    set hold [expr {[dogwatch::check::constraint_at [dict get $tables hold] $clock_slew $data_slew] * $time_scale}]
    return [dict create cell $cell pin $pin related $related edges $edges side $side \
        clock_slew $clock_slew data_slew $data_slew where $where setup $setup hold $hold \
        clock_index $clock_index data_index $data_index row $first]
}

# Carries and guards of the grid pairs in a results file, by pin, edge pair, side state
# and slew pair
proc dogwatch::between::tightness_of {rows} {
    set tightness [dict create]
    foreach row $rows {
        if {[dict get $row position] ne "grid"} {
            continue
        }
        set key [list [dict get $row pin] [dict get $row edges] [dict get $row side] \
            [format %g [dict get $row clock_slew_ns]] [format %g [dict get $row data_slew_ns]]]
        dict set tightness $key [list [dict get $row carry_ps] [dict get $row guard_ps]]
    }
    return $tightness
}

# DIRECT SEARCH ALONG 45 DEGREES

# The deck's 45 degree ray starts a lead behind the pair, where setup plus hold is not
# positive, and its first probe is the pair itself. The pair is also run once more as a
# direct point, which is the run a finding names.
proc dogwatch::between::job {pair corner_name conventions} {
    variable lead_extra
    set first [dict get $pair row]
    set cell_name [dict get $pair cell]
    set cell [dogwatch::characterise::cell_config $cell_name]
    set corner [dogwatch::characterise::corner_config $corner_name]
    set setup [dict get $pair setup]
    set hold [dict get $pair hold]
    foreach value [list $setup $hold] {
        if {![string is double -strict $value]} {
            error "between-point pair is not a number: '$value'"
        }
    }
    set base [dogwatch::characterise::base_job $cell_name $cell $corner $conventions]
    set work [dict merge $base [dict create \
        data [dict get $pair pin] related [dict get $pair related] edges [dict get $pair edges] \
        side [dogwatch::contours::side_dict [dict get $pair side]] \
        clock_slew [expr {[dict get $pair clock_slew] * 1000.0}] data_slew [expr {[dict get $pair data_slew] * 1000.0}] \
        load [expr {[dict get $first load_pf] * 1e-12}]]]
    set work [dogwatch::ages::apply $work [dict get $first age]]
    set at "[dict get $pair related] [dict get $pair clock_slew] ns, [dict get $pair pin] [dict get $pair data_slew] ns"
    if {[dict get $pair where] eq "grid"} {
        dict set work title "$cell_name [dict get $pair pin] [dict get $pair edges] tightness at $at"
        dict set work plan {}
        dict set work points [list [list $setup $hold] [inward $pair]]
        return [list $work 0.0]
    }
    set lead [expr {max(0.0, ($setup + $hold) / 2.0) + $lead_extra}]
    dict set work title "$cell_name [dict get $pair pin] [dict get $pair edges] between points at $at"
    dict set work s0 [expr {$setup - $lead}]
    dict set work h0 [expr {$hold - $lead}]
    dict set work plan [list [dict create angle 45 seed [expr {$lead * $lead}]]]
    dict set work points [list [list $setup $hold]]
    return [list $work $lead]
}

# The pair where a written grid pair must fail: moved inwards by its carry on both
# entries, then along 45 degrees by the guard plus the tightness distance. The carry is
# a time on each entry and the guard a length along 45 degrees, so they are never added.
proc dogwatch::between::inward {pair} {
    foreach key {setup hold carry guard} {
        if {![dict exists $pair $key] || ![string is double -strict [dict get $pair $key]]} {
            error "tightness pair has no number for $key"
        }
    }
    if {[dict get $pair carry] < 0 || [dict get $pair guard] < 0} {
        error "tightness pair has a negative carry or guard ([dict get $pair carry], [dict get $pair guard] ps)"
    }
    set step [expr {[dict get $pair carry] + ([dict get $pair guard] + $dogwatch::characterise::tight_extra) * sqrt(0.5)}]
    return [list [expr {[dict get $pair setup] - $step}] [expr {[dict get $pair hold] - $step}]]
}

# Margin along 45 degrees, as the time taken off both setup and hold (negative where the
# pair must grow to reach the contour), from the passing end of the search bracket
proc dogwatch::between::margin {search lead} {
    foreach key {angle xl xh} {
        if {![dict exists $search $key] || ![string is double -strict [dict get $search $key]]} {
            error "between-point search has no number for $key"
        }
    }
    if {[dict get $search angle] != 45} {
        error "between-point search ran at [dict get $search angle] degrees, not 45"
    }
    if {[dict get $search xl] >= [dict get $search xh]} {
        error "between-point search bracket \[[dict get $search xl], [dict get $search xh]\] is empty"
    }
    return [expr {$lead - [dict get $search xh] * sqrt(0.5)}]
}

proc dogwatch::between::deck_name {pair} {
    set parts [list [dict get $pair cell] [dict get $pair pin] [dict get $pair edges]]
    if {[dict get $pair side] ne "none"} {
        lappend parts [dict get $pair side]
    }
    lappend parts [expr {[dict get $pair where] eq "grid" ? "tightness" : "between"}] [dict get $pair related][format %g [dict get $pair clock_slew]] [dict get $pair pin][format %g [dict get $pair data_slew]] \
        s[format %.1f [dict get $pair setup]] h[format %.1f [dict get $pair hold]]
    return [join $parts .]
}

# Runs a search at every pair and returns the pairs with their margin, the contour point
# found, the direct run at the pair and the verdict. A grid pair (where grid) runs its
# tightness instead, at the pair and at its inward pair. A search that fails stops the
# check.
# The searches of one pin, edge pair and side state share decks, each of which loads the
# models once and finds each of its slew pairs' reference once. A group is dealt in turn
# over decks of at most deck_units slew pairs, because one deck runs its searches one
# after the other. The count is fixed, so the decks and their results do not depend on
# the number of workers.
# A result is kept under the digest of the small deck that runs its pair alone, with
# the netlist and device models, and a later check whose small deck is the same byte for
# byte takes it instead of running ngspice again. That small deck is the one a finding
# names. Known results, by digest, stand in for runs too: those that a check reads from
# a committed between-point file.
proc dogwatch::between::run {pairs corner_name conventions workers folder {known {}}} {
    variable cache
    set runs [file join $folder runs]
    set results [file join $folder results]
    file delete -force $folder
    file mkdir $cache
    set leads [dict create]
    set works [dict create]
    set digests [dict create]
    set supplies [dict create]
    set groups [dict create]
    foreach pair $pairs {
        set id [deck_name $pair]
        if {[dict exists $leads $id]} {
            continue
        }
        lassign [job $pair $corner_name $conventions] work lead
        dict set leads $id $lead
        dict set works $id $work
        dict set supplies $id [dict get $work vdd]
        set digest [digest $work $id]
        dict set digests $id $digest
        if {![dict exists $known $digest] && ![file readable [file join $cache $digest.result]]} {
            dict lappend groups [list [dict get $pair cell] [dict get $pair pin] [dict get $pair edges] [dict get $pair side]] \
                [list $id $work]
        }
    }
    set jobs {}
    set members [dict create]
    variable deck_units
    if {![string is integer -strict $deck_units] || $deck_units < 1} {
        error "slew pairs a between-point deck must be a positive count, got '$deck_units'"
    }
    dict for {group entries} $groups {
        set count [expr {int(ceil(double([llength $entries]) / $deck_units))}]
        for {set deck 0} {$deck < $count} {incr deck} {
            set share [lmap index [range $deck [llength $entries] $count] {lindex $entries $index}]
            set id [join [concat [lrange $group 0 2] [expr {[lindex $group 3] eq "none" ? {} : [lindex $group 3]}] between deck[expr {$deck + 1}]] .]
            set work [lindex $share 0 1]
            set units [lmap entry $share {
                dict filter [lindex $entry 1] key clock_slew data_slew s0 h0 plan points
            }]
            dict set work title "[lindex $group 0] [join [lrange $group 1 3] { }] between points, [llength $units] slew pairs"
            dict set work units $units
            lappend jobs [dict create id $id kind direct work $work runs $runs results $results]
            dict set members $id [lmap entry $share {lindex $entry 0}]
        }
    }
    set outcome [dogwatch::commands::run_jobs $jobs $workers $folder]
    if {[llength $pairs] > 0} {
        write_text [file join $cache .spiceinit] "set num_threads=1\n"
    }
    dict for {deck status} $outcome {
        if {[dict get $status status] ne "ok"} {
            error "between-point deck $deck failed: [dogwatch::characterise::last_line [dict get $status output]]"
        }
        set result [dogwatch::characterise::read_dict [file join $results $deck.result]]
        set ids [dict get $members $deck]
        if {[llength [dict get $result units]] != [llength $ids]} {
            error "between-point deck $deck gave [llength [dict get $result units]] slew pairs, expected [llength $ids]"
        }
        set share [expr {[dict get $result cpu_seconds] / [llength $ids]}]
        foreach id $ids unit [dict get $result units] {
            set digest [dict get $digests $id]
            set small [file join $cache $digest.sp]
            write_text $small [dogwatch::contour::deck [dict get $works $id] $id]
            dict set unit deck $small
            dict set unit log [dict get $result log]
            dict set unit cpu_seconds $share
            dict set unit probes [expr {[dict get $unit probe_lines] + [llength [dict get $unit direct]]}]
            dogwatch::characterise::write_dict [file join $cache $digest.result] $unit
        }
    }
    set checked {}
    foreach pair $pairs {
        set id [deck_name $pair]
        set digest [dict get $digests $id]
        if {[dict exists $known $digest]} {
            set small [file join $cache $digest.sp]
            write_text $small [dogwatch::contour::deck [dict get $works $id] $id]
            set result [dict merge [dict get $known $digest] [dict create deck $small log {} cpu_seconds 0.0]]
        } else {
            set result [dogwatch::characterise::read_dict [file join $cache $digest.result]]
        }
        if {[dict get $pair where] eq "grid"} {
            set judged [judge_tight $pair $result $folder $id [dict get $supplies $id]]
        } else {
            set judged [judge $pair $result [dict get $leads $id] $folder $id [dict get $supplies $id]]
        }
        dict set judged digest $digest
        dict set judged result [dict filter $result key cqref relaxed searches direct probes]
        lappend checked $judged
    }
    return $checked
}

# Positions of the deck-th of count decks when length entries are dealt in turn
proc dogwatch::between::range {deck length count} {
    set positions {}
    for {set index $deck} {$index < $length} {incr index $count} {
        lappend positions $index
    }
    return $positions
}

proc dogwatch::between::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The small deck's text, with the netlist and the text of every model file that it
# reads, each with the project's folder and the PDK's written as names, so that a copy
# of the project in another folder finds the same digest. A model file's part is taken
# once a process, which never rewrites it.
proc dogwatch::between::digest {work id} {
    variable models
    package require md5
    set text [portable [dogwatch::contour::deck $work $id]]
    append text \n [portable [dogwatch::spice::readfile [dict get $work netlist]]]
    foreach {-> path} [regexp -all -inline -line -nocase {^\.(?:include|inc|lib)\s+"([^"]+)"} [dict get $work model_lines]] {
        if {![dict exists $models $path]} {
            if {![file readable $path]} {
                error "model file $path of a between-point deck not found"
            }
            dict set models $path [string tolower [md5::md5 -hex [portable [dogwatch::spice::readfile $path]]]]
        }
        append text \n [dict get $models $path]
    }
    return [string tolower [md5::md5 -hex $text]]
}

# Text with the project's folder and the PDK's folder replaced by their names
proc dogwatch::between::portable {text} {
    set map [list [file normalize $dogwatch::root] {$ROOT}]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        lappend map [file normalize $::env(PDK_ROOT)] {$PDK_ROOT}
    }
    return [string map $map $text]
}

# The verdict of one pair from its search result. VDD gives Q's excursion in % where Q
# must stay.
proc dogwatch::between::judge {pair result lead folder id {vdd {}}} {
    variable agreement
    set searches [dict get $result searches]
    set direct [dict get $result direct]
    if {[llength $searches] != 1 || [llength $direct] != 1} {
        error "between-point search $id gave [llength $searches] searches and [llength $direct] direct runs, expected one of each"
    }
    set search [lindex $searches 0]
    set run [lindex $direct 0]
    foreach {key value} [list s [dict get $pair setup] h [dict get $pair hold]] {
        if {abs([dict get $run $key] - $value) > 0.01 + 1e-5 * abs($value)} {
            error "between-point run $id ran $key = [dict get $run $key] ps, the pair is [format %.4f $value] ps"
        }
    }
    set margin [margin $search $lead]
    dict set pair margin $margin
    dict set pair found [list [dict get $search s] [dict get $search h]]
    dict set pair cqref [dict get $result cqref]
    dict set pair class [dict get $run class]
    dict set pair probes [dict get $result probes]
    dict set pair cpu_seconds [dict get $result cpu_seconds]
    dict set pair shared [dogwatch::optional $result log]
    dict set pair cq [dict get $run cq]
    dict set pair stay [expr {[dict get $result cqref] == 0}]
    set deck [dogwatch::findings::relative [dogwatch::findings::keep_deck [dict get $result deck] [file join $folder decks] $id]]
    dict set pair deck $deck
    dict set pair run "direct run: [dogwatch::findings::seen $run [dict get $result cqref] $vdd] ($deck)"
    # The direct run decides, and the search must agree with it. A pair that passes lies
    # on or inside the contour, and one that fails outside it, within the rounding of
    # the printed bracket.
    set passed [expr {[dict get $run class] == 0}]
    if {($passed && $margin < -$agreement) || (!$passed && $margin > $agreement)} {
        error "between-point run $id [expr {$passed ? "passes" : "fails"}] at the pair, but its search puts the contour [format %.3f [expr {abs($margin)}]] ps [expr {$passed ? "outside" : "inside"}] it"
    }
    if {[dict get $pair setup] + [dict get $pair hold] <= 0} {
        dict set pair verdict optimistic
        dict set pair why "setup plus hold is not positive"
    } elseif {!$passed} {
        dict set pair verdict optimistic
        dict set pair why "outside the contour"
    } else {
        dict set pair verdict safe
    }
    return [dict remove $pair row]
}

# The tightness of a written grid pair from its two direct runs: the cell must pass at
# the pair and fail at the inward pair. Where a pin has side states, the caller judges
# them together, because the written pair is the joint one.
proc dogwatch::between::judge_tight {pair result folder id {vdd {}}} {
    set direct [dict get $result direct]
    if {[llength [dict get $result searches]] != 0 || [llength $direct] != 2} {
        error "tightness run $id gave [llength [dict get $result searches]] searches and [llength $direct] direct runs, expected two direct runs"
    }
    lassign $direct at inside
    foreach run $direct point [list [list [dict get $pair setup] [dict get $pair hold]] [inward $pair]] {
        foreach key {s h} value $point {
            if {abs([dict get $run $key] - $value) > 0.01 + 1e-5 * abs($value)} {
                error "tightness run $id ran $key = [dict get $run $key] ps, the pair is [format %.4f $value] ps"
            }
        }
    }
    set deck [dogwatch::findings::relative [dogwatch::findings::keep_deck [dict get $result deck] [file join $folder decks] $id]]
    dict set pair deck $deck
    dict set pair cqref [dict get $result cqref]
    dict set pair stay [expr {[dict get $result cqref] == 0}]
    dict set pair class [dict get $at class]
    dict set pair inward_class [dict get $inside class]
    dict set pair inward_pair [inward $pair]
    dict set pair probes [dict get $result probes]
    dict set pair cpu_seconds [dict get $result cpu_seconds]
    dict set pair shared [dogwatch::optional $result log]
    dict set pair run "at the pair: [dogwatch::findings::seen $at [dict get $result cqref] $vdd]; inward: [dogwatch::findings::seen $inside [dict get $result cqref] $vdd] ($deck)"
    dict set pair verdict [tight_verdict [list [dict get $at class] [dict get $inside class]]]
    return [dict remove $pair row]
}

# tight where the cell passes at the pair and fails inwards, loose where it passes at
# both, failing where it fails at the pair
proc dogwatch::between::tight_verdict {classes} {
    lassign $classes at inside
    foreach class $classes {
        if {![string is integer -strict $class] || $class ni {0 1 2 3}} {
            error "unknown point class '$class'"
        }
    }
    if {$at != 0} {
        return failing
    }
    return [expr {$inside != 0 ? "tight" : "loose"}]
}

# Tightness runs by cell, pin, edge pair and slew pair, each with its side states
proc dogwatch::between::by_grid_point {pairs} {
    set points [dict create]
    foreach pair $pairs {
        dict lappend points [list [dict get $pair cell] [dict get $pair pin] [dict get $pair edges] \
            [dict get $pair clock_slew] [dict get $pair data_slew]] $pair
    }
    return $points
}

# Verdicts of the grid pairs of one pin, edge pair and slew pair over its side states:
# the cell must pass at the written pair in every state and fail inwards in one
proc dogwatch::between::tight_joint {pairs} {
    if {[llength $pairs] == 0} {
        error "no tightness run to judge"
    }
    set verdicts [lmap pair $pairs {dict get $pair verdict}]
    if {"failing" in $verdicts} {
        return failing
    }
    return [expr {"tight" in $verdicts ? "tight" : "loose"}]
}

proc dogwatch::between::where_text {pair} {
    switch -- [dict get $pair where] {
        clock {return "middle of the [dict get $pair related] slew interval"}
        data {return "middle of the [dict get $pair pin] slew interval"}
        centre {return "centre of the grid cell"}
        default {error "unknown between-point position '[dict get $pair where]'"}
    }
}

# One finding for an interpolated pair, given its pair in each side state that fails
proc dogwatch::between::finding {pair args} {
    lassign [dogwatch::findings::outside [list $pair {*}$args]] states tail
    return [dict create rule "optimistic pair" cell [dict get $pair cell] pin [dict get $pair pin] \
        sides [lmap each [list $pair {*}$args] {dict get $each side}] \
        text "[dict get $pair edges] between grid points at [dict get $pair related] [format %g [dict get $pair clock_slew]] ns, [dict get $pair pin] [format %g [dict get $pair data_slew]] ns ([where_text $pair])$states: interpolated ([format %.1f [dict get $pair setup]], [format %.1f [dict get $pair hold]]) ps $tail"]
}

# COMMITTED RESULTS

namespace eval dogwatch::between {
    variable columns {
        digest cell pin related edges side clock_slew_ns data_slew_ns position setup_ps hold_ps
        carry_ps guard_ps verdict time_to_add_ps cqref_ps relaxed_ps probes
        search_angle search_setup_ps search_hold_ps search_low search_high search_probes
        run_setup_ps run_hold_ps simulated class cq_ps margin excursion_v
        inward_setup_ps inward_hold_ps inward_simulated inward_class inward_cq_ps inward_margin inward_excursion_v
    }
    variable search_keys {search_angle angle search_setup_ps s search_hold_ps h search_low xl search_high xh search_probes probes}
    variable run_keys {
        {run_setup_ps s run_hold_ps h simulated sim class class cq_ps cq margin margin excursion_v exc}
        {inward_setup_ps s inward_hold_ps h inward_simulated sim inward_class class inward_cq_ps cq inward_margin margin inward_excursion_v exc}
    }
}

# One row a checked pair, with the deck's own figures, so that a check can take the
# result whose digest matches instead of running it again
proc dogwatch::between::write_results {path generator checked} {
    variable columns
    variable search_keys
    variable run_keys
    package require csv
    file mkdir [file dirname $path]
    set lines [list "# generated by dog-watch ($generator); one row per checked pair, times in ps, slews in ns" [csv::join $columns]]
    foreach pair $checked {
        set result [dict get $pair result]
        set grid [expr {[dict get $pair where] eq "grid"}]
        set row [list [dict get $pair digest] [dict get $pair cell] [dict get $pair pin] [dict get $pair related] \
            [dict get $pair edges] [dict get $pair side] [format %g [dict get $pair clock_slew]] \
            [format %g [dict get $pair data_slew]] [dict get $pair where] \
            [format %.4f [dict get $pair setup]] [format %.4f [dict get $pair hold]]]
        if {$grid} {
            lappend row [format %.4f [dict get $pair carry]] [format %.4f [dict get $pair guard]] [dict get $pair verdict] -
        } else {
            lappend row - - [dict get $pair verdict] [format %.4f [expr {-[dict get $pair margin]}]]
        }
        lappend row [dict get $result cqref] [dict get $result relaxed] [dict get $result probes]
        if {$grid} {
            lappend row {*}[lrepeat [expr {[llength $search_keys] / 2}] -]
        } else {
            set search [lindex [dict get $result searches] 0]
            foreach {column key} $search_keys {
                lappend row [dict get $search $key]
            }
        }
        set direct [dict get $result direct]
        foreach index {0 1} keys $run_keys {
            if {$index == 1 && !$grid} {
                lappend row {*}[lrepeat [expr {[llength $keys] / 2}] -]
                continue
            }
            foreach {column key} $keys {
                lappend row [dict get [lindex $direct $index] $key]
            }
        }
        lappend lines [csv::join $row]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The rows of a results file, each a dict by column with its line. A missing file, other
# columns, a short row or a field that is not a number where one must be stops the read.
proc dogwatch::between::read_results {path} {
    variable columns
    variable search_keys
    variable run_keys
    package require csv
    if {![file readable $path]} {
        error "between-point results $path not found"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header 0
    set rows {}
    set number 0
    set text_columns {digest cell pin related edges side position verdict}
    foreach line $lines {
        incr number
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {!$header} {
            if {[join $fields] ne [join $columns]} {
                error "$path:$number: unexpected columns"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields, expected [llength $columns]"
        }
        set row [dict create line $number]
        foreach column $columns value $fields {
            dict set row $column $value
        }
        if {![regexp {^[0-9a-f]{32}$} [dict get $row digest]]} {
            error "$path:$number: digest '[dict get $row digest]' is not 32 hexadecimal digits"
        }
        set position [dict get $row position]
        if {$position ni {clock data centre grid}} {
            error "$path:$number: unknown position '$position'"
        }
        set grid [expr {$position eq "grid"}]
        set verdicts [expr {$grid ? {tight loose failing} : {safe optimistic}}]
        if {[dict get $row verdict] ni $verdicts} {
            error "$path:$number: verdict '[dict get $row verdict]' of a $position pair"
        }
        set absent [expr {$grid ? [concat time_to_add_ps [dict keys $search_keys]] \
            : [concat carry_ps guard_ps [dict keys [lindex $run_keys 1]]]}]
        foreach column $columns {
            if {$column in $text_columns} {
                continue
            }
            set value [dict get $row $column]
            if {$column in $absent} {
                if {$value ne "-"} {
                    error "$path:$number: $column of a $position pair must be '-', found '$value'"
                }
            } elseif {![string is double -strict $value]} {
                error "$path:$number: $column is not a number: '$value'"
            }
        }
        lappend rows $row
    }
    if {!$header} {
        error "$path: no header line"
    }
    return $rows
}

# Results by digest, in the form that a deck's unit gives them
proc dogwatch::between::known {rows} {
    variable search_keys
    variable run_keys
    set known [dict create]
    foreach row $rows {
        set grid [expr {[dict get $row position] eq "grid"}]
        set stay [expr {[dict get $row cqref_ps] == 0}]
        set searches {}
        if {!$grid} {
            set search [dict create role traced]
            foreach {column key} $search_keys {
                dict set search $key [dict get $row $column]
            }
            lappend searches $search
        }
        set direct {}
        foreach keys [lrange $run_keys 0 $grid] {
            set run [dict create stay $stay]
            foreach {column key} $keys {
                dict set run $key [dict get $row $column]
            }
            lappend direct $run
        }
        set result [dict create cqref [dict get $row cqref_ps] relaxed [dict get $row relaxed_ps] \
            probes [dict get $row probes] searches $searches direct $direct]
        if {[dict exists $known [dict get $row digest]] && [dict get $known [dict get $row digest]] ne $result} {
            error "between-point results line [dict get $row line] gives digest [dict get $row digest] another result"
        }
        dict set known [dict get $row digest] $result
    }
    return $known
}
