package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch


proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > $tolerance} {
            return 0
        }
    }
    return 1
}
proc near {expected actual} {within 1e-9 $expected $actual}
proc hundredth {expected actual} {within 0.01 $expected $actual}
tcltest::customMatch near near
tcltest::customMatch hundredth hundredth

set scratch [file join [file dirname $here] build tests check]
file delete -force $scratch
file mkdir $scratch

set library_path [file join $here cases check_pairs.lib]
set library [dogwatch::liberty::read $library_path]

# CONTOURS
# Rows of a hyperbolic contour (s - s0)(h - h0) = c at one slew pair, in ps
proc contour_rows {cell edges clock data s0 h0 c} {
    set pi [expr {acos(-1.0)}]
    set relaxed 1016.67
    set base [dict create cell $cell corner tt_025C_1v80 netlist cells/$cell.spice pin D related CLK \
        edges $edges side none clock_slew_ns $clock data_slew_ns $data load_pf 0.00131045 \
        input_rise 50 input_fall 50 output_rise 50 output_fall 50 lower_rise 20 upper_rise 80 \
        lower_fall 20 upper_fall 80 derate 1 pushout 10 cqref_ps 279.4 relaxed_ps $relaxed]
    set rows [list \
        [dict merge $base [dict create angle 0 role traced setup_ps $s0 hold_ps $relaxed low_ps [expr {$s0 - 0.2}] high_ps $s0 probes 13]] \
        [dict merge $base [dict create angle 90 role traced setup_ps $relaxed hold_ps $h0 low_ps [expr {$h0 - 0.2}] high_ps $h0 probes 12]]]
    foreach angle {45 35 55 20 70 10 80 27 62} {
        set a [expr {$angle * $pi / 180.0}]
        set radius [expr {sqrt($c / (cos($a) * sin($a)))}]
        set role [expr {$angle in {27 62} ? "unseen" : "traced"}]
        lappend rows [dict merge $base [dict create angle $angle role $role \
            setup_ps [format %.9g [expr {$s0 + $radius * cos($a)}]] hold_ps [format %.9g [expr {$h0 + $radius * sin($a)}]] \
            low_ps [format %.9g [expr {$radius - 0.2}]] high_ps [format %.9g $radius] probes 8]]
    }
    return [lmap row $rows {lmap column $dogwatch::contours::columns {dict get $row $column}}]
}

set flop_rows [concat \
    [contour_rows check_flop rise_fall 0.01 0.01 70 -30 900] \
    [contour_rows check_flop fall_rise 0.01 0.01 70 -30 900] \
    [contour_rows check_flop rise_fall 1.0 1.2 200 -60 900]]
set all_rows [concat $flop_rows \
    [contour_rows check_outside rise_fall 0.01 0.01 70 -30 900] \
    [contour_rows check_window rise_fall 0.01 0.01 150 -350 100] \
    [contour_rows check_window fall_rise 0.01 0.01 150 -350 100] \
    [contour_rows check_nohold rise_fall 0.01 0.01 70 -30 900] \
    [contour_rows check_nohold fall_rise 0.01 0.01 70 -30 900] \
    [contour_rows check_data_first rise_fall 0.01 0.5 70 -30 900]]
set contour_path [file join $scratch contours.csv]
set flop_path [file join $scratch flop.contour.csv]
dogwatch::contours::write $contour_path check.test $all_rows
dogwatch::contours::write $flop_path check.test $flop_rows
set contours [dogwatch::contours::read $contour_path]

# Pairs of one cell as {edges clock data setup hold verdict}, and its findings
proc pairs_of {cell} {
    lassign [dogwatch::check::pairs $::library $cell $::contours 1000.0] pairs findings
    set brief {}
    foreach pair $pairs {
        lappend brief [list [dict get $pair edges] [dict get $pair clock_slew] [dict get $pair data_slew] \
            [format %.3f [dict get $pair setup]] [format %.3f [dict get $pair hold]] [dict get $pair verdict]]
    }
    return [list $brief $findings]
}

proc pair_of {cell edges} {
    lassign [dogwatch::check::pairs $::library $cell $::contours 1000.0] pairs
    foreach pair $pairs {
        if {[dict get $pair edges] eq $edges} {
            return $pair
        }
    }
    error "no $edges pair for $cell"
}

