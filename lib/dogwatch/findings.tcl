namespace eval dogwatch::findings {
    variable glitch_pct 10.0    ;# of VDD, largest excursion of Q where it must stay
}

# Checks one Liberty file against contour files, runs a direct deck at every pair,
# and writes the report when a path is given. Returns the findings.
proc dogwatch::findings::run {path contour_files pushout_default workers record_paths report own {between_files {}}} {
    set contours [dict create]
    set origins [dict create]
    foreach file $contour_files {
        set read [dogwatch::contours::read $file]
        dogwatch::check::sides $read $file
        dict for {key rows} $read {
            if {[dict exists $origins $key]} {
                error "$file:[dict get [lindex $rows 0] line]: contour $key is also in [dict get $origins $key]"
            }
            dict set origins $key $file
            dict set contours $key $rows
        }
    }
    set cells {}
    set corners {}
    set netlists {}
    dict for {key rows} $contours {
        set first [lindex $rows 0]
        if {[dict get $first cell] ni $cells} {
            lappend cells [dict get $first cell]
        }
        lappend corners [dict get $first corner]
        dict set netlists [dict get $first cell] [dict get $first netlist]
    }
    set corners [lsort -unique $corners]
    if {[llength $corners] != 1} {
        error "contour files mix corners: [join $corners {, }]"
    }
    set corner [lindex $corners 0]
    set library [dogwatch::liberty::read_cells $path $cells]

    # conventions must match the traces
    set pushout [dogwatch::check::pushout $library $cells $pushout_default]
    set conventions [dogwatch::contour::conventions [dict get $library header] $pushout]
    dict for {key rows} $contours {
        set traced [dogwatch::contours::conventions_of $rows]
        set differs [dogwatch::contour::same_conventions $conventions $traced]
        if {$differs ne ""} {
            error "$path: contour $key was traced with $differs [dict get $traced $differs], the file states [dict get $conventions $differs]; refusing to compare"
        }
    }
    set library_corner [dogwatch::check::corner_of $library]
    if {$library_corner ne "" && $library_corner ne $corner} {
        error "$path: library corner $library_corner differs from the contours' corner $corner"
    }
    set generated [generated_netlist $path]
    if {$generated ne ""} {
        dict for {cell netlist} $netlists {
            if {$netlist ne $generated} {
                error "$path: written from netlist $generated, but the contours of $cell were traced on $netlist"
            }
        }
    }

    # measurements, one record a cell
    set records [dict create]
    foreach record_path $record_paths {
        set record [dogwatch::check::record $record_path $cells $corner $netlists $conventions]
        set cell [dict get $record cell]
        if {[dict exists $records $cell]} {
            error "records [lindex [dict get $records $cell] 0] and $record_path are both of $cell"
        }
        dict set records $cell [list $record_path $record]
    }

    # rules
    set time_scale [expr {[dict get $library header time_unit] / 1e-12}]
    set listed [left_out $path]
    set left {}
    set findings {}
    set pairs {}
    set transitions {}
    foreach cell $cells {
        lassign [dogwatch::check::pairs $library $cell $contours $time_scale [constrained $cell]] cell_pairs cell_findings
        lappend pairs {*}$cell_pairs
        foreach finding $cell_findings {
            if {$own && [dict get $finding rule] eq "missing constraint" && [dict exists $listed [dict get $finding arc]]} {
                lappend left [dict replace $finding rule "left out" \
                    text "[dict get $finding text], left out by the writer: [dict get $listed [dict get $finding arc]]"]
                continue
            }
            lappend findings $finding
        }
        lappend findings {*}[dogwatch::check::tables $library $cell $time_scale]
        set measured {}
        if {[dict exists $records $cell]} {
            lassign [dict get $records $cell] record_path record
            lassign [dogwatch::check::measured $library $record $record_path] found measured
            lappend findings {*}$found
            lappend findings {*}[internal $library $record $record_path]
        }
        lappend transitions {*}[dogwatch::check::outputs $library $cell $measured]
    }

    # direct runs at optimistic pairs, and at every pair for a report
    set folder [file join $dogwatch::root build check $corner [file rootname [file tail $path]]]
    # A library that dog-watch wrote ran its written pairs in the contour decks already
    set pairs [direct $pairs $corner $conventions $workers $folder [expr {$report ne "" && !$own}]]
    foreach group [optimistic $pairs {cell pin related edges clock_slew data_slew}] {
        lappend findings [finding {*}$group]
    }

    # committed between-point results, taken where a deck's digest matches
    set results {}
    if {[llength $between_files] == 0} {
        foreach file $contour_files {
            set beside [file join [file dirname $file] [regsub {\.contour\.csv$} [file tail $file] {}].between.csv]
            if {$beside ne $file && [file exists $beside]} {
                lappend between_files $beside
            }
        }
    }
    foreach file $between_files {
        lappend results {*}[dogwatch::between::read_results $file]
    }
    set known [dogwatch::between::known $results]

    # interpolated pairs between the grid points, and the tightness of written pairs
    # A library that dog-watch wrote fails on one optimistic grid pair already, so its
    # points between are then not searched, and the check says so.
    set between {}
    set written {}
    foreach cell $cells {
        lappend between {*}[dogwatch::between::pairs $library $cell $contours $time_scale]
        if {$own && [llength [dogwatch::between::groups $library $cell $contours]] > 0} {
            if {[llength $results] == 0} {
                error "$path: $cell has setup and hold tables, but no between-point results give their carries and guards"
            }
            lappend written $cell
        }
    }
    set failing [grid_failing $pairs]
    set between_note "The file has no setup and hold tables for the traced edge pairs, so no pair lies between grid points."
    set tight {}
    if {[llength [uncovered $findings]] > 0} {
        dogwatch::commands::say "  [llength $between] pairs between grid points and the tightness runs not made: table pairs without a contour"
        set between_note "No pair between the grid points was searched and no tightness run was made, because pairs of the tables have no contour."
        set between {}
    } elseif {$own && $failing > 0} {
        dogwatch::commands::say "  [llength $between] pairs between grid points and the tightness runs not made: $failing pairs at the grid points are optimistic"
        set between_note "No pair between the grid points was searched and no tightness run was made, because $failing pairs at the grid points of this library, which dog-watch wrote, are optimistic already."
        set between {}
    } else {
        set grid {}
        foreach cell $written {
            lappend grid {*}[dogwatch::between::grid_pairs $library $cell $contours $time_scale [dogwatch::between::tightness_of $results]]
        }
        set checked [dogwatch::between::run [concat $between $grid] $corner $conventions $workers $folder.between $known]
        set between [lmap pair $checked {expr {[dict get $pair where] ne "grid" ? $pair : [continue]}}]
        set tight [lmap pair $checked {expr {[dict get $pair where] eq "grid" ? $pair : [continue]}}]
        set taken [llength [lmap pair $checked {expr {[dict exists $known [dict get $pair digest]] ? 1 : [continue]}}]]
        dogwatch::commands::say "  [llength $checked] between-point and tightness runs, $taken taken from committed results"
    }
    foreach group [optimistic $between {cell pin related edges clock_slew data_slew where}] {
        lappend findings [dogwatch::between::finding {*}$group]
    }
    lappend findings {*}[loose $tight]
    if {$report ne ""} {
        dogwatch::report::write $report $path $corner $conventions $pairs [concat $findings $left] $transitions $between $own $between_note $tight
    }
    foreach item $left {
        dogwatch::commands::say "  left out, as the file states: [dict get $item cell] [dict get $item text]"
    }
    return $findings
}

