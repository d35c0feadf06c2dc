namespace eval dogwatch::writer {
    variable margin 0.001       ;# ns kept under max_transition
    variable load_digits 5      ;# pF, a step of 0.01 fF
}

# The body of liberty/header.lib, read through the Liberty reader first so that a
# broken header stops the writer before anything is written.
proc dogwatch::writer::header_body {path} {
    dogwatch::liberty::read $path
    set text [dogwatch::spice::readfile $path]
    set open [string first "\{" $text]
    set close [string last "\}" $text]
    if {$open < 0 || $close < $open} {
        error "$path: no library group"
    }
    return [string trim [string range $text [expr {$open + 1}] [expr {$close - 1}]] \n]
}

proc dogwatch::writer::number {value} {
    if {![string is double -strict $value]} {
        error "table value is not a number: '$value'"
    }
    return [format %.10f $value]
}

proc dogwatch::writer::index_text {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc dogwatch::writer::table_text {kind template table indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind (\"$template\") \{"]
    lappend lines "$pad    index_1([index_text [dict get $table index_1]]);"
    if {[dict exists $table index_2]} {
        lappend lines "$pad    index_2([index_text [dict get $table index_2]]);"
    }
    set rows [lmap row [dict get $table values] {index_text $row}]
    lappend lines "$pad    values([join $rows ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc dogwatch::writer::template_name {prefix table} {
    set size [llength [dict get $table index_1]]
    if {[dict exists $table index_2]} {
        append size _[llength [dict get $table index_2]]
    }
    return ${prefix}_$size
}

# OUTPUT LIMITS

proc dogwatch::writer::transition_tables {tables} {
    set result [dict create]
    foreach edge {rise fall} {
        if {![dict exists $tables ${edge}_transition]} {
            error "no ${edge}_transition table"
        }
        set table [dict get $tables ${edge}_transition]
        dogwatch::table::check $table
        if {![dict exists $table index_2]} {
            error "${edge}_transition has no load index"
        }
        dict set result $edge $table
    }
    return $result
}

# Worst interpolated transition at one load over every row of both edges, as
# {value slew edge}. The first of equal values is kept.
proc dogwatch::writer::worst_at {tables load} {
    set worst {}
    dict for {edge table} [transition_tables $tables] {
        foreach slew [dict get $table index_1] {
            set value [dogwatch::table::lookup $table $slew $load]
            if {$worst eq "" || $value > [lindex $worst 0]} {
                set worst [list $value $slew $edge]
            }
        }
    }
    return $worst
}

# True when the checker's own dog-node rule finds nothing above the ceiling with
# max_capacitance at this load
proc dogwatch::writer::holds {tables load ceiling} {
    dict for {edge table} [transition_tables $tables] {
        if {[llength [dogwatch::check::slow_entries $table $ceiling $load]] > 0} {
            return 0
        }
    }
    return 1
}

proc dogwatch::writer::load_text {count} {
    variable load_digits
    return [format %.${load_digits}f [expr {$count * 10.0 ** -$load_digits}]]
}

# Largest load, rounded down to the load step, at which every row of both
# transition tables stays at or below the limit less the margin. Where no row
# reaches it, the largest load of the index.
proc dogwatch::writer::max_load {tables limit} {
    variable margin
    variable load_digits
    if {![string is double -strict $limit] || $limit <= $margin} {
        error "max_transition of '$limit' ns leaves no room for the $margin ns margin"
    }
    set ceiling [expr {$limit - $margin}]
    set edges [transition_tables $tables]
    set first {}
    set last {}
    dict for {edge table} $edges {
        set loads [dict get $table index_2]
        if {$first eq "" || [lindex $loads 0] > $first} {
            set first [lindex $loads 0]
        }
        if {$last eq "" || [lindex $loads end] < $last} {
            set last [lindex $loads end]
        }
    }

    # ends of the load index
    if {![holds $tables $first $ceiling]} {
        lassign [worst_at $tables $first] value slew edge
        error "${edge}_transition is $value ns at slew $slew ns and the smallest load $first pF,\
            past max_transition $limit ns less [expr {1000.0 * $margin}] ps"
    }
    if {[holds $tables $last $ceiling]} {
        lassign [worst_at $tables $last] value slew edge
        return [dict create load $last reached 0 value $value slew $slew edge $edge ceiling $ceiling]
    }

    # first crossing of the ceiling along each row
    set crossing $last
    dict for {edge table} $edges {
        set loads [dict get $table index_2]
        foreach row [dict get $table values] {
            for {set upper 1} {$upper < [llength $loads]} {incr upper} {
                set high [lindex $row $upper]
                if {$high > $ceiling} {
                    set low [lindex $row $upper-1]
                    set start [lindex $loads $upper-1]
                    set end [lindex $loads $upper]
                    set crossing [expr {min($crossing, $start + ($ceiling - $low) / ($high - $low) * ($end - $start))}]
                    break
                }
            }
        }
    }

    # The straight-line crossing and the checker's lookup can differ in the last
    # bit, so the rounded load is settled against the lookup itself.
    set count [expr {int(floor($crossing * 10.0 ** $load_digits))}]
    for {set moves 0} {[holds $tables [load_text [expr {$count + 1}]] $ceiling]} {incr moves} {
        if {$moves == 3} {
            error "max_capacitance search does not settle above [load_text $count] pF"
        }
        incr count
    }
    for {set moves 0} {![holds $tables [load_text $count] $ceiling]} {incr moves} {
        if {$moves == 3 || $count <= 1} {
            error "max_capacitance search does not settle below [load_text $count] pF"
        }
        incr count -1
    }
    set load [load_text $count]
    lassign [worst_at $tables $load] value slew edge
    return [dict create load $load reached 1 value $value slew $slew edge $edge ceiling $ceiling]
}

# Limits written on the output pin. The record must carry a transient at the
# load that the tables give, which has not exceeded max_transition and agrees
# with the tables there.
proc dogwatch::writer::output_limits {record header} {
    set cell [dict get $record cell]
    foreach {attribute unit scale} {time_unit ns 1e-9 capacitive_load_unit pF 1e-12} {
        if {abs([dict get $header $attribute] / $scale - 1.0) > 1e-9} {
            error "header $attribute is not 1$unit, the unit of the record"
        }
    }
    if {![dict exists $header default_max_transition]} {
        error "header has no default_max_transition"
    }
    set limit [dict get $header default_max_transition]
    if {[catch {max_load [dict get $record delay] $limit} found]} {
        error "$cell: no max_capacitance: $found"
    }
    set load [dict get $found load]

    # confirm run
    if {![dict exists $record confirm]} {
        error "record of $cell has no confirm run of max_capacitance"
    }
    set confirm [dict get $record confirm]
    if {[dict exists $confirm error]} {
        error "$cell: the confirm run of max_capacitance failed: [dict get $confirm error]"
    }
    foreach key {slew load edge measured} {
        if {![dict exists $confirm $key]} {
            error "confirm run of $cell has no $key"
        }
    }
    foreach key {slew load measured} {
        if {![string is double -strict [dict get $confirm $key]]} {
            error "confirm run of $cell: $key is not a number: '[dict get $confirm $key]'"
        }
    }
    set measured [dict get $confirm measured]
    set edge [dict get $confirm edge]
    if {[dict get $confirm load] != $load || [dict get $confirm slew] != [dict get $found slew]
            || $edge ne [dict get $found edge]} {
        error "$cell: the confirm run was at [dict get $confirm load] pF, slew [dict get $confirm slew] ns, $edge,\
            but the tables give max_capacitance $load pF, worst at slew [dict get $found slew] ns, [dict get $found edge]"
    }
    if {$measured > $limit} {
        error "$cell: Q $edge transition at max_capacitance $load pF is $measured ns in the confirm run,\
            past max_transition $limit ns"
    }
    set miss [expr {abs($measured - [dict get $found value])}]
    if {$miss > [dogwatch::delay::bound $measured]} {
        error "$cell: Q $edge transition at max_capacitance $load pF is $measured ns in the confirm run,\
            the tables give [format %.6g [dict get $found value]] ns"
    }
    return [dict create max_capacitance $load max_transition $limit]
}

# LIBRARY

# Input pins are written from the measured capacitance. A pin that the function or an
# arc names without one would drop out of the file, and with it the pin's arcs, while
# an analyser still reads the function.
proc dogwatch::writer::check_pins {record} {
    set cell [dict get $record cell]
    set pins [dict keys [dict get $record capacitance]]
    set output [dict get $record output]
    if {$output in $pins} {
        error "$cell: output $output has a measured input capacitance"
    }
    set clock [dict get $record clock]
    if {$clock ni $pins} {
        error "$cell: clock $clock has no measured capacitance"
    }
    set next_state [dict get $record next_state]
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $next_state] {
        if {$name ni $pins && $name ni [dict get $record state]} {
            error "$cell: next_state '$next_state' reads $name, which has no measured capacitance"
        }
    }
    foreach arc [dict get $record constraints] {
        foreach name [list [dict get $arc pin] [dict get $arc related]] {
            if {$name ni $pins} {
                error "$cell: [dict get $arc pin] [dict get $arc timing_type] [dict get $arc kind] against\
                    [dict get $arc related] names $name, which has no measured capacitance"
            }
        }
    }
}

