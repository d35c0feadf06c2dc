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

# The distance along 45 degrees is sqrt(2) times the time that moves both setup and
# hold onto the contour, so the margin is taken as that time, negative outside.
proc dogwatch::check::margin {distance} {
    return [expr {-$distance * sqrt(0.5)}]
}

# Holds every (setup, hold) pair of a library against the contours of its cells, one
# pair for each contour, so a pin with side states gives one pair for every state at
# the same slews. Returns the pairs and the findings, each a dict with rule, cell and
# what was seen. Constrained is the cell's configuration of its constrained pins, empty
# for a cell that dog-watch does not describe.
proc dogwatch::check::pairs {library cell contours time_scale {constrained {}}} {
    variable edge_tables
    set keys {}
    dict for {key rows} $contours {
        set first [lindex $rows 0]
        if {[dict get $first cell] ne $cell} {
            continue
        }
        sides [dict create $key $rows]
        if {![dict exists $edge_tables [dict get $first edges]]} {
            error "contour at line [dict get $first line] has unknown edge pair '[dict get $first edges]'"
        }
        lappend keys $key
    }

    # every constrained pin, from the contours and the configuration
    set arcs {}
    foreach key $keys {
        set first [lindex [dict get $contours $key] 0]
        set arc [list [dict get $first pin] [dict get $first related] [dict get $first edges]]
        if {$arc ni $arcs} {
            lappend arcs $arc
        }
    }
    dict for {pin description} $constrained {
        foreach edges [dict get $description edges] {
            if {![dict exists $edge_tables $edges]} {
                error "$cell pin $pin is configured with unknown edge pair '$edges'"
            }
            set arc [list $pin [dict get $description related] $edges]
            if {$arc ni $arcs} {
                lappend arcs $arc
            }
        }
    }

    # missing constraint
    set findings {}
    set missing {}
    set tables [dict create]
    foreach arc $arcs {
        lassign $arc pin related edges
        set found {}
        set complete 1
        foreach {role kind} [dict get $edge_tables $edges] {
            set table [arc_table $library $cell $pin $related ${role}_rising $kind]
            if {$table eq ""} {
                if {"$pin $role $kind" ni $missing} {
                    lappend missing "$pin $role $kind"
                    lappend findings [dict create rule "missing constraint" cell $cell pin $pin related $related \
                        arc [list $pin ${role}_rising $kind $related] \
                        text "no ${role}_rising $kind group for $pin against $related"]
                }
                set complete 0
                continue
            }
            dict set found $role $table
        }
        if {$complete} {
            dict set tables $arc $found
        }
    }
    if {[dict size $constrained] > 0} {
        set uncovered [coverage $cell $contours $keys $tables $constrained]
        if {[llength $uncovered] > 0} {
            lappend findings [dict create rule "uncovered pair" cell $cell \
                text "has no contour for [llength $uncovered] pairs of its tables, which cannot be checked: [join [lrange $uncovered 0 3] {; }][expr {[llength $uncovered] > 4 ? {; ...} : {}}]"]
        }
    }

    # pairs
    set pairs {}
    foreach key $keys {
        set rows [dict get $contours $key]
        set first [lindex $rows 0]
        set pin [dict get $first pin]
        set related [dict get $first related]
        set edges [dict get $first edges]
        if {![dict exists $tables [list $pin $related $edges]]} {
            continue
        }
        set found [dict get $tables [list $pin $related $edges]]
        set clock_slew [dict get $first clock_slew_ns]
        set data_slew [dict get $first data_slew_ns]
        set setup [expr {[constraint_at [dict get $found setup] $clock_slew $data_slew] * $time_scale}]
        set hold [expr {[constraint_at [dict get $found hold] $clock_slew $data_slew] * $time_scale}]
        lassign [dogwatch::contours::model $rows] model
        set distance [dogwatch::fit::distance $model $setup $hold]
        set pair [dict create key $key cell $cell pin $pin related $related edges $edges \
            side [dict get $first side] stay [must_stay $rows] clock_slew $clock_slew data_slew $data_slew \
            setup $setup hold $hold distance $distance margin [margin $distance] \
            hold_needed [dogwatch::fit::hold_at $model $setup] setup_needed [dogwatch::fit::setup_at $model $hold] \
            relaxed [dict get $first relaxed_ps] rows $rows]
        if {$setup + $hold <= 0} {
            dict set pair verdict optimistic
            dict set pair why "setup plus hold is not positive"
        } elseif {[dict get $pair margin] < 0} {
            dict set pair verdict optimistic
            dict set pair why "outside the contour"
        } else {
            dict set pair verdict safe
        }
        lappend pairs $pair
    }
    return [list $pairs $findings]
}