# Findings of table pairs that no contour covers, which fail any check
proc dogwatch::findings::uncovered {findings} {
    return [lmap finding $findings {expr {[dict get $finding rule] eq "uncovered pair" ? $finding : [continue]}}]
}

# A finding for each written grid pair that is not tight over its side states
proc dogwatch::findings::loose {tight} {
    set findings {}
    dict for {point group} [dogwatch::between::by_grid_point $tight] {
        set verdict [dogwatch::between::tight_joint $group]
        if {$verdict eq "tight"} {
            continue
        }
        set first [lindex $group 0]
        set runs [join [lmap pair $group {
            expr {[dict get $pair side] eq "none" ? [dict get $pair run] : "[dict get $pair side]: [dict get $pair run]"}
        }] "; "]
        lassign [dict get $first inward_pair] inward_setup inward_hold
        set what [expr {$verdict eq "failing" ? "fails at the pair" : "passes at the inward pair ([format %.1f $inward_setup], [format %.1f $inward_hold]) ps, carry [format %.2f [dict get $first carry]] ps and guard [format %.2f [dict get $first guard]] ps plus 2 ps inside it"}]
        lappend findings [dict create rule "tightness" cell [dict get $first cell] pin [dict get $first pin] \
            sides [lmap pair $group {dict get $pair side}] \
            text "[dict get $first edges] written pair at [dict get $first related] [format %g [dict get $first clock_slew]] ns, [dict get $first pin] [format %g [dict get $first data_slew]] ns ([format %.1f [dict get $first setup]], [format %.1f [dict get $first hold]]) ps is not tight: the cell $what, $runs"]
    }
    return $findings
}