# Writes one library for one cell and corner from a characterisation record
proc dogwatch::writer::library {record header path} {
    set cell [dict get $record cell]
    set corner [dict get $record corner]
    set vdd [dict get $record vdd]
    set templates [dict create]
    check_pins $record

    # timing groups
    set constraint_groups [dict create]
    foreach arc [dict get $record constraints] {
        if {[dict get $arc status] ne "written"} {
            continue
        }
        set name [template_name constraint [dict get $arc table]]
        dict set templates $name [list related_pin_transition constrained_pin_transition [dict get $arc table]]
        set group [list [dict get $arc pin] [dict get $arc related] [dict get $arc timing_type]]
        dict lappend constraint_groups $group [table_text [dict get $arc kind] $name [dict get $arc table] 16]
    }
    set delay_groups {}
    foreach kind {cell_fall cell_rise fall_transition rise_transition} {
        if {![dict exists $record delay $kind]} {
            error "record of $cell has no $kind table"
        }
        set table [dict get $record delay $kind]
        set name [template_name delay $table]
        dict set templates $name [list input_net_transition total_output_net_capacitance $table]
        lappend delay_groups [table_text $kind $name $table 16]
    }
    set limits [output_limits $record [dict get [dogwatch::liberty::read $header] header]]

    # header
    set lines [list "/* Generated by dog-watch from the netlist [dict get $record netlist] at $corner; rebuild with make library, do not edit. */"]
    foreach arc [dict get $record constraints] {
        if {[dict get $arc status] ne "written"} {
            lappend lines "/* Left out: [dict get $arc pin] [dict get $arc timing_type] [dict get $arc kind] against [dict get $arc related]. [string map {*/ {* /}} [dict get $arc reason]] */"
        }
    }
    lappend lines "library (\"dogwatch_${cell}_$corner\") \{"
    lappend lines [header_body $header]
    lappend lines "    nom_process : 1.0000000000;" "    nom_temperature : [number [dict get $record temp]];" \
        "    nom_voltage : [number $vdd];" "    default_operating_conditions : \"$corner\";"
    lappend lines "    operating_conditions (\"$corner\") \{" "        process : 1.0000000000;" \
        "        temperature : [number [dict get $record temp]];" "        voltage : [number $vdd];" "    \}"
    foreach {supply level} {VGND 0 VNB 0 VPB 1 VPWR 1} {
        lappend lines "    voltage_map (\"$supply\", [number [expr {$level * $vdd}]]);"
    }
    foreach name [lsort [dict keys $templates]] {
        lassign [dict get $templates $name] variable_1 variable_2 table
        lappend lines "    lu_table_template (\"$name\") \{" "        variable_1 : \"$variable_1\";" \
            "        variable_2 : \"$variable_2\";" "        index_1([index_text [dict get $table index_1]]);" \
            "        index_2([index_text [dict get $table index_2]]);" "    \}"
    }

    # cell
    lappend lines "    cell (\"$cell\") \{" "        area : [number [dict get $record area]];"
    lappend lines "        ff (\"[lindex [dict get $record state] 0]\",\"[lindex [dict get $record state] 1]\") \{" \
        "            clocked_on : \"[dict get $record clock]\";" "            next_state : \"[dict get $record next_state]\";" "        \}"
    dict for {supply type} [dict get $record pg_pins] {
        lappend lines "        pg_pin (\"$supply\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$supply\";" "        \}"
    }
    dict for {pin capacitance} [dict get $record capacitance] {
        lappend lines "        pin (\"$pin\") \{" "            direction : \"input\";"
        if {$pin eq [dict get $record clock]} {
            lappend lines "            clock : \"true\";"
        }
        lappend lines "            capacitance : [number [dict get $capacitance capacitance]];" \
            "            fall_capacitance : [number [dict get $capacitance fall]];" \
            "            rise_capacitance : [number [dict get $capacitance rise]];" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        dict for {group tables} $constraint_groups {
            lassign $group constrained related type
            if {$constrained ne $pin} {
                continue
            }
            lappend lines "            timing () \{" "                related_pin : \"$related\";" \
                "                timing_type : \"$type\";"
            lappend lines {*}$tables
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    set output [dict get $record output]
    lappend lines "        pin (\"$output\") \{" "            direction : \"output\";" \
        "            function : \"[lindex [dict get $record state] 0]\";" \
        "            max_capacitance : [number [dict get $limits max_capacitance]];" \
        "            max_transition : [number [dict get $limits max_transition]];" \
        "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
        "            timing () \{" "                related_pin : \"[dict get $record clock]\";" \
        "                timing_sense : \"non_unate\";" "                timing_type : \"rising_edge\";"
    lappend lines {*}$delay_groups
    lappend lines "            \}" "        \}" "    \}" "\}"

    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    dogwatch::liberty::read $path.part
    file rename -force $path.part $path
    return $path
}
