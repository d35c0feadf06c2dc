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

# Every pair of check_flop is safe and its tables are clean, so no deck is run
test accept-same {the same conventions and corner are accepted} -body {
    set path [variant check_accept "check_pairs" "check_accept"]
    dogwatch::findings::run $path [list $flop_path] 10 1 {} {} 0
} -result {}

# REPORT

test report-rows {the report gives each pair's margin and the other findings} -body {
    set pairs {}
    foreach cell {check_flop check_outside} {
        foreach pair [lindex [dogwatch::check::pairs $library $cell $contours 1000.0] 0] {
            lappend pairs [dict merge $pair [dict create run "not run"]]
        }
    }
    set findings [dogwatch::check::tables $library check_negative 1000.0]
    set conventions [dogwatch::contour::conventions [dict get $library header] 10]
    set path [file join $scratch report.md]
    dogwatch::report::write $path $library_path tt_025C_1v80 $conventions $pairs $findings
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [regexp -inline {^\d+ of \d+ pairs[^.]*\.} [lsearch -inline -glob $lines "* pairs at *"]] \
        [lsearch -inline -glob $lines "| rise_fall | 0.01 | 0.01 | 60.0 | -40.0 |*"] \
        [lsearch -inline -glob $lines "- negative delay*"]
} -result {{# Setup and hold findings: check_pairs.lib at tt_025C_1v80} {{1 of 4 pairs at the grid points are optimistic.}} {| rise_fall | 0.01 | 0.01 | 60.0 | -40.0 | optimistic | -56.57 | none | none | not run |} {- negative delay: check_negative cell_rise from CLK is -1.0 ps at slew 0.01, load 0.001}}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