# The constrained pins of a cell that dog-watch describes, else empty
proc dogwatch::findings::constrained {cell} {
    lassign [dogwatch::characterise::load_config] cells
    if {![dict exists $cells $cell constrained]} {
        return {}
    }
    return [dict get $cells $cell constrained]
}

# OPTIMISTIC PAIRS

# Optimistic pairs grouped by the file's pair they share, each group ordered by side state
proc dogwatch::findings::optimistic {pairs fields} {
    set groups [dict create]
    foreach pair $pairs {
        if {[dict get $pair verdict] ne "optimistic"} {
            continue
        }
        dict lappend groups [lmap field $fields {dict get $pair $field}] $pair
    }
    return [lmap group [dict values $groups] {lsort -command by_side $group}]
}

proc dogwatch::findings::by_side {left right} {
    return [string compare [dict get $left side] [dict get $right side]]
}

# Where a finding's pair fails and what it needs: the side states named after the
# slews, and the time to add to reach each state's contour with its direct run
proc dogwatch::findings::outside {group} {
    set sides [lmap pair $group {dict get $pair side}]
    set first [lindex $group 0]
    set states {}
    if {$sides ne "none"} {
        set states " in side state[expr {[llength $sides] > 1 ? "s" : ""}] [join_words $sides]"
    }
    set tail "needs [format %.2f [expr {-[dict get $first margin]}]] ps more on both setup and hold to reach the contour"
    if {[llength $group] == 1} {
        return [list $states "$tail, [dict get $first run]"]
    }
    append tail " of [dict get $first side], [dict get $first run]"
    foreach pair [lrange $group 1 end] {
        append tail "; and [format %.2f [expr {-[dict get $pair margin]}]] ps more to reach that of [dict get $pair side], [dict get $pair run]"
    }
    return [list $states $tail]
}

proc dogwatch::findings::join_words {words} {
    if {[llength $words] <= 2} {
        return [join $words " and "]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# One finding for a pair of the file at a grid point, given its pair in each side state
# that fails
proc dogwatch::findings::finding {pair args} {
    set group [list $pair {*}$args]
    lassign [outside $group] states tail
    return [dict create rule "optimistic pair" cell [dict get $pair cell] pin [dict get $pair pin] \
        sides [lmap each $group {dict get $each side}] \
        text "[dict get $pair edges] at [dict get $pair related] [dict get $pair clock_slew] ns, [dict get $pair pin] [dict get $pair data_slew] ns$states: ([format %.1f [dict get $pair setup]], [format %.1f [dict get $pair hold]]) ps $tail"]
}

proc dogwatch::findings::grid_failing {pairs} {
    set count 0
    foreach pair $pairs {
        if {[dict get $pair verdict] eq "optimistic"} {
            incr count
        }
    }
    return $count
}

# Internal-node slews of a team cell against the file's default_max_transition
proc dogwatch::findings::internal {library record record_path} {
    if {![dict exists $record internal_slews]} {
        return {}
    }
    if {![dict exists $library header default_max_transition]} {
        error "[dict get $library file]: no default_max_transition to hold the internal nodes of record $record_path against"
    }
    lassign [dogwatch::check::scales $library] to_ns
    return [dogwatch::check::internal $record [expr {[dict get $library header default_max_transition] * $to_ns}]]
}

# Arcs that a library written by dog-watch names as left out, {pin timing_type kind related}
# to the reason it gives
proc dogwatch::findings::left_out {path} {
    set channel [open $path r]
    set arcs {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^/\* Left out: (\S+) (\S+) (\S+) against (\S+)\. (.*) \*/$} $line -> pin type kind related reason]} {
            dict set arcs [list $pin $type $kind $related] $reason
        } elseif {![string match "/\**" $line]} {
            break
        }
    }
    close $channel
    return $arcs
}