# A copy of the checked file with one text replaced, for the refusals
proc variant {name from to} {
    set channel [open $::library_path r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "'$from' is not in the checked file"
    }
    set path [file join $::scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# PAIRS

# rise_fall takes setup rise_constraint and hold fall_constraint, fall_rise the other two.
# Every one of the four entries differs, so a swap of either table shows.
test pairs-safe {grid pairs inside the contour are safe, keyed by the setup edge} -body {
    lindex [pairs_of check_flop] 0
} -result {{rise_fall 0.01 0.01 130.000 10.000 safe} {fall_rise 0.01 0.01 125.000 5.000 safe} {rise_fall 1.0 1.2 279.500 -28.450 safe}}

# At CLK 1.0 ns and D 1.2 ns the fractions are 0.5 and 0.7, in the last interval of both axes.
# Setup 0.15 * 0.210 + 0.15 * 0.230 + 0.35 * 0.330 + 0.35 * 0.280 = 0.2795 ns,
# hold 0.15 * -0.005 + 0.15 * 0.002 + 0.35 * -0.035 + 0.35 * -0.045 = -0.02845 ns.
test pairs-between {a pair between grid points is interpolated in both axes} -body {
    set pair [lindex [lindex [dogwatch::check::pairs $library check_flop $contours 1000.0] 0] 2]
    list [dict get $pair setup] [dict get $pair hold]
} -match near -result {279.5 -28.45}

test pairs-no-findings {a cell with every group has no pair findings} -body {
    lindex [pairs_of check_flop] 1
} -result {}

test pairs-outside {a pair outside the contour is optimistic} -body {
    set pair [pair_of check_outside rise_fall]
    list [dict get $pair verdict] [dict get $pair why] [dict get $pair setup] [dict get $pair hold]
} -result {optimistic {outside the contour} 60.0 -40.0}

test pairs-outside-distance {the distance of (60, -40) is 40 sqrt(2) ps} -body {
    dict get [pair_of check_outside rise_fall] distance
} -match hundredth -result 56.5685

# The knee of that contour is (100, 0), so (60, -40) needs 40 ps more on each entry
test pairs-outside-margin {the margin is the time to add to both entries, negative outside} -body {
    dict get [pair_of check_outside rise_fall] margin
} -match hundredth -result -40.0

test pairs-outside-needed {neither table value reaches the corner, so nothing is needed} -body {
    set pair [pair_of check_outside rise_fall]
    list [dict get $pair hold_needed] [dict get $pair setup_needed]
} -result {{} {}}

test pairs-window-zero {setup plus hold of exactly zero is optimistic inside the contour} -body {
    set pair [pair_of check_window rise_fall]
    list [dict get $pair verdict] [dict get $pair why] [expr {[dict get $pair distance] < 0}]
} -result {optimistic {setup plus hold is not positive} 1}

test pairs-window-positive {setup plus hold of 1 ps inside the contour is safe} -body {
    set pair [pair_of check_window fall_rise]
    list [dict get $pair verdict] [format %.3f [expr {[dict get $pair setup] + [dict get $pair hold]}]]
} -result {safe 1.000}

test pairs-missing-hold {a missing hold group is a finding per table, with no pair} -body {
    lassign [dogwatch::check::pairs $library check_nohold $contours 1000.0] pairs findings
    list [llength $pairs] [lmap finding $findings {dict get $finding rule}] [lmap finding $findings {dict get $finding text}]
} -result {0 {{missing constraint} {missing constraint}} {{no hold_rising fall_constraint group for D against CLK} {no hold_rising rise_constraint group for D against CLK}}}

test pairs-edge-tables {the setup edge selects the table} -body {
    set dogwatch::check::edge_tables
} -result {
        rise_fall {setup rise_constraint hold fall_constraint}
        fall_rise {setup fall_constraint hold rise_constraint}
    }

# CLK 0.01 ns and D 0.5 ns sit at index_1 0.5 and index_2 0.01 of a template that
# names the data slew first, which gives 0.200 ns setup and 0.020 ns hold.
test pairs-data-first {a template with the data slew first is read along its own axes} -body {
    set pair [pair_of check_data_first rise_fall]
    list [dict get $pair setup] [dict get $pair hold]
} -match near -result {200 20}

# MARGIN
# The contour (s - 70)(h + 30) = 900 meets the 45 degree line through (100, 0) at its
# knee, so (99.99, -0.01) needs 0.01 ps on each entry and (100.01, 0.01) has 0.01 ps spare.

set measured_path [file join $here cases check_measured.lib]
set measured_library [dogwatch::liberty::read $measured_path]
set margin_path [file join $scratch margin.contour.csv]
dogwatch::contours::write $margin_path check.test [concat \
    [contour_rows check_margin_out rise_fall 0.01 0.01 70 -30 900] \
    [contour_rows check_margin_in rise_fall 0.01 0.01 70 -30 900]]
set margin_contours [dogwatch::contours::read $margin_path]

proc margin_of {cell} {
    lassign [dogwatch::check::pairs $::measured_library $cell $::margin_contours 1000.0] pairs
    set pair [lindex $pairs 0]
    list [dict get $pair verdict] [format %.3f [dict get $pair margin]]
}

test margin-out {a margin of -0.01 ps is optimistic} -body {
    margin_of check_margin_out
} -result {optimistic -0.010}

test margin-in {a margin of +0.01 ps is safe} -body {
    margin_of check_margin_in
} -result {safe 0.010}

test margin-scale {the margin is the distance along 45 degrees over sqrt(2)} -body {
    list [dogwatch::check::margin [expr {sqrt(2.0)}]] [dogwatch::check::margin -1.0]
} -match near -result {-1.0 0.7071067811865476}

# DELAYS AND TRANSITIONS

proc table_findings {cell} {
    lmap finding [dogwatch::check::tables $::library $cell 1000.0] {list [dict get $finding rule] [dict get $finding text]}
}

test negative-delay {a negative cell_rise entry is found and a zero cell_fall is not} -body {
    table_findings check_negative
} -result {{{negative delay} {cell_rise from CLK is -1.0 ps at slew 0.01, load 0.001}}}

test clean-delays {a cell with positive delays and fast transitions has no findings} -body {
    table_findings check_flop
} -result {}

test dog-beyond {transitions past max_transition only beyond max_capacitance are not flagged} -body {
    table_findings check_dog_grid
} -result {}

test dog-within {transitions past max_transition within max_capacitance are flagged} -body {
    table_findings check_dog_all
} -result {{{dog node} {rise_transition is 2.4 at slew 0.01, load 0.1, past max_transition 1.0}} {{dog node} {rise_transition is 3.0 at slew 0.5, load 0.1, past max_transition 1.0}}}

# 0.04 pF is a third of the way from 0.01 to 0.1, which gives 0.6 + 1.8 / 3 = 1.2 and 0.9 + 2.1 / 3 = 1.6
test dog-interpolated {the transition at max_capacitance between grid loads is judged} -body {
    lmap finding [dogwatch::check::tables $library check_dog_middle 1000.0] {
        regexp {is (\S+) at slew (\S+), load (\S+),} [dict get $finding text] -> value slew load
        list $slew $load [format %.4f $value]
    }
} -result {{0.01 0.04 1.2000} {0.5 0.04 1.6000}}

# At 0.02 pF the row at 0.01 ns gives 0.6 + 1.8 / 9 = 0.8, under the limit, and the row at 0.5 ns
# gives 0.9 + 2.1 / 9 = 1.1333, over it
test dog-interpolated-sides {interpolated values are judged on both sides of the limit} -body {
    lmap finding [dogwatch::check::tables $library check_dog_low 1000.0] {
        regexp {^(\S+) is (\S+) at slew (\S+), load (\S+),} [dict get $finding text] -> kind value slew load
        list $kind $slew $load [format %.4f $value]
    }
} -result {{fall_transition 0.5 0.02 1.1333}}

test dog-exact {a transition of exactly max_transition is not flagged, 1e-6 more is} -body {
    table_findings check_dog_exact
} -result {{{dog node} {rise_transition is 1.000001 at slew 0.5, load 0.01, past max_transition 1.0}}}

test dog-default {without max_transition the library default is the limit} -body {
    table_findings check_dog_default
} -result {{{dog node} {rise_transition is 1.500001 at slew 0.5, load 0.01, past max_transition 1.5000000000}}}

test dog-padded {max_capacitance written with more digits than the index is one grid load} -body {
    llength [dogwatch::check::tables $library check_dog_padded 1000.0]
} -result 1

# MEASURED TRANSITIONS
# Records are in ns and pF. The checked Q pins are held to 1.0 ns, except that of
# check_default_limit, and check_between has max_capacitance 0.04 pF, a third of the
# way from 0.01 to 0.1 pF.

proc measured_record {cell rise {fall {}}} {
    if {$fall eq ""} {
        set fall [dict create index_1 [dict get $rise index_1] index_2 [dict get $rise index_2] \
            values [lmap row [dict get $rise values] {lmap value $row {expr {0.1}}}]]
    }
    dict create cell $cell clock CLK output Q delay [dict create rise_transition $rise fall_transition $fall]
}

proc measured_findings {library cell rise {fall {}}} {
    lassign [dogwatch::check::measured $library [measured_record $cell $rise $fall] rec.tcl] findings
    lmap finding $findings {
        list [dict get $finding kind] [dict get $finding slew] [format %.6f [dict get $finding load]] \
            [format %.4f [dict get $finding value]] [format %.4f [dict get $finding limit]] [dict get $finding interpolated]
    }
}

# 0.41 + 1.80 / 3 = 1.01 and 0.39 + 1.80 / 3 = 0.99
set between_low_first {index_1 {0.01 0.5} index_2 {0.01 0.1} values {{0.41 2.21} {0.39 2.19}}}
set between_high_first {index_1 {0.01 0.5} index_2 {0.01 0.1} values {{0.39 2.19} {0.41 2.21}}}

test measured-between {0.01 ns past the limit at max_capacitance is found, 0.01 ns under is not} -body {
    measured_findings $measured_library check_between $between_low_first
} -result {{rise_transition 0.01 0.040000 1.0100 1.0000 1}}

test measured-between-swapped {the same rows in the other order flag the other slew} -body {
    measured_findings $measured_library check_between $between_high_first
} -result {{rise_transition 0.5 0.040000 1.0100 1.0000 1}}

test measured-fall {the fall table is judged as the rise table is} -body {
    measured_findings $measured_library check_between {index_1 {0.01 0.5} index_2 {0.01 0.1} values {{0.1 0.1} {0.1 0.1}}} \
        $between_high_first
} -result {{fall_transition 0.5 0.040000 1.0100 1.0000 1}}

test measured-units {a file in ps and fF gives the same findings} -body {
    measured_findings [dogwatch::liberty::read [file join $here cases check_measured_ps.lib]] check_between $between_low_first
} -result {{rise_transition 0.01 0.040000 1.0100 1.0000 1}}

test measured-on-grid {at a grid load of max_capacitance the entry itself is judged} -body {
    measured_findings $measured_library check_on_grid {index_1 {0.01 0.5} index_2 {0.01 0.04 0.1} values {{0.5 1.01 9.0} {0.5 0.99 9.0}}}
} -result {{rise_transition 0.01 0.040000 1.0100 1.0000 0}}

test measured-past {a load just past max_capacitance is not judged} -body {
    measured_findings $measured_library check_on_grid {index_1 {0.01 0.5} index_2 {0.01 0.04 0.0400001} values {{0.5 0.9 9.0} {0.5 0.9 9.0}}}
} -result {}

test measured-past-counterpart {the same load is judged once max_capacitance reaches it} -body {
    measured_findings $measured_library check_past_grid {index_1 {0.01 0.5} index_2 {0.01 0.04 0.0400001} values {{0.5 0.9 9.0} {0.5 0.9 9.0}}}
} -result {{rise_transition 0.01 0.040000 9.0000 1.0000 0} {rise_transition 0.5 0.040000 9.0000 1.0000 0}}

test measured-default {without max_transition the library default is the limit} -body {
    measured_findings $measured_library check_default_limit {index_1 {0.01 0.5} index_2 {0.01 0.04} values {{0.5 1.51} {0.5 1.49}}}
} -result {{rise_transition 0.01 0.040000 1.5100 1.5000 0}}

test measured-short {a measurement that stops short of max_capacitance fails} -body {
    measured_findings $measured_library check_past_grid {index_1 {0.01 0.5} index_2 {0.01 0.04} values {{0.5 0.9} {0.5 0.9}}}
} -returnCodes error -result {record rec.tcl measures Q rise_transition at loads up to 0.04 pF, short of max_capacitance 0.0400001 pF}

test measured-no-pin {a checked cell without the measured pin fails} -body {
    measured_findings $measured_library check_no_pin $between_low_first
} -returnCodes error -match glob -result {*check_measured.lib: cell check_no_pin has no pin Q, which record rec.tcl measures}

test measured-summary {what was compared is returned with the findings} -body {
    lassign [dogwatch::check::measured $measured_library [measured_record check_between $between_low_first] rec.tcl] findings summary
    list [dict get $summary slews] [dict get $summary loads] [dict get $summary interpolated]
} -result {{0.01 0.5} {0.01 0.04} 1}

# RECORDS

# A transition table with no limit anywhere cannot be judged, which must not pass silently
test tables-no-limit {a transition table without max_transition or default_max_transition fails} -body {
    set channel [open $library_path r]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\s*(default_)?max_transition : [0-9.]+;} $text {}]
    set path [file join $scratch no_limit.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    dogwatch::check::tables [dogwatch::liberty::read $path] check_dog_grid 1000.0
} -returnCodes error -match glob -result {check_dog_grid pin Q has a rise_transition table but neither max_transition nor default_max_transition*}

set record_path [file join $here cases check_record.tcl]
set record_conventions [dogwatch::contour::conventions [dict get $library header] 10]
set record_netlists {check_flop cells/check_flop.spice}

proc record_variant {name from to} {
    set channel [open $::record_path r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "'$from' is not in the record"
    }
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc take_record {path} {
    dogwatch::check::record $path {check_flop} tt_025C_1v80 $::record_netlists $::record_conventions
}

test record-good {a record of the checked cell, corner, netlist and conventions is taken} -body {
    dict get [take_record $record_path] cell
} -result check_flop

test record-missing {a missing record fails by name} -body {
    take_record [file join $scratch no_such_record.tcl]
} -returnCodes error -match glob -result {record */no_such_record.tcl not found}

test record-garbled {a record with a stray brace fails by name} -body {
    take_record [record_variant record_stray_brace "fall_transition \{" "fall_transition \\\{"]
} -returnCodes error -match glob -result {record */record_stray_brace.tcl is not a dictionary}

test record-unbalanced {a record cut off inside a table fails by name} -body {
    set channel [open $record_path r]
    set text [read $channel]
    close $channel
    set path [file join $scratch record_cut.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [string first "fall_transition" $text]+20]
    close $channel
    take_record $path
} -returnCodes error -match glob -result {record */record_cut.tcl is not a dictionary}

test record-no-table {a record without the Q fall_transition table fails by name} -body {
    take_record [record_variant record_no_fall "fall_transition \{" "fall_slew \{"]
} -returnCodes error -match glob -result {record */record_no_fall.tcl has no Q fall_transition table}

test record-bad-value {a record whose table holds a word fails by name} -body {
    take_record [record_variant record_bad_value "0.06 1.3" "0.06 1.3x"]
} -returnCodes error -match glob -result {record */record_bad_value.tcl, Q fall_transition: malformed table, value '1.3x' is not a number}

test record-no-loads {a record whose table has no load axis fails by name} -body {
    take_record [record_variant record_no_loads "index_2 {0.001 0.01 0.1} values {{0.015 0.04 1.2} {0.03 0.06 1.3}}" "values {{0.015 0.04}}"]
} -returnCodes error -match glob -result {record */record_no_loads.tcl, Q fall_transition has no load axis}

test record-no-output {a record that names no output fails by name} -body {
    take_record [record_variant record_no_output "output Q" "outputs Q"]
} -returnCodes error -match glob -result {record */record_no_output.tcl has no output}

test record-other-cell {a record of another cell is refused} -body {
    take_record [record_variant record_other_cell "cell check_flop" "cell check_other"]
} -returnCodes error -match glob -result {record */record_other_cell.tcl is of cell check_other, which no checked contour covers (check_flop)}

test record-other-corner {a record at another corner is refused} -body {
    take_record [record_variant record_other_corner "corner tt_025C_1v80" "corner ss_100C_1v60"]
} -returnCodes error -match glob -result {record */record_other_corner.tcl was measured at corner ss_100C_1v60, the check is at tt_025C_1v80}

test record-other-netlist {a record measured on another netlist is refused} -body {
    take_record [record_variant record_other_netlist "cells/check_flop.spice" "cells/check_flop_drawn.spice"]
} -returnCodes error -match glob -result {record */record_other_netlist.tcl was measured on netlist cells/check_flop_drawn.spice, the contours of check_flop were traced on cells/check_flop.spice}

test record-other-thresholds {a record measured at other slew thresholds is refused} -body {
    take_record [record_variant record_other_thresholds "lower_rise 20.0" "lower_rise 10.0"]
} -returnCodes error -match glob -result {record */record_other_thresholds.tcl was measured with lower_rise 10.0, the file states 20.0; refusing to compare}

test record-missing-convention {a record without a convention fails by name} -body {
    take_record [record_variant record_no_derate " derate 1.0" ""]
} -returnCodes error -match glob -result {record */record_no_derate.tcl has no number for the convention derate}

# PUSH-OUT

test pushout-library {the library's own push-out wins over disagreeing arcs} -body {
    dogwatch::check::pushout [dogwatch::liberty::read [file join $here cases check_pushout.lib]] {check_mixed} 10
} -result 20.000000000

test pushout-arcs {the arcs' push-out wins over the default} -body {
    dogwatch::check::pushout $library {check_flop} 5
} -result 10.000000000

test pushout-disagree {arcs that disagree are refused} -body {
    dogwatch::check::pushout $library {check_flop check_mixed} 10
} -returnCodes error -match glob -result {*check_pairs.lib: constraint arcs disagree on violation_delay_degrade_pct (10.000000000, 15.000000000)}

test pushout-default {without any push-out the default is used} -body {
    dogwatch::check::pushout $library {check_plain check_outside} 7.5
} -result 7.5

test corner-of {the corner is the default operating conditions} -body {
    dogwatch::check::corner_of $library
} -result tt_025C_1v80

# INTERNAL NODES

test internal-slow {an internal node slower than the limit is flagged, one equal to it is not} -body {
    set record [dict create cell dw_dfxtp_1 internal_slews {n1 1.5 n2 1.500001 n3 0.2}]
    lmap finding [dogwatch::check::internal $record 1.5] {list [dict get $finding rule] [dict get $finding pin]}
} -result {{{dog node} n2}}

test internal-none {a record without internal slews has no findings} -body {
    dogwatch::check::internal [dict create cell sky130_fd_sc_hd__dfxtp_1] 1.5
} -result {}

# REFUSALS
# Each of these stops before any direct run is made.

test refuse-thresholds {contours traced at other thresholds are refused by name} -body {
    set path [variant check_threshold40 "input_threshold_pct_rise : 50.000000000" "input_threshold_pct_rise : 40.000000000"]
    dogwatch::findings::run $path [list $flop_path] 10 1 {} {} 0
} -returnCodes error -match glob -result {*check_threshold40.lib: contour * was traced with input_rise 50.0, the file states 40.0; refusing to compare}

test refuse-pushout {contours traced at another push-out are refused} -body {
    set path [variant check_pushout15 "violation_delay_degrade_pct : 10.000000000" "violation_delay_degrade_pct : 15.000000000"]
    dogwatch::findings::run $path [list $flop_path] 10 1 {} {} 0
} -returnCodes error -match glob -result {*check_pushout15.lib: contour * was traced with pushout 10.0, the file states 15.0*}

test refuse-corner {a library at another corner is refused} -body {
    set path [variant check_corner {default_operating_conditions : "tt_025C_1v80"} {default_operating_conditions : "ss_100C_1v60"}]
    dogwatch::findings::run $path [list $flop_path] 10 1 {} {} 0
} -returnCodes error -match glob -result {*check_corner.lib: library corner ss_100C_1v60 differs from the contours' corner tt_025C_1v80}

# The synthetic cells have no netlist, so the between-point searches are replaced by a
# stand-in that records what it was asked and finds every pair safe by 1 ps.
rename dogwatch::between::run real_between_run
proc dogwatch::between::run {pairs corner conventions workers folder} {
    set ::between_asked $pairs
    return [lmap pair $pairs {
        dict merge [dict remove $pair row] [dict create margin 1.0 found {0 0} run "not run" verdict safe]
    }]
}

# Every pair of check_flop is safe and its tables are clean, so no deck is run
test accept-between-asked {the check asks a search at every interval middle and cell centre of both edge pairs} -body {
    set path [variant check_asked "check_pairs" "check_asked"]
    dogwatch::findings::run $path [list $flop_path] 10 1 {} {} 0
    set counts [dict create]
    foreach pair $::between_asked {
        dict incr counts "[dict get $pair edges] [dict get $pair where]"
    }
    list [llength $::between_asked] [lsort [dict keys $counts]] [dict values $counts] \
        [lmap pair [lrange $::between_asked 0 2] {list [dict get $pair clock_slew] [dict get $pair data_slew]}]
} -result {32 {{fall_rise centre} {fall_rise clock} {fall_rise data} {rise_fall centre} {rise_fall clock} {rise_fall data}} {6 6 4 6 6 4} {{0.255 0.01} {0.255 0.5} {0.255 1.5}}}

# An own check stops short of the points between the grid once a grid pair fails
test grid-failing-count {optimistic grid pairs are counted, safe ones are not} -body {
    list [dogwatch::findings::grid_failing {{verdict safe} {verdict optimistic} {verdict optimistic}}] \
        [dogwatch::findings::grid_failing {{verdict safe} {verdict safe}}] [dogwatch::findings::grid_failing {}]
} -result {2 0 0}

test report-between-none {a report without searched pairs says why} -body {
    list [lindex [dogwatch::report::between {}] 0] [lindex [dogwatch::report::grids {}] 0]
} -match glob -result {{No pair between the grid points was searched.*} {No grid is listed*}}

# LEFT-OUT ARCS
# A library written by dog-watch names the arcs it left out in its opening comments, and
# the own check lists those instead of finding them missing.
set nohold_path [file join $scratch nohold.contour.csv]
dogwatch::contours::write $nohold_path check.test [concat \
    [contour_rows check_nohold rise_fall 0.01 0.01 70 -30 900] [contour_rows check_nohold fall_rise 0.01 0.01 70 -30 900]]

proc left_out_variant {name arcs} {
    set lines [list "/* Generated by dog-watch from the netlist cells/check_nohold.spice at tt_025C_1v80; rebuild with make library, do not edit. */"]
    foreach arc $arcs {
        lappend lines "/* Left out: D hold_rising $arc against CLK. between grid points the pair needs 1.51 ps more */"
    }
    variant $name {library ("check_pairs")} "[join $lines \n]\nlibrary (\"check_pairs\")"
}

test left-out-listed {an own check lists the arcs the file names as left out} -body {
    set path [left_out_variant check_left_both {fall_constraint rise_constraint}]
    dogwatch::findings::run $path [list $nohold_path] 10 1 {} {} 1
} -result {}

test left-out-one {an arc missing but not named as left out is still a finding} -body {
    set path [left_out_variant check_left_one {fall_constraint}]
    lmap finding [dogwatch::findings::run $path [list $nohold_path] 10 1 {} {} 1] {dict get $finding text}
} -result {{no hold_rising rise_constraint group for D against CLK}}

test left-out-not-own {a check that is not an own check finds the arcs missing} -body {
    set path [left_out_variant check_left_foreign {fall_constraint rise_constraint}]
    llength [dogwatch::findings::run $path [list $nohold_path] 10 1 {} {} 0]
} -result 2

test left-out-parse {the left-out lines are read up to the first line that is not a comment} -body {
    dogwatch::findings::left_out [left_out_variant check_left_parse {fall_constraint rise_constraint}]
} -result {{D hold_rising fall_constraint CLK} {between grid points the pair needs 1.51 ps more} {D hold_rising rise_constraint CLK} {between grid points the pair needs 1.51 ps more}}

test accept-same {the same conventions and corner are accepted} -body {
    set path [variant check_accept "check_pairs" "check_accept"]
    dogwatch::findings::run $path [list $flop_path] 10 1 {} {} 0
} -result {}

test accept-record {the check judges the measured transitions of its record} -body {
    set path [variant check_accept_record "check_pairs" "check_accept_record"]
    lmap finding [dogwatch::findings::run $path [list $flop_path] 10 1 [list $record_path] {} 0] {dict get $finding text}
} -result {{Q rise_transition measured by dog-watch is 1.6 ns at CLK slew 0.5 ns, load 0.1 pF, past max_transition 1.5 ns}}

test run-record-missing {a missing record fails the whole check by name} -body {
    set path [variant check_record_missing "check_pairs" "check_record_missing"]
    dogwatch::findings::run $path [list $flop_path] 10 1 [list [file join $scratch no_such_record.tcl]] {} 0
} -returnCodes error -match glob -result {record */no_such_record.tcl not found}

test run-record-garbled {a garbled record fails the whole check by name} -body {
    set path [variant check_record_garbled "check_pairs" "check_record_garbled"]
    dogwatch::findings::run $path [list $flop_path] 10 1 [list [record_variant run_garbled "0.06 1.3" "0.06 1.3x"]] {} 0
} -returnCodes error -match glob -result {record */run_garbled.tcl, Q fall_transition: malformed table, value '1.3x' is not a number}

test run-record-twice {two records of one cell are refused} -body {
    set path [variant check_record_twice "check_pairs" "check_record_twice"]
    dogwatch::findings::run $path [list $flop_path] 10 1 [list $record_path [record_variant run_copy "vdd 1.8" "vdd 1.80"]] {} 0
} -returnCodes error -match glob -result {records *check_record.tcl and */run_copy.tcl are both of check_flop}

# DECKS

test deck-name {a direct run's deck is named by its pair} -body {
    dogwatch::findings::deck_name [pair_of check_outside rise_fall]
} -result {check_outside.D.rise_fall.CLK0.01.D0.01.s60.0.h-40.0}

test deck-kept {a deck is copied out of its worker folder with its settings} -body {
    set runs [file join $scratch direct runs w3]
    file mkdir $runs
    foreach {name text} {deck.sp "* deck\n" .spiceinit "set num_threads=1\n"} {
        set channel [open [file join $runs $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set kept [dogwatch::findings::keep_deck [file join $runs deck.sp] [file join $scratch direct decks] pair.name]
    list [file tail [file dirname $kept]] [file tail $kept] [file exists [file join $scratch direct decks .spiceinit]]
} -result {decks pair.name.sp 1}

# REPORT

proc report_lines {pairs findings transitions} {
    set conventions [dogwatch::contour::conventions [dict get $::library header] 10]
    set path [file join $::scratch report.md]
    dogwatch::report::write $path $::library_path tt_025C_1v80 $conventions $pairs $findings $transitions {}
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc report_pairs {} {
    set pairs {}
    foreach cell {check_flop check_outside} {
        foreach pair [lindex [dogwatch::check::pairs $::library $cell $::contours 1000.0] 0] {
            lappend pairs [dict merge $pair [dict create run "not run"]]
        }
    }
    return $pairs
}

test report-rows {the report gives the time to add to each pair and the other findings} -body {
    set lines [report_lines [report_pairs] [dogwatch::check::tables $library check_negative 1000.0] {}]
    list [lindex $lines 0] [regexp -inline {^\d+ of \d+ pairs[^.]*\.} [lsearch -inline -glob $lines "* pairs at *"]] \
        [lsearch -inline -glob $lines "| rise_fall | 0.01 | 0.01 | 60.0 | -40.0 |*"] \
        [lsearch -inline -glob $lines "- negative delay*"]
} -result {{# Setup and hold findings: check_pairs.lib at tt_025C_1v80} {{1 of 4 pairs at the traced slew pairs are optimistic.}} {| rise_fall | 0.01 | 0.01 | 60.0 | -40.0 | optimistic | 40.00 | none | none | not run |} {- negative delay: check_negative cell_rise from CLK is -1.0 ps at slew 0.01, load 0.001}}

test report-margin-heading {the margin column says it is the time to add to both entries} -body {
    lsearch -inline -glob [report_lines [report_pairs] {} {}] "| edges |*"
} -result {| edges | CLK slew (ns) | D slew (ns) | setup (ps) | hold (ps) | verdict | time to add to both setup and hold (ps) | hold needed at this setup (ps) | setup needed at this hold (ps) | direct run |}

test report-dog-nodes {each dog node is listed with its value, slew, load and limit} -body {
    set record [measured_record check_between $between_low_first]
    lassign [dogwatch::check::measured $measured_library $record rec.tcl] findings summary
    set transitions [dogwatch::check::outputs $measured_library check_between $summary]
    set lines [report_lines {} $findings $transitions]
    list [lsearch -inline -glob $lines "| check_between | Q |*"] [lsearch -inline -glob $lines "1 output*"] \
        [lsearch -inline -glob $lines "| check_between | measurement |*"]
} -result {{| check_between | Q | 1 | 0.04 | none | CLK to Q at 2 CLK slews from 0.01 to 0.5 ns and 2 loads from 0.01 to 0.04 pF, the last interpolated |} {1 output transition is past the limit.} {| check_between | measurement | CLK to Q | rise_transition | 0.01 | 0.04 (max_capacitance, interpolated) | 1.01 | 1 |}}

test outputs-kinds {only the transition tables an arc holds are named} -body {
    lmap row [dogwatch::check::outputs $library check_dog_all {}] {dict get $row arcs}
} -result {{{CLK to Q rise_transition}}}

test report-no-dog-node {without a dog node the report says so and what was compared} -body {
    set transitions [dogwatch::check::outputs $library check_flop {}]
    set lines [report_lines {} {} $transitions]
    list [lsearch -inline -glob $lines "| check_flop | Q |*"] [lsearch -inline -glob $lines "No output transition*"]
} -result {{| check_flop | Q | 1.5 | 0.1 | CLK to Q rise_transition and fall_transition | not given |} {No output transition past the limit was found.}}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
