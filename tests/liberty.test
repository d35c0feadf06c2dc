package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch

proc nearly {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]
                || abs($want - $got) > 1e-12 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch near nearly

proc case {name} {
    return [file join $::here cases $name.lib]
}

# KIT FIXTURE
set kit_path [file join $here fixtures kit_dfxtp_1_tt.lib]
set kit [dogwatch::liberty::read $kit_path]
set dfxtp sky130_fd_sc_hd__dfxtp_1
set setup [lindex [dogwatch::liberty::timing $kit $dfxtp D setup_rising CLK] 0]

test kit-name {library name} -body {
    dict get $kit name
} -result sky130_fd_sc_hd__tt_025C_1v80

test kit-setup-row {first row of the D setup rise_constraint} -body {
    lindex [dict get $setup tables rise_constraint values] 0
} -match near -result {0.0508281 0.1649557 0.2434876}

test kit-setup-index {D setup index_1 from the table group} -body {
    dict get $setup tables rise_constraint index_1
} -match near -result {0.01 0.5 1.5}

test kit-setup-template {template variables are copied into the table} -body {
    set table [dict get $setup tables rise_constraint]
    list [dict get $table template] [dict get $table variable_1] [dict get $table variable_2]
} -result {vio_3_3_1 related_pin_transition constrained_pin_transition}

test kit-slew-thresholds {slew thresholds of 20 and 80 percent} -body {
    set header [dict get $kit header]
    lmap name {
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    } {dict get $header $name}
} -match near -result {20 20 80 80}

test kit-time-unit {time unit in seconds} -body {
    dict get $kit header time_unit
} -match near -result 1e-9

test kit-capacitive-unit {capacitive load unit in farads} -body {
    dict get $kit header capacitive_load_unit
} -match near -result 1e-12

test kit-max-capacitance {Q max_capacitance} -body {
    dict get $kit cells $dfxtp pins Q max_capacitance
} -match near -result 0.162058

test kit-degrade {violation_delay_degrade_pct on the timing group} -body {
    dict get $setup violation_delay_degrade_pct
} -match near -result 10

test kit-ff {flip-flop state names and clock} -body {
    set ff [dict get $kit cells $dfxtp ff]
    list [dict get $ff names] [dict get $ff clocked_on] [dict get $ff next_state]
} -result {{IQ IQ_N} CLK D}

test kit-cell-line {cell group line} -body {
    dict get $kit cells $dfxtp line
} -result 163

test kit-pins {power pins are not signal pins} -body {
    lsort [dict keys [dict get $kit cells $dfxtp pins]]
} -result {CLK D Q}

test kit-clock-arc {CLK to Q arc is rising_edge and non_unate} -body {
    set arc [lindex [dogwatch::liberty::timing $kit $dfxtp Q rising_edge CLK] 0]
    list [dict get $arc timing_sense] [lsort [dict keys [dict get $arc tables]]]
} -result {non_unate {cell_fall cell_rise fall_transition rise_transition}}

test kit-hold-grid {hold table is 3 by 3} -body {
    set hold [lindex [dogwatch::liberty::timing $kit $dfxtp D hold_rising] 0]
    set values [dict get $hold tables fall_constraint values]
    list [llength $values] [lsort -unique [lmap row $values {llength $row}]]
} -result {3 3}

test kit-no-match {no arc of another type} -body {
    dogwatch::liberty::timing $kit $dfxtp D recovery_rising
} -result {}

test kit-conventions {conventions of the kit header} -body {
    lsort [dict keys [dogwatch::liberty::header_conventions $kit]]
} -result [lsort {
    input_threshold_pct_rise input_threshold_pct_fall
    output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library default_max_transition
}]

test kit-raw-order {raw header attributes keep file order} -body {
    lrange [dict get $kit header raw] 0 5
} -result [list delay_model table_lookup bus_naming_style {%s[%d]} time_unit 1ns]

# SMALL LIBRARY
set small [dogwatch::liberty::read [case good]]

test small-units {picoseconds, millivolts and femtofarads} -body {
    set header [dict get $small header]
    list [dict get $header time_unit] [dict get $header voltage_unit] \
        [dict get $header capacitive_load_unit]
} -match near -result {1e-12 1e-3 1e-15}

test small-slew-derate {slew_derate_from_library defaults to 1.0} -body {
    dict get $small header slew_derate_from_library
} -match near -result 1.0

test small-optional-absent {absent optional header attribute has no key} -body {
    dict exists $small header default_max_transition
} -result 0

test small-operating-conditions {operating conditions by name} -body {
    dict get $small operating_conditions typical
} -result {voltage 1.8 process 1 temperature 25}

test small-template-index {table index taken from the template} -body {
    set hold [lindex [dogwatch::liberty::timing $small flop D hold_rising] 0]
    dict get $hold tables rise_constraint index_1
} -result {1 2}

test small-continuation {values continued over two lines} -body {
    set setup [lindex [dogwatch::liberty::timing $small flop D setup_rising] 0]
    dict get $setup tables rise_constraint values
} -result {{50 60} {70 80}}

test small-1d {1-D table has one row and no index_2} -body {
    set pulse [lindex [dogwatch::liberty::timing $small flop CK min_pulse_width] 0]
    set table [dict get $pulse tables rise_constraint]
    list [dict get $table values] [dict exists $table index_2]
} -result {{{100 200 400}} 0}

test small-combinational {timing_type defaults to combinational} -body {
    llength [dogwatch::liberty::timing $small buffer Z combinational A]
} -result 1

test small-related-filter {arcs from another related pin are left out} -body {
    dogwatch::liberty::timing $small flop D setup_rising RN
} -result {}

test small-ff-clear {ff clear attribute} -body {
    dict get $small cells flop ff clear
} -result !RN

test small-unknown-pin {unknown pin is an error} -body {
    dogwatch::liberty::timing $small flop SI setup_rising
} -returnCodes error -match glob -result {*has no pin 'SI'*}

test read-cells-subset {read_cells keeps only the listed cells} -body {
    dict keys [dict get [dogwatch::liberty::read_cells [case good] buffer] cells]
} -result buffer

test read-cells-missing {read_cells with a cell the library lacks} -body {
    dogwatch::liberty::read_cells [case good] sky130_fd_sc_hd__dfxtp_1
} -returnCodes error -match glob -result "[case good]:1: *no cell*"

# GARBLED INPUT
# Each case is the small library with one fault at the given line.
foreach {name line} {
    unbalanced_brace 106
    unbalanced_paren 28
    unterminated_string 44
    unterminated_comment 95
    truncated 68
    stray_token 36
    bad_value 69
    bad_row 69
    bad_header_number 12
    missing_header 1
} {
    test garbled-$name "$name is reported at line $line" -body {
        dogwatch::liberty::read [case $name]
    } -returnCodes error -match glob -result "[case $name]:$line: *"
}

test garbled-missing-name {message names the missing attribute} -body {
    dogwatch::liberty::read [case missing_header]
} -returnCodes error -match glob -result {*slew_upper_threshold_pct_rise*}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
