namespace eval dogwatch::check {
    # Edge pair -> table of the setup arc and of the hold arc
    variable edge_tables {
        rise_fall {setup rise_constraint hold fall_constraint}
        fall_rise {setup fall_constraint hold rise_constraint}
    }
}

# CONVENTIONS

# Push-out limit of a checked file: the library's own, else the one its constraint
# arcs carry (they must agree), else the command line's.
proc dogwatch::check::pushout {library cells fallback} {
    set header [dict get $library header]
    if {[dict exists $header violation_delay_degrade_pct]} {
        return [dict get $header violation_delay_degrade_pct]
    }
    set found {}
    foreach cell $cells {
        dict for {pin attributes} [dict get $library cells $cell pins] {
            foreach arc [dict get $attributes timings] {
                if {[dict get $arc timing_type] in {setup_rising hold_rising setup_falling hold_falling}
                        && [dict exists $arc violation_delay_degrade_pct]} {
                    lappend found [dict get $arc violation_delay_degrade_pct]
                }
            }
        }
    }
    set found [lsort -unique -real $found]
    if {[llength $found] > 1} {
        error "[dict get $library file]: constraint arcs disagree on violation_delay_degrade_pct ([join $found {, }])"
    }
    if {[llength $found] == 1} {
        return [lindex $found 0]
    }
    return $fallback
}

proc dogwatch::check::corner_of {library} {
    foreach {name value} [dict get $library header raw] {
        if {$name eq "default_operating_conditions"} {
            return $value
        }
    }
    if {[dict size [dict get $library operating_conditions]] == 1} {
        return [lindex [dict keys [dict get $library operating_conditions]] 0]
    }
    return {}
}

# PAIRS

proc dogwatch::check::arc_table {library cell pin related type kind} {
    set arcs [dogwatch::liberty::timing $library $cell $pin $type $related]
    if {[llength $arcs] == 0} {
        return {}
    }
    if {[llength $arcs] > 1} {
        error "[dict get $library file]: $cell pin $pin has [llength $arcs] $type arcs to $related"
    }
    set arc [lindex $arcs 0]
    if {![dict exists $arc tables $kind]} {
        return {}
    }
    return [dict get $arc tables $kind]
}

# A constraint table read along the axes its template names
proc dogwatch::check::constraint_at {table clock_slew data_slew} {
    set first related_pin_transition
    if {[dict exists $table variable_1]} {
        set first [dict get $table variable_1]
    }
    switch -- $first {
        related_pin_transition {return [dogwatch::table::lookup $table $clock_slew $data_slew]}
        constrained_pin_transition {return [dogwatch::table::lookup $table $data_slew $clock_slew]}
        default {error "constraint table with variable_1 '$first' is not supported"}
    }
}

# Holds every (setup, hold) pair of a library against the contours of its cells.
# Returns the list of findings, each a dict with rule, cell and what was seen.
proc dogwatch::check::pairs {library cell contours time_scale} {
    variable edge_tables
    set pairs {}
    set findings {}
    set missing {}
    dict for {key rows} $contours {
        set first [lindex $rows 0]
        if {[dict get $first cell] ne $cell} {
            continue
        }
        set pin [dict get $first pin]
        set related [dict get $first related]
        set edges [dict get $first edges]
        if {![dict exists $edge_tables $edges]} {
            error "contour at line [dict get $first line] has unknown edge pair '$edges'"
        }
        set tables {}
        foreach {role kind} [dict get $edge_tables $edges] {
            set table [arc_table $library $cell $pin $related ${role}_rising $kind]
            if {$table eq ""} {
                if {"$pin $role $kind" ni $missing} {
                    lappend missing "$pin $role $kind"
                    lappend findings [dict create rule "missing constraint" cell $cell pin $pin related $related \
                        text "no ${role}_rising $kind group for $pin against $related"]
                }
                set tables {}
                break
            }
            dict set tables $role $table
        }
        if {$tables eq ""} {
            continue
        }
        set clock_slew [dict get $first clock_slew_ns]
        set data_slew [dict get $first data_slew_ns]
        set setup [expr {[constraint_at [dict get $tables setup] $clock_slew $data_slew] * $time_scale}]
        set hold [expr {[constraint_at [dict get $tables hold] $clock_slew $data_slew] * $time_scale}]
        lassign [dogwatch::contours::model $rows] model
        set distance [dogwatch::fit::distance $model $setup $hold]
        set pair [dict create key $key cell $cell pin $pin related $related edges $edges \
            side [dict get $first side] clock_slew $clock_slew data_slew $data_slew setup $setup hold $hold \
            distance $distance hold_needed [dogwatch::fit::hold_at $model $setup] \
            setup_needed [dogwatch::fit::setup_at $model $hold] relaxed [dict get $first relaxed_ps] rows $rows]
        if {$setup + $hold <= 0} {
            dict set pair verdict optimistic
            dict set pair why "setup plus hold is not positive"
        } elseif {$distance > 0} {
            dict set pair verdict optimistic
            dict set pair why "outside the contour"
        } else {
            dict set pair verdict safe
        }
        lappend pairs $pair
    }
    return [list $pairs $findings]
}