proc dogwatch::findings::generated_netlist {path} {
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    if {[regexp {^/\* Generated by dog-watch from the netlist (\S+) at } $first -> netlist]} {
        return $netlist
    }
    return {}
}

# One small deck per pair, which also reproduces the finding by hand
proc dogwatch::findings::direct {pairs corner_name conventions workers folder every} {
    set corner [dogwatch::characterise::corner_config $corner_name]
    set jobs {}
    set runs [file join $folder runs]
    set results [file join $folder results]
    file delete -force $folder
    foreach pair $pairs {
        set id [deck_name $pair]
        if {[dict get $pair setup] + [dict get $pair hold] <= 0} {
            continue
        }
        if {!$every && [dict get $pair verdict] eq "safe"} {
            continue
        }
        set first [lindex [dict get $pair rows] 0]
        set cell [dogwatch::characterise::cell_config [dict get $pair cell]]
        set base [dogwatch::characterise::base_job [dict get $pair cell] $cell $corner $conventions]
        set work [dict merge $base [dict create title "[dict get $pair cell] [dict get $pair pin] [dict get $pair edges] direct run" \
            data [dict get $pair pin] related [dict get $pair related] edges [dict get $pair edges] \
            side [dogwatch::contours::side_dict [dict get $pair side]] \
            clock_slew [expr {[dict get $pair clock_slew] * 1000.0}] data_slew [expr {[dict get $pair data_slew] * 1000.0}] \
            load [expr {[dict get $first load_pf] * 1e-12}] cqref [dict get $first cqref_ps] \
            relaxed [dict get $first relaxed_ps] plan {} points [list [list [dict get $pair setup] [dict get $pair hold]]]]]
        set work [dogwatch::ages::apply $work [dict get $first age]]
        lappend jobs [dict create id $id kind direct work $work runs $runs results $results]
    }
    set outcome [dogwatch::commands::run_jobs $jobs $workers $folder]
    set checked {}
    foreach pair $pairs {
        set id [deck_name $pair]
        if {[dict get $pair setup] + [dict get $pair hold] <= 0} {
            dict set pair run "not simulated: the pulse never reaches the threshold"
            dict set pair class 2
            lappend checked $pair
            continue
        }
        if {!$every && [dict get $pair verdict] eq "safe"} {
            dict set pair run "not run"
            lappend checked $pair
            continue
        }
        if {[dict get $outcome $id status] ne "ok"} {
            error "direct run at pair $id failed: [dogwatch::characterise::last_line [dict get $outcome $id output]]"
        }
        set result [dogwatch::characterise::read_dict [file join $results $id.result]]
        set run [lindex [dict get $result direct] 0]
        set deck [relative [keep_deck [dict get $result deck] [file join $folder decks] $id]]
        dict set pair deck $deck
        dict set pair class [dict get $run class]
        dict set pair cq [dict get $run cq]
        dict set pair cqref [dict get [lindex [dict get $pair rows] 0] cqref_ps]
        set seen [seen $run [dict get $pair cqref] [dict get $corner vdd]]
        if {[dict get $pair cqref] == 0} {
            dict set pair excursion [excursion $run [dict get $corner vdd]]
        } elseif {[dict get $run class] <= 1} {
            dict set pair pushout [expr {100.0 * ([dict get $run cq] / [dict get $pair cqref] - 1.0)}]
        }
        dict set pair run "direct run: $seen ($deck)"
        lappend checked $pair
    }
    return $checked
}

