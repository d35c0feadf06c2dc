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

# Every interpolated (setup, hold) pair of a cell, one a point between grid points of
# each edge pair and side that the contours cover. The tables are read as an analyser
# reads them, bilinear between the grid points.
proc dogwatch::between::pairs {library cell contours time_scale} {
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
    set pairs {}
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
        lassign [grid [dict get $tables setup] [dict get $tables hold]] clock_index data_index
        foreach point [points $clock_index $data_index] {
            lassign $point clock_slew data_slew where
            set setup [expr {[dogwatch::check::constraint_at [dict get $tables setup] $clock_slew $data_slew] * $time_scale}]
            set hold [expr {[dogwatch::check::constraint_at [dict get $tables hold] $clock_slew $data_slew] * $time_scale}]
            lappend pairs [dict create cell $cell pin $pin related $related edges $edges side $side \
                clock_slew $clock_slew data_slew $data_slew where $where setup $setup hold $hold \
                clock_index $clock_index data_index $data_index row $first]
        }
    }
    return $pairs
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
    set lead [expr {max(0.0, ($setup + $hold) / 2.0) + $lead_extra}]
    set base [dogwatch::characterise::base_job $cell_name $cell $corner $conventions]
    set work [dict merge $base [dict create \
        title "$cell_name [dict get $pair pin] [dict get $pair edges] between points at [dict get $pair related] [dict get $pair clock_slew] ns, [dict get $pair pin] [dict get $pair data_slew] ns" \
        data [dict get $pair pin] related [dict get $pair related] edges [dict get $pair edges] \
        side [dogwatch::contours::side_dict [dict get $pair side]] \
        clock_slew [expr {[dict get $pair clock_slew] * 1000.0}] data_slew [expr {[dict get $pair data_slew] * 1000.0}] \
        load [expr {[dict get $first load_pf] * 1e-12}] s0 [expr {$setup - $lead}] h0 [expr {$hold - $lead}] \
        plan [list [dict create angle 45 seed [expr {$lead * $lead}]]] points [list [list $setup $hold]]]]
    return [list $work $lead]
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
    lappend parts between [dict get $pair related][format %g [dict get $pair clock_slew]] [dict get $pair pin][format %g [dict get $pair data_slew]] \
        s[format %.1f [dict get $pair setup]] h[format %.1f [dict get $pair hold]]
    return [join $parts .]
}

# Runs a search at every pair and returns the pairs with their margin, the contour point
# found, the direct run at the pair and the verdict. A search that fails stops the check.
# The searches of one pin, edge pair and side state share decks, each of which loads the
# models once and finds each of its slew pairs' reference once. A group is dealt in turn
# over decks of at most deck_units slew pairs, because one deck runs its searches one
# after the other. The count is fixed, so the decks and their results do not depend on
# the number of workers.
# A result is kept under the digest of the small deck that runs its pair alone, with
# the netlist and device models, and a later check whose small deck is the same byte for
# byte takes it instead of running ngspice again. That small deck is the one a finding
# names.
proc dogwatch::between::run {pairs corner_name conventions workers folder} {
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
        if {![file readable [file join $cache $digest.result]]} {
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
    if {[llength $jobs] > 0} {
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
        set result [dogwatch::characterise::read_dict [file join $cache [dict get $digests $id].result]]
        lappend checked [judge $pair $result [dict get $leads $id] $folder $id [dict get $supplies $id]]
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

# The small deck's text, with the netlist and the digest of every model file that it
# reads. A model file's digest is taken once a process, which never rewrites it.
proc dogwatch::between::digest {work id} {
    variable models
    package require md5
    set text [dogwatch::contour::deck $work $id]
    append text \n [dogwatch::spice::readfile [dict get $work netlist]]
    foreach {-> path} [regexp -all -inline -line -nocase {^\.(?:include|inc|lib)\s+"([^"]+)"} [dict get $work model_lines]] {
        if {![dict exists $models $path]} {
            dict set models $path [dogwatch::release::digest_file $path]
        }
        append text \n [dict get $models $path]
    }
    return [string tolower [md5::md5 -hex $text]]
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