# DELAYS AND SLEWS

proc dogwatch::check::tables {library cell time_scale} {
    set findings {}
    set default_max {}
    if {[dict exists $library header default_max_transition]} {
        set default_max [dict get $library header default_max_transition]
    }
    dict for {pin attributes} [dict get $library cells $cell pins] {
        set limit $default_max
        if {[dict exists $attributes max_transition]} {
            set limit [dict get $attributes max_transition]
        }
        set max_load {}
        if {[dict exists $attributes max_capacitance]} {
            set max_load [dict get $attributes max_capacitance]
        }
        foreach arc [dict get $attributes timings] {
            dict for {kind table} [dict get $arc tables] {
                if {$kind in {cell_rise cell_fall}} {
                    foreach finding [negative_entries $table] {
                        lappend findings [dict create rule "negative delay" cell $cell pin $pin \
                            text "$kind from [dict get $arc related_pin] is [format %.1f [expr {[lindex $finding 2] * $time_scale}]] ps at slew [lindex $finding 0], load [lindex $finding 1]"]
                    }
                }
                if {$kind in {rise_transition fall_transition} && $limit ne ""} {
                    foreach finding [slow_entries $table $limit $max_load] {
                        lappend findings [dict create rule "dog node" cell $cell pin $pin \
                            text "$kind is [lindex $finding 2] at slew [lindex $finding 0], load [lindex $finding 1], past max_transition $limit"]
                    }
                }
            }
        }
    }
    return $findings
}

proc dogwatch::check::negative_entries {table} {
    set found {}
    set index_2 {{}}
    if {[dict exists $table index_2]} {
        set index_2 [dict get $table index_2]
    }
    foreach slew [dict get $table index_1] row [dict get $table values] {
        foreach load $index_2 value $row {
            if {$value < 0} {
                lappend found [list $slew $load $value]
            }
        }
    }
    return $found
}

# Entries at loads up to max_capacitance, and the value at max_capacitance itself,
# against the transition limit. Loads past max_capacitance are never judged.
proc dogwatch::check::slow_entries {table limit max_load} {
    set found {}
    if {![dict exists $table index_2]} {
        return $found
    }
    set loads [dict get $table index_2]
    foreach slew [dict get $table index_1] row [dict get $table values] {
        foreach load $loads value $row {
            if {$max_load ne "" && $load > $max_load} {
                continue
            }
            if {$value > $limit} {
                lappend found [list $slew $load $value]
            }
        }
        if {$max_load ne "" && [lsearch -real -exact $loads $max_load] < 0 && $max_load < [lindex $loads end]} {
            set value [dogwatch::table::lookup $table $slew $max_load]
            if {$value > $limit} {
                lappend found [list $slew $max_load $value]
            }
        }
    }
    return $found
}

# INTERNAL NODES

proc dogwatch::check::internal {record limit} {
    set findings {}
    if {![dict exists $record internal_slews]} {
        return $findings
    }
    foreach {node slew} [dict get $record internal_slews] {
        if {$slew > $limit} {
            lappend findings [dict create rule "dog node" cell [dict get $record cell] pin $node \
                text "internal node $node slews in $slew ns, past default_max_transition $limit"]
        }
    }
    return $findings
}