# What a direct run at a pair showed. Where Q must change, that is whether it captured
# and its push-out. Where Q must stay, whose contour has a reference of 0, it is how
# far Q left its rail, in % of VDD.
proc dogwatch::findings::seen {run cqref {vdd {}}} {
    variable glitch_pct
    set class [dict get $run class]
    if {![string is double -strict $class] || $class != int($class) || int($class) ni {0 1 2 3}} {
        error "unknown point class '$class'"
    }
    set class [expr {int($class)}]
    set stay [expr {[dict exists $run stay] && [dict get $run stay] == 1}]
    if {$stay && $cqref != 0} {
        error "direct run is of a point where Q must stay, but its contour has a clock-to-Q of $cqref ps"
    }
    if {!$stay && $cqref == 0} {
        error "direct run gives no excursion of Q, but its contour is one where Q must stay"
    }
    if {$stay} {
        if {[dict exists $run sim] && [dict get $run sim] == 0} {
            return "not simulated: the pulse never reaches the threshold"
        }
        set left [excursion $run $vdd]
        if {($class == 0) != ($left <= $glitch_pct)} {
            error "direct run gives class $class where Q must stay, but Q left its rail by [format %.4f $left]% of VDD against the glitch limit of [format %g $glitch_pct]%"
        }
        set text [percent $left $glitch_pct]
        switch -- $class {
            0 {return "Q held its rail, largest excursion $text% of VDD"}
            1 {return "Q left its rail by $text% of VDD and came back"}
            2 {return "Q left its rail by $text% of VDD and ended at the other rail"}
            3 {return "Q left its rail by $text% of VDD and ended at mid-rail"}
        }
    }
    switch -- $class {
        0 {set seen "captured on time"}
        1 {set seen "captured late"}
        2 {set seen "wrong value captured"}
        3 {set seen "Q left at mid-rail"}
    }
    if {$class <= 1} {
        set pushout [expr {100.0 * ([dict get $run cq] / $cqref - 1.0)}]
        append seen ", clock-to-Q [format %.1f [dict get $run cq]] ps ([format %+.1f $pushout]% against [format %.1f $cqref] ps)"
    }
    return $seen
}

# A percentage with one decimal, or with more where one would put it on the other side
# of the limit from the value itself
proc dogwatch::findings::percent {value limit} {
    set side [expr {($value > $limit) - ($value < $limit)}]
    for {set digits 1} {$digits < 6} {incr digits} {
        set text [format %.${digits}f $value]
        if {($text > $limit) - ($text < $limit) == $side} {
            break
        }
    }
    return $text
}

# Q's largest excursion from its preload rail in % of VDD, from the run's volts
proc dogwatch::findings::excursion {run vdd} {
    if {![dict exists $run exc] || ![string is double -strict [dict get $run exc]]} {
        error "direct run where Q must stay has no excursion of Q"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "no supply voltage to give Q's excursion against: '$vdd'"
    }
    return [expr {100.0 * [dict get $run exc] / $vdd}]
}

# A deck is named by its pair, so that the report names the same deck on every run
proc dogwatch::findings::deck_name {pair} {
    set parts [list [dict get $pair cell] [dict get $pair pin] [dict get $pair edges]]
    if {[dict get $pair side] ne "none"} {
        lappend parts [dict get $pair side]
    }
    lappend parts [dict get $pair related][dict get $pair clock_slew] [dict get $pair pin][dict get $pair data_slew] \
        s[format %.1f [dict get $pair setup]] h[format %.1f [dict get $pair hold]]
    return [join $parts .]
}

# The run folder of a deck is that of whichever worker ran it, so the deck is copied
# into a folder of its own, with the simulator settings that it ran under.
proc dogwatch::findings::keep_deck {deck folder name} {
    file mkdir $folder
    set kept [file join $folder $name.sp]
    file copy -force $deck $kept
    file copy -force [file join [file dirname $deck] .spiceinit] [file join $folder .spiceinit]
    return $kept
}

proc dogwatch::findings::relative {path} {
    set root [file normalize $dogwatch::root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}