# SIDE STATES

# Every row's side state must read back as pins with levels, so a garbled one stops the
# check at its line rather than forming a contour of its own.
proc dogwatch::check::sides {contours {source {}}} {
    dict for {key rows} $contours {
        foreach row $rows {
            set where "contour row at line [dict get $row line]"
            if {$source ne ""} {
                set where "$source:[dict get $row line]"
            }
            set text [dict get $row side]
            if {$text eq ""} {
                error "$where: no side state"
            }
            if {[catch {dogwatch::contours::side_dict $text} message]} {
                error "$where: $message"
            }
        }
    }
}

proc dogwatch::check::same_side {left right} {
    return [expr {[lsort -stride 2 -index 0 $left] eq [lsort -stride 2 -index 0 $right]}]
}

# A contour where Q must stay has no clock-to-Q, and its rows carry a reference of 0
proc dogwatch::check::must_stay {rows} {
    set first [lindex $rows 0]
    set stay [expr {[dict get $first cqref_ps] == 0}]
    foreach row $rows {
        if {([dict get $row cqref_ps] == 0) != $stay} {
            error "contour rows at lines [dict get $first line] and [dict get $row line] disagree on whether Q must stay (cqref_ps [dict get $first cqref_ps] and [dict get $row cqref_ps])"
        }
    }
    return $stay
}

# A configured cell must have a contour in each of its pin's side states at every grid
# point of the file's tables, because a pair that no contour covers would go unchecked.
# Returns the grid points that no contour covers.
proc dogwatch::check::coverage {cell contours keys tables constrained} {
    set traced [dict create]
    foreach key $keys {
        set first [lindex [dict get $contours $key] 0]
        set pin [dict get $first pin]
        if {![dict exists $constrained $pin]} {
            error "contour at line [dict get $first line] is of $cell pin $pin, which the cell's configuration does not constrain"
        }
        set side [dogwatch::contours::side_dict [dict get $first side]]
        set known 0
        foreach wanted [dict get $constrained $pin sides] {
            if {[same_side $side $wanted]} {
                set known 1
            }
        }
        if {!$known} {
            error "contour at line [dict get $first line] is of side state [dict get $first side], which is not a side state of $cell pin $pin"
        }
        dict lappend traced [list $pin [dict get $first related] [dict get $first edges] [dogwatch::contours::side_text $side]] \
            [list [dict get $first clock_slew_ns] [dict get $first data_slew_ns]]
    }
    set missing {}
    dict for {arc found} $tables {
        lassign $arc pin related edges
        if {![dict exists $constrained $pin]} {
            continue
        }
        lassign [dogwatch::between::grid [dict get $found setup] [dict get $found hold]] clocks datas
        foreach side [dict get $constrained $pin sides] {
            set text [dogwatch::contours::side_text $side]
            set points {}
            if {[dict exists $traced [list $pin $related $edges $text]]} {
                set points [dict get $traced [list $pin $related $edges $text]]
            }
            foreach clock $clocks {
                foreach data $datas {
                    set hit 0
                    foreach point $points {
                        if {[lindex $point 0] == $clock && [lindex $point 1] == $data} {
                            set hit 1
                            break
                        }
                    }
                    if {!$hit} {
                        lappend missing "$pin $edges $text at $related $clock ns, $pin $data ns"
                    }
                }
            }
        }
    }
    return $missing
}

# DELAYS AND SLEWS

# Transitions are compared in ns and loads in pF, whatever the file's units
proc dogwatch::check::scales {library} {
    set header [dict get $library header]
    return [list [expr {[dict get $header time_unit] / 1e-9}] [expr {[dict get $header capacitive_load_unit] / 1e-12}]]
}

# Transition limit and max_capacitance of a pin in the file's own units, empty where absent
proc dogwatch::check::limits {library cell pin} {
    set attributes [dict get $library cells $cell pins $pin]
    set limit {}
    if {[dict exists $attributes max_transition]} {
        set limit [dict get $attributes max_transition]
    } elseif {[dict exists $library header default_max_transition]} {
        set limit [dict get $library header default_max_transition]
    }
    set max_load {}
    if {[dict exists $attributes max_capacitance]} {
        set max_load [dict get $attributes max_capacitance]
    }
    return [list $limit $max_load]
}

proc dogwatch::check::number {value} {
    return [format %.7g $value]
}

proc dogwatch::check::tables {library cell time_scale} {
    lassign [scales $library] to_ns to_pf
    set findings {}
    dict for {pin attributes} [dict get $library cells $cell pins] {
        lassign [limits $library $cell $pin] limit max_load
        foreach arc [dict get $attributes timings] {
            set related [dict get $arc related_pin]
            dict for {kind table} [dict get $arc tables] {
                if {$kind in {cell_rise cell_fall}} {
                    foreach finding [negative_entries $table] {
                        lappend findings [dict create rule "negative delay" cell $cell pin $pin \
                            text "$kind from $related is [format %.1f [expr {[lindex $finding 2] * $time_scale}]] ps at slew [lindex $finding 0], load [lindex $finding 1]"]
                    }
                }
                if {$kind in {rise_transition fall_transition} && $limit eq ""} {
                    error "$cell pin $pin has a $kind table but neither max_transition nor default_max_transition, so the dog-node rule cannot be applied"
                }
                if {$kind in {rise_transition fall_transition}} {
                    foreach finding [slow_entries $table $limit $max_load] {
                        lassign $finding slew load value interpolated
                        lappend findings [dict create rule "dog node" cell $cell pin $pin source file \
                            arc "$related to $pin" kind $kind slew [expr {$slew * $to_ns}] load [expr {$load * $to_pf}] \
                            value [expr {$value * $to_ns}] limit [expr {$limit * $to_ns}] interpolated $interpolated \
                            text "$kind is $value at slew $slew, load $load, past max_transition $limit"]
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

# A load within a part in 1e9 of max_capacitance is taken as max_capacitance, so that a
# unit conversion or a padded number cannot move a grid load across it.
proc dogwatch::check::same_load {left right} {
    return [expr {abs($left - $right) <= 1e-9 * max(abs($left), abs($right))}]
}

# Entries at loads up to max_capacitance, and the value at max_capacitance itself,
# against the transition limit. Loads past max_capacitance are never judged. Each
# entry found is {slew load value interpolated}.
proc dogwatch::check::slow_entries {table limit max_load} {
    set found {}
    if {![dict exists $table index_2]} {
        return $found
    }
    set loads [dict get $table index_2]
    set on_grid [expr {$max_load eq ""}]
    foreach load $loads {
        if {$max_load ne "" && [same_load $load $max_load]} {
            set on_grid 1
        }
    }
    foreach slew [dict get $table index_1] row [dict get $table values] {
        foreach load $loads value $row {
            if {$max_load ne "" && $load > $max_load && ![same_load $load $max_load]} {
                continue
            }
            if {$value > $limit} {
                lappend found [list $slew $load $value 0]
            }
        }
        if {!$on_grid && $max_load < [lindex $loads end]} {
            set value [dogwatch::table::lookup $table $slew $max_load]
            if {$value > $limit} {
                lappend found [list $slew $max_load $value 1]
            }
        }
    }
    return $found
}

# MEASURED TRANSITIONS
# A characterisation record holds its times in ns and its loads in pF.

# Reads the record of a checked cell and refuses it unless it was measured at the
# check's corner, on the contours' netlist and under the file's conventions, and
# holds both output transition tables.
proc dogwatch::check::record {path cells corner netlists conventions} {
    set record [dogwatch::characterise::read_dict $path]
    foreach key {cell corner netlist conventions clock output delay} {
        if {![dict exists $record $key]} {
            error "record $path has no $key"
        }
    }
    set cell [dict get $record cell]
    if {$cell ni $cells} {
        error "record $path is of cell $cell, which no checked contour covers ([join $cells {, }])"
    }
    if {[dict get $record corner] ne $corner} {
        error "record $path was measured at corner [dict get $record corner], the check is at $corner"
    }
    if {[dict get $record netlist] ne [dict get $netlists $cell]} {
        error "record $path was measured on netlist [dict get $record netlist], the contours of $cell were traced on [dict get $netlists $cell]"
    }
    set measured [dict get $record conventions]
    dict for {key value} $conventions {
        if {[catch {dict get $measured $key} recorded] || ![string is double -strict $recorded]} {
            error "record $path has no number for the convention $key"
        }
    }
    set differs [dogwatch::contour::same_conventions $conventions $measured]
    if {$differs ne ""} {
        error "record $path was measured with $differs [dict get $measured $differs], the file states [dict get $conventions $differs]; refusing to compare"
    }
    set output [dict get $record output]
    foreach kind {rise_transition fall_transition} {
        if {[catch {dict get $record delay $kind} table]} {
            error "record $path has no $output $kind table"
        }
        if {[catch {dogwatch::table::check $table} message]} {
            error "record $path, $output $kind: $message"
        }
        if {![dict exists $table index_2]} {
            error "record $path, $output $kind has no load axis"
        }
    }
    return $record
}

# The measured output transitions of a record against the checked pin's limit, at loads
# up to its max_capacitance. The measurement must reach max_capacitance, because the
# value there is interpolated, never extrapolated. Returns the findings and what was
# compared.
# dog-watch's own measurement of a cell read back from the library that dog-watch wrote
# of it, as a record: the first comment names the netlist and the corner, and the
# clock-to-Q transition tables are those that the characterisation measured. It stands
# in for the characterisation's record where none ran, as in make qa.
proc dogwatch::check::written_record {path pushout} {
    if {![file readable $path]} {
        error "written library $path not found"
    }
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    if {![regexp {^/\* Generated by dog-watch from the netlist (\S+) at (\S+);} $first -> netlist corner]} {
        error "$path was not written by dog-watch, so it holds no measurement of its own"
    }
    set library [dogwatch::liberty::read $path]
    set cells [dict keys [dict get $library cells]]
    if {[llength $cells] != 1} {
        error "$path holds [llength $cells] cells, where a written library holds one"
    }
    set cell [lindex $cells 0]
    set description [dogwatch::characterise::cell_config $cell]
    set clock [dict get $description clock]
    set output [dict get $description output]
    set arcs [dogwatch::liberty::timing $library $cell $output rising_edge $clock]
    if {[llength $arcs] != 1} {
        error "$path: $cell has [llength $arcs] rising_edge arcs from $clock to $output, where one is written"
    }
    lassign [scales $library] to_ns to_pf
    set delay {}
    foreach kind {rise_transition fall_transition} {
        if {![dict exists [lindex $arcs 0] tables $kind]} {
            error "$path: $cell $clock to $output has no $kind table"
        }
        set table [dict get [lindex $arcs 0] tables $kind]
        if {[dogwatch::optional $table variable_1] ne "input_net_transition" || ![dict exists $table index_2]} {
            error "$path: $cell $clock to $output $kind is not a table of input slew by load"
        }
        dict set delay $kind [dogwatch::table::make [lmap value [dict get $table index_1] {expr {$value * $to_ns}}] \
            [lmap value [dict get $table index_2] {expr {$value * $to_pf}}] \
            [lmap row [dict get $table values] {lmap value $row {expr {$value * $to_ns}}}]]
    }
    return [dict create cell $cell corner $corner netlist $netlist clock $clock output $output delay $delay \
        conventions [dogwatch::contour::conventions [dict get $library header] $pushout]]
}

proc dogwatch::check::measured {library record path} {
    set cell [dict get $record cell]
    set pin [dict get $record output]
    set clock [dict get $record clock]
    set file [dict get $library file]
    if {![dict exists $library cells $cell pins $pin]} {
        error "$file: cell $cell has no pin $pin, which record $path measures"
    }
    lassign [scales $library] to_ns to_pf
    lassign [limits $library $cell $pin] limit max_load
    if {$limit eq ""} {
        error "$file: $cell pin $pin has no max_transition and the library no default_max_transition"
    }
    set limit [expr {$limit * $to_ns}]
    if {$max_load ne ""} {
        set max_load [expr {$max_load * $to_pf}]
    }

    set findings {}
    set slews {}
    set judged {}
    set interpolated 0
    foreach kind {rise_transition fall_transition} {
        set table [dict get $record delay $kind]
        set loads [dict get $table index_2]
        if {$max_load ne ""} {
            if {$max_load > [lindex $loads end] && ![same_load $max_load [lindex $loads end]]} {
                error "record $path measures $pin $kind at loads up to [number [lindex $loads end]] pF, short of max_capacitance [number $max_load] pF"
            }
            if {$max_load < [lindex $loads 0] && ![same_load $max_load [lindex $loads 0]]} {
                error "record $path measures $pin $kind at loads from [number [lindex $loads 0]] pF, past max_capacitance [number $max_load] pF"
            }
        }
        lappend slews {*}[dict get $table index_1]
        set on_grid [expr {$max_load eq ""}]
        foreach load $loads {
            if {$max_load ne "" && [same_load $load $max_load]} {
                set on_grid 1
            } elseif {$max_load eq "" || $load < $max_load} {
                lappend judged $load
            }
        }
        if {!$on_grid} {
            set interpolated 1
        }
        foreach entry [slow_entries $table $limit $max_load] {
            lassign $entry slew load value at_limit
            set where "load [number $load] pF"
            if {$at_limit} {
                append where " (max_capacitance, interpolated)"
            }
            lappend findings [dict create rule "dog node" cell $cell pin $pin source measurement \
                arc "$clock to $pin" kind $kind slew $slew load $load value $value limit $limit interpolated $at_limit \
                text "$pin $kind measured by dog-watch is [number $value] ns at $clock slew [number $slew] ns, $where, past max_transition [number $limit] ns"]
        }
    }
    set slews [lsort -real -unique $slews]
    set judged [lsort -real -unique $judged]
    if {$max_load ne ""} {
        lappend judged $max_load
    }
    set summary [dict create cell $cell pin $pin clock $clock slews $slews loads $judged interpolated $interpolated]
    return [list $findings $summary]
}

# Output pins with transition tables in the file or in the measurement, and the limits
# they are held to, in ns and pF
proc dogwatch::check::outputs {library cell measured} {
    lassign [scales $library] to_ns to_pf
    set rows {}
    dict for {pin attributes} [dict get $library cells $cell pins] {
        set arcs {}
        foreach arc [dict get $attributes timings] {
            set kinds [lmap kind {rise_transition fall_transition} {
                expr {[dict exists $arc tables $kind] ? $kind : [continue]}
            }]
            if {[llength $kinds] > 0} {
                lappend arcs "[dict get $arc related_pin] to $pin [join $kinds { and }]"
            }
        }
        set summary {}
        if {$measured ne "" && [dict get $measured pin] eq $pin} {
            set summary $measured
        }
        if {[llength $arcs] == 0 && $summary eq ""} {
            continue
        }
        lassign [limits $library $cell $pin] limit max_load
        if {$limit ne ""} {
            set limit [expr {$limit * $to_ns}]
        }
        if {$max_load ne ""} {
            set max_load [expr {$max_load * $to_pf}]
        }
        lappend rows [dict create cell $cell pin $pin limit $limit max_load $max_load \
            arcs [lsort -unique $arcs] measured $summary]
    }
    return $rows
}

# INTERNAL NODES

proc dogwatch::check::internal {record limit} {
    set findings {}
    if {![dict exists $record internal_slews]} {
        return $findings
    }
    foreach {node slew} [dict get $record internal_slews] {
        if {$slew > $limit} {
            lappend findings [dict create rule "dog node" cell [dict get $record cell] pin $node source internal \
                text "internal node $node slews in $slew ns, past default_max_transition $limit"]
        }
    }
    return $findings
}
