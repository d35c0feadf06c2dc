package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require dogwatch
if {[info commands ::dogwatch::path::compare] eq ""} {
    source [file join $root lib dogwatch path.tcl]
}

set scratch [file join $root build tests path]
file delete -force $scratch
file mkdir $scratch

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-9} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch near near

proc case {name} {
    return [file join $::here cases $name]
}

proc readfile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# An OpenSTA log with one line replaced, by default the hand-written one
proc sta_log {pattern replacement {name path_sta.txt}} {
    set text [readfile [case $name]]
    if {[regsub -line -- $pattern $text $replacement edited] != 1} {
        error "pattern $pattern matches no line"
    }
    return $edited
}

# COMPARE
test compare-over-above {OpenSTA just over 10% above ngspice fails} -body {
    dict get [dogwatch::path::compare 1.1001 1.0] pass
} -result 0

test compare-under-above {OpenSTA just under 10% above ngspice passes} -body {
    dict get [dogwatch::path::compare 1.0999 1.0] pass
} -result 1

test compare-over-below {OpenSTA just over 10% below ngspice fails} -body {
    dict get [dogwatch::path::compare 0.8999 1.0] pass
} -result 0

test compare-under-below {OpenSTA just under 10% below ngspice passes} -body {
    dict get [dogwatch::path::compare 0.9001 1.0] pass
} -result 1

test compare-error {signed error in percent of the ngspice arrival} -body {
    set above [dogwatch::path::compare 0.75 0.6]
    set below [dogwatch::path::compare 0.6 0.75]
    list [dict get $above error_pct] [dict get $below error_pct]
} -match near -result {25.0 -20.0}

test compare-exact-binary {exactly 10% passes on both signs with binary-exact values} -body {
    list [dict get [dogwatch::path::compare 11.0 10.0] pass] [dict get [dogwatch::path::compare 9.0 10.0] pass]
} -result {1 1}

test compare-exact-decimal {exactly 10% passes on both signs with the decimals OpenSTA prints} -body {
    list [dict get [dogwatch::path::compare 1.1 1.0] pass] [dict get [dogwatch::path::compare 0.9 1.0] pass]
} -result {1 1}

test compare-limit {the limit given replaces the default} -body {
    set verdict [dogwatch::path::compare 1.06 1.0 5.0]
    list [dict get $verdict limit_pct] [dict get $verdict pass]
} -result {5.0 0}

test compare-sta-text {an OpenSTA arrival that is not a number fails} -body {
    dogwatch::path::compare 0.71x 0.75
} -returnCodes error -result {OpenSTA arrival is not a number: '0.71x'}

test compare-spice-empty {an empty ngspice arrival fails} -body {
    dogwatch::path::compare 0.71 {}
} -returnCodes error -result {ngspice arrival is not a number: ''}

test compare-spice-nan {a NaN ngspice arrival fails as not a number} -body {
    dogwatch::path::compare 0.71 nan
} -returnCodes error -result {ngspice arrival is not a number: 'nan'}

test compare-spice-zero {a zero ngspice arrival fails} -body {
    dogwatch::path::compare 0.71 0
} -returnCodes error -result {ngspice arrival 0 ns is not after the clock edge}

test compare-spice-negative {a negative ngspice arrival fails} -body {
    dogwatch::path::compare 0.71 -0.75
} -returnCodes error -result {ngspice arrival -0.75 ns is not after the clock edge}

# LOAD_CASE
test case-counter {the committed counter case loads} -body {
    set loaded [dogwatch::path::load_case [file join $root tests cases counter_path.tcl]]
    list [dict get $loaded top] [dict get $loaded clock] [dict get $loaded launch] \
        [dict get $loaded capture] [dict get $loaded edge] [dict get $loaded inputs rst]
} -result {counter clk {net count[0] sense rise} {net count[3] sense rise} 9 {1 1 0}}

test case-edge-two {edge 2, the first edge after the first, loads} -body {
    dict get [dogwatch::path::load_case [case path_case_edge_two.tcl]] edge
} -result 2

test case-missing {a missing case file fails} -body {
    dogwatch::path::load_case [case path_case_absent.tcl]
} -returnCodes error -match glob -result {path case */path_case_absent.tcl not found}

test case-no-key {a case without edge fails} -body {
    dogwatch::path::load_case [case path_case_no_key.tcl]
} -returnCodes error -match glob -result {*path_case_no_key.tcl: no 'edge'}

test case-unknown-key {a case with an unknown key fails} -body {
    dogwatch::path::load_case [case path_case_unknown_key.tcl]
} -returnCodes error -match glob -result {*path_case_unknown_key.tcl: unknown key 'corner'}

test case-bad-sense {a capture sense other than rise or fall fails} -body {
    dogwatch::path::load_case [case path_case_bad_sense.tcl]
} -returnCodes error -match glob -result {*: capture sense 'high' is neither rise nor fall}

test case-low-edge {edge 1 fails} -body {
    dogwatch::path::load_case [case path_case_low_edge.tcl]
} -returnCodes error -match glob -result {*: edge '1' is not a clock edge after the first}

test case-bad-value {an input value other than 0 or 1 fails} -body {
    dogwatch::path::load_case [case path_case_bad_value.tcl]
} -returnCodes error -match glob -result {*: input din has the value 'x'}

test case-no-path {a file that sets no path fails} -body {
    dogwatch::path::load_case [case path_case_no_path.tcl]
} -returnCodes error -match glob -result {*path_case_no_path.tcl: sets no 'path'}

test case-garbled {a file that is not valid Tcl fails} -body {
    dogwatch::path::load_case [case path_case_garbled.tcl]
} -returnCodes error -match glob -result {*path_case_garbled.tcl: missing close-brace}

# READ_SDC AND PORT_CONSTRAINT
set counter_sdc [dogwatch::path::read_sdc [file join $root tests cases counter.sdc]]

test sdc-clock {period and transition of clk} -body {
    list [dict get $counter_sdc clocks clk period] [dict get $counter_sdc clocks clk transition] \
        [dict get $counter_sdc clocks clk ports]
} -result {4.0 0.1 clk}

test sdc-input {input delay and transition on rst, none on clk} -body {
    list [dogwatch::path::port_constraint $counter_sdc rst input_delay] \
        [dogwatch::path::port_constraint $counter_sdc rst input_transition] \
        [dogwatch::path::port_constraint $counter_sdc clk input_delay]
} -result {0.5 0.1 {}}

test sdc-load {load on a bus bit and on a single port} -body {
    list [dogwatch::path::port_constraint $counter_sdc {count[7]} load] \
        [dogwatch::path::port_constraint $counter_sdc dout load]
} -result {0.005 0.005}

test sdc-bus-pattern {count[*] names bus bits, not the port countx} -body {
    list [dogwatch::path::port_constraint $counter_sdc {count[0]} load] \
        [dogwatch::path::port_constraint $counter_sdc countx load] \
        [dogwatch::path::port_constraint $counter_sdc count7 load]
} -result {0.005 {} {}}

test sdc-narrow-last {a later set_load on one bit overrides the bus pattern, as in OpenSTA} -body {
    set constraints [dogwatch::path::read_sdc [case path_sdc_narrow_last.sdc]]
    list [dogwatch::path::port_constraint $constraints {count[7]} load] \
        [dogwatch::path::port_constraint $constraints {count[6]} load]
} -result {0.05 0.005}

test sdc-wide-last {a later set_load on the bus pattern overrides the bit, as in OpenSTA} -body {
    set constraints [dogwatch::path::read_sdc [case path_sdc_wide_last.sdc]]
    list [dogwatch::path::port_constraint $constraints {count[7]} load] \
        [dogwatch::path::port_constraint $constraints {count[6]} load]
} -result {0.005 0.005}

test sdc-bus-name {a bus named without a bit covers every bit, as in OpenSTA} -body {
    set constraints [dogwatch::path::read_sdc [case path_sdc_bus_name.sdc]]
    dogwatch::path::port_constraint $constraints {count[7]} load
} -result 0.07

test sdc-unknown-command {an SDC command with no stand-in fails} -body {
    dogwatch::path::read_sdc [case path_sdc_unknown_command.sdc]
} -returnCodes error -match glob -result {*path_sdc_unknown_command.sdc: invalid command name "set_false_path"}

test sdc-unknown-option {an unknown option fails} -body {
    dogwatch::path::read_sdc [case path_sdc_unknown_option.sdc]
} -returnCodes error -match glob -result {*path_sdc_unknown_option.sdc: unknown option -pin_load}

test sdc-unknown-clock {an input delay against a clock the SDC does not create fails} -body {
    dogwatch::path::read_sdc [case path_sdc_unknown_clock.sdc]
} -returnCodes error -match glob -result {*path_sdc_unknown_clock.sdc: input_delay names unknown clock fast}

test sdc-negative-load {a negative load fails} -body {
    dogwatch::path::read_sdc [case path_sdc_negative_load.sdc]
} -returnCodes error -match glob -result {*path_sdc_negative_load.sdc: load is negative: -0.005}

test sdc-negative-transition {a negative clock transition fails} -body {
    dogwatch::path::read_sdc [case path_sdc_negative_transition.sdc]
} -returnCodes error -match glob -result {*path_sdc_negative_transition.sdc: set_clock_transition is negative: -0.1}

test sdc-zero-period {a clock period of zero fails} -body {
    dogwatch::path::read_sdc [case path_sdc_zero_period.sdc]
} -returnCodes error -match glob -result {*path_sdc_zero_period.sdc: create_clock has a period of 0}

test sdc-not-number {a value with a unit suffix fails} -body {
    dogwatch::path::read_sdc [case path_sdc_not_number.sdc]
} -returnCodes error -match glob -result {*path_sdc_not_number.sdc: input_delay is not a number: '0.5ns'}

test sdc-extra-argument {a second port list fails rather than being dropped} -body {
    dogwatch::path::read_sdc [case path_sdc_extra_argument.sdc]
} -returnCodes error -match glob -result {*path_sdc_extra_argument.sdc: *}

test sdc-missing {a missing SDC fails} -body {
    dogwatch::path::read_sdc [case path_sdc_absent.sdc]
} -returnCodes error -match glob -result {SDC */path_sdc_absent.sdc not found}

# SOURCES
test input-points {one fall and one rise, centred on period times cycle plus the input delay} -body {
    dogwatch::path::input_points {1 0 0 1} 4.0 0.5 {0.2 0.1} 1.8 5
} -match near -result {0 1.8 4.45 1.8 4.55 0 12.4 0 12.6 1.8}

test input-points-rise {a rise uses the first ramp and holds the last value} -body {
    dogwatch::path::input_points {0 1} 4.0 0.5 {0.2 0.1} 1.8 4
} -match near -result {0 0 4.4 0 4.6 1.8}

test input-points-steady {a steady input is flat} -body {
    dogwatch::path::input_points {1 1 1} 4.0 0.5 {0.2 0.1} 1.8 4
} -match near -result {0 1.8}

test clock-points {rising edges cross the middle at whole periods} -body {
    dogwatch::path::clock_points 4.0 0.1 1.8 3
} -match near -result {0 0 3.95 0 4.05 1.8 5.95 1.8 6.05 0 7.95 0 8.05 1.8 9.95 1.8 10.05 0}

test clock-middles {the middle of every rising ramp, edge by edge} -body {
    set points [dogwatch::path::clock_points 4.0 0.1 1.8 4]
    set middles {}
    foreach {start low end high} [lrange $points 2 end] {
        if {$low == 0 && $high == 1.8} {
            lappend middles [expr {($start + $end) / 2.0}]
        }
    }
    set middles
} -match near -result {4.0 8.0 12.0}

set conventions [dict create \
    slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
    slew_lower_threshold_pct_fall 10.0 slew_upper_threshold_pct_fall 90.0 \
    slew_derate_from_library 1.0]

test ramp-rise {0.1 ns at 20/80 is a 0.1/0.6 ns full ramp} -body {
    dogwatch::path::ramp 0.1 $conventions rise
} -match near -result [expr {0.1 / 0.6}]

test ramp-fall {the fall takes its own thresholds} -body {
    dogwatch::path::ramp 0.1 $conventions fall
} -match near -result [expr {0.1 / 0.8}]

test ramp-derate {the derate scales the ramp} -body {
    dogwatch::path::ramp 0.1 [dict replace $conventions slew_derate_from_library 0.5] rise
} -match near -result [expr {0.05 / 0.6}]

# CLEAN_LOG
test log-warning {a warning fails with its line number} -body {
    dogwatch::path::clean_log "ABC: + strash\n\nWarning: Replacing memory \\shift with list of registers.\n" yosys.log
} -returnCodes error -result {yosys.log:3: Warning: Replacing memory \shift with list of registers.}

test log-error {an error fails with its line number} -body {
    dogwatch::path::clean_log "OpenSTA 3.1.0\nERROR: counter.v line 4, syntax error\n" sta.log
} -returnCodes error -result {sta.log:2: ERROR: counter.v line 4, syntax error}

test log-lower-case {a warning in lower case fails too} -body {
    dogwatch::path::clean_log "link_design counter\nwarning: port en not found\n" sta.log
} -returnCodes error -result {sta.log:2: warning: port en not found}

test log-dw-line {a DW line may hold the word error} -body {
    dogwatch::path::clean_log "DW instance name=error_q cell=lib/dw_dfxtp_1\nDW point pin=error_q/Q cell=dw_dfxtp_1 arrival=0.3\n" sta.log
} -result {}

test log-clean {a log without warnings passes} -body {
    dogwatch::path::clean_log [readfile [case path_sta.txt]] sta.log
} -result {}

# STA_RESULT
set timed [dogwatch::path::sta_result [readfile [case path_sta.txt]] path_sta.txt]

test sta-arrival {arrival at the capture D pin} -body {
    dict get $timed arrival
} -result 0.712292

test sta-points {every point of the fixed path in order} -body {
    lmap point [dict get $timed points] {list [dict get $point pin] [dict get $point cell] [dict get $point arrival]}
} -result {{_41_/Q dw_dfxtp_1 0.330301} {_21_/B sky130_fd_sc_hd__and4_1 0.330301} {_21_/X sky130_fd_sc_hd__and4_1 0.599356} {_31_/A2 sky130_fd_sc_hd__o21a_1 0.599356} {_31_/X sky130_fd_sc_hd__o21a_1 0.712292} {_44_/D dw_dfxtp_1 0.712292}}

test sta-instances {linked library and cell of each instance} -body {
    list [dict size [dict get $timed instances]] [dict get $timed instances _21_] [dict get $timed instances _44_]
} -result {5 {library sky130_fd_sc_hd__tt_025C_1v80 cell sky130_fd_sc_hd__and4_1} {library dogwatch_dw_dfxtp_1_tt_025C_1v80 cell dw_dfxtp_1}}

test sta-slacks {setup and hold slacks with their verdicts and signs} -body {
    dict get $timed slacks
} -result {max {slack 3.1653 verdict MET} min {slack -0.0122 verdict VIOLATED}}

test sta-worst-first {the least setup slack of two path groups, listed first} -body {
    set result [dogwatch::path::sta_result [readfile [case path_sta_groups_worst_first.txt]] groups.log]
    dict get $result slacks max slack
} -result 1.0000

test sta-worst-last {the least setup slack of two path groups, listed last} -body {
    set result [dogwatch::path::sta_result [readfile [case path_sta_groups_worst_last.txt]] groups.log]
    dict get $result slacks max slack
} -result 1.0000

test sta-garbled-instance {an instance line without its library fails} -body {
    dogwatch::path::sta_result [sta_log {^DW instance name=_31_ .*$} {DW instance name=_31_ cell=sky130_fd_sc_hd__o21a_1}] sta.log
} -returnCodes error -result {sta.log:3: unparsed instance line}

test sta-no-arrival {a point without an arrival fails} -body {
    dogwatch::path::sta_result [sta_log {^(DW point pin=_21_/X cell=\S+) arrival=\S+$} {\1}] sta.log
} -returnCodes error -match glob -result {sta.log:*: path point has no arrival}

test sta-bad-arrival {a point with a garbled arrival fails} -body {
    dogwatch::path::sta_result [sta_log {^(DW point pin=_21_/X cell=\S+) arrival=\S+$} {\1 arrival=0.59x}] sta.log
} -returnCodes error -match glob -result {sta.log:*: arrival is not a number: '0.59x'}

test sta-no-min {a log without a hold path fails} -body {
    dogwatch::path::sta_result [readfile [case path_sta_no_min.txt]] sta.log
} -returnCodes error -result {sta.log: no worst min path}

test sta-single-point {a fixed path of one point fails} -body {
    set text [readfile [case path_sta.txt]]
    regsub -all -line {^DW point pin=_(21|31|44)_/.*\n} $text {} text
    dogwatch::path::sta_result $text sta.log
} -returnCodes error -result {sta.log: the fixed path has 1 point}

test sta-no-instances {a log without instance lines fails} -body {
    set text [readfile [case path_sta.txt]]
    regsub -all -line {^DW instance .*\n} $text {} text
    dogwatch::path::sta_result $text sta.log
} -returnCodes error -result {sta.log: no linked instances}

# CAPTURE_CHECKS
# path_sta_checked.txt is the log of the constrained test library, with the setup
# line at 96 and the hold line at 103.
proc checked_log {pattern replacement} {
    return [sta_log $pattern $replacement path_sta_checked.txt]
}

test checks-both {setup and hold of the fixed path at the capture D} -body {
    set checks [dogwatch::path::capture_checks [readfile [case path_sta_checked.txt]] sta.log]
    lmap kind {setup hold} {
        dict with checks $kind {list $pin $margin $slack $verdict $line}
    }
} -result {{_44_/D 0.077480 3.210228 MET 96} {_44_/D -0.037332 0.749541 MET 103}}

test checks-zero-slack {a slack of exactly zero is met} -body {
    set checks [dogwatch::path::capture_checks [checked_log {slack=0\.749541$} slack=0.000000] sta.log]
    dict get $checks hold verdict
} -result MET

test checks-negative-slack {a slack just below zero is violated} -body {
    set checks [dogwatch::path::capture_checks [checked_log {slack=3\.210228$} slack=-0.000001] sta.log]
    list [dict get $checks setup verdict] [dict get $checks hold verdict]
} -result {VIOLATED MET}

test checks-no-setup {a capture D without a setup check fails} -body {
    dogwatch::path::capture_checks [checked_log {^DW check kind=setup .*$} {DW check kind=setup pin=_44_/D paths=0}] sta.log
} -returnCodes error -result {sta.log: the capture D pin _44_/D has no setup check (unconstrained endpoint)}

test checks-no-hold {a capture D without a hold check fails} -body {
    dogwatch::path::capture_checks [checked_log {^DW check kind=hold .*$} {DW check kind=hold pin=_44_/D paths=0}] sta.log
} -returnCodes error -result {sta.log: the capture D pin _44_/D has no hold check (unconstrained endpoint)}

test checks-no-line {a log without the hold line fails} -body {
    dogwatch::path::capture_checks [checked_log {^DW check kind=hold .*$} {}] sta.log
} -returnCodes error -result {sta.log: no hold check line for the capture D pin}

test checks-old-log {a log from before the checks fails} -body {
    dogwatch::path::capture_checks [readfile [case path_sta.txt]] sta.log
} -returnCodes error -result {sta.log: no setup check line for the capture D pin}

test checks-garbled-slack {a slack that is not a number fails} -body {
    dogwatch::path::capture_checks [checked_log {slack=3\.210228$} slack=3.21x] sta.log
} -returnCodes error -result {sta.log:96: setup slack is not a number: '3.21x'}

test checks-garbled-line {a check line without its fields fails} -body {
    dogwatch::path::capture_checks [checked_log {^DW check kind=hold .*$} {DW check kind=hold _44_/D}] sta.log
} -returnCodes error -result {sta.log:103: unparsed check line}

test checks-wrong-role {a min path that ends at a removal check fails} -body {
    dogwatch::path::capture_checks [checked_log {role=hold} role=removal] sta.log
} -returnCodes error -result {sta.log:103: the hold path to _44_/D ends at a removal check}

test checks-twice {a second setup line fails} -body {
    dogwatch::path::capture_checks [checked_log {^(DW check kind=setup .*)$} "\\1\n\\1"] sta.log
} -returnCodes error -result {sta.log:97: a second setup check line}

# SDF_CHECKS
proc listed {entries} {
    lmap entry [dogwatch::path::negative_limits $entries] {
        dict with entry {list $instance $check $ports $values}
    }
}

test sdf-counter {the SDF OpenSTA wrote for the constrained test library} -body {
    set entries [dogwatch::path::sdf_checks [case path_sdf_counter.sdf]]
    set negatives [dogwatch::path::negative_limits $entries]
    list [llength $entries] [dogwatch::path::check_counts $entries] [llength $negatives] \
        [lsort -unique [lmap entry $negatives {dict get $entry check}]] [dict get [lindex $negatives 0] line]
} -result {44 {HOLD 22 SETUP 22} 22 HOLD 345}

test sdf-hold-first {a negative HOLD ahead of a negative SETUP, each listed, zero not} -body {
    listed [dogwatch::path::sdf_checks [case path_sdf_hold_first.sdf]]
} -result {{_43_ HOLD {{(posedge D)} {(posedge CLK)}} (-0.0001::0.0020)} {_43_ SETUP {{(negedge D)} {(posedge CLK)}} (0.0915:-0.0010:0.0922)}}

test sdf-setup-first {a negative SETUP ahead of a negative HOLD, each listed} -body {
    listed [dogwatch::path::sdf_checks [case path_sdf_setup_first.sdf]]
} -result {{_44_ SETUP {{(negedge D)} {(posedge CLK)}} (-0.0120::-0.0110)} {_44_ HOLD {{(posedge D)} {(posedge CLK)}} (-0.0373::-0.0375)}}

test sdf-setuphold {a negative hold in SETUPHOLD is read but not listed} -body {
    set entries [dogwatch::path::sdf_checks [case path_sdf_setuphold.sdf]]
    list [dogwatch::path::check_counts $entries] [dict get [lindex $entries 1] values] \
        [dict get [lindex $entries 1] pins] [listed $entries]
} -result {{SETUPHOLD 2 WIDTH 1} {(0.0915::0.0922) (-0.0215::-0.0222)} {D CLK} {}}

test sdf-garbled {a value that is not a number fails with the count read} -body {
    dogwatch::path::sdf_checks [case path_sdf_garbled.sdf]
} -returnCodes error -match glob -result {*path_sdf_garbled.sdf:11: HOLD entry of _44_: '(-0.0373:x:-0.0375)' is not a value (1 TIMINGCHECK entry read before it)}

test sdf-no-value {an entry without its value fails} -body {
    dogwatch::path::sdf_checks [case path_sdf_no_value.sdf]
} -returnCodes error -match glob -result {*path_sdf_no_value.sdf:11: HOLD entry of _44_ has 2 fields, fewer than its ports and values (1 *}

test sdf-unknown-check {an unknown timing check fails} -body {
    dogwatch::path::sdf_checks [case path_sdf_unknown_check.sdf]
} -returnCodes error -match glob -result {*path_sdf_unknown_check.sdf:11: unknown timing check 'HOLDUP' in _44_ (1 *}

test sdf-truncated {an unclosed group fails} -body {
    dogwatch::path::sdf_checks [case path_sdf_truncated.sdf]
} -returnCodes error -match glob -result {*path_sdf_truncated.sdf:11: unclosed '(' (0 TIMINGCHECK entries read before it)}

test sdf-no-checks {an SDF without TIMINGCHECK fails} -body {
    dogwatch::path::sdf_checks [case path_sdf_no_checks.sdf]
} -returnCodes error -match glob -result {*path_sdf_no_checks.sdf: no TIMINGCHECK entries}

test sdf-missing {a missing SDF fails} -body {
    dogwatch::path::sdf_checks [case path_sdf_absent.sdf]
} -returnCodes error -match glob -result {SDF */path_sdf_absent.sdf not found}

test sdf-capture {SETUP and HOLD at the capture D pass} -body {
    dogwatch::path::sdf_capture [dogwatch::path::sdf_checks [case path_sdf_counter.sdf]] _44_/D counter.sdf
} -result {}

test sdf-capture-setuphold {a SETUPHOLD stands for both} -body {
    dogwatch::path::sdf_capture [dogwatch::path::sdf_checks [case path_sdf_setuphold.sdf]] _44_/D counter.sdf
} -result {}

test sdf-capture-no-hold {a capture D without a HOLD entry fails} -body {
    set entries [lmap entry [dogwatch::path::sdf_checks [case path_sdf_counter.sdf]] {
        if {[dict get $entry check] eq "HOLD"} continue
        set entry
    }]
    dogwatch::path::sdf_capture $entries _44_/D counter.sdf
} -returnCodes error -result {counter.sdf: no HOLD entry for the capture D pin _44_/D}

test sdf-capture-other-pin {entries of another pin do not count} -body {
    dogwatch::path::sdf_capture [dogwatch::path::sdf_checks [case path_sdf_counter.sdf]] _44_/SCD counter.sdf
} -returnCodes error -result {counter.sdf: no SETUP entry for the capture D pin _44_/SCD}

test sdf-text-escapes {a quoted string and an escaped bracket stay whole} -body {
    set tree [dogwatch::path::sdf_tree "(CELL (CELLTYPE \"a (b)\")\n (INSTANCE count\\\[3\\\]))" text]
    lmap node [lindex $tree 0 1] {dogwatch::path::sdf_text $node}
} -result {CELL {(CELLTYPE "a (b)")} {(INSTANCE count\[3\])}}

test sdf-unbalanced {a closing bracket too many fails} -body {
    dogwatch::path::sdf_tree "(DELAYFILE)\n)" text
} -returnCodes error -result {text:2: unbalanced ')'}

# CHECK_MAPPING
proc instance {name cell} {
    return [dict create name $name cell $cell pins {}]
}

set written [dict create dw_dfxtp_1 dogwatch_dw_dfxtp_1_tt_025C_1v80]
set kit_library [dict create cells [dict create \
    sky130_fd_sc_hd__and4_1 {area 8.758 pins {}} \
    sky130_fd_sc_hd__o21a_1 {area 7.507 pins {}} \
    sky130_fd_sc_hd__dfxtp_1 {area 20.019 ff {} pins {}} \
    sky130_fd_sc_hd__dlxtp_1 {area 15.014 latch {} pins {}}]]
set mapped_instances [list [instance _40_ dw_dfxtp_1] [instance _21_ sky130_fd_sc_hd__and4_1] \
    [instance _41_ dw_dfxtp_1] [instance _31_ sky130_fd_sc_hd__o21a_1] [instance _44_ dw_dfxtp_1]]

test mapping-counts {instances counted by cell, written flops summed} -body {
    dogwatch::path::check_mapping [dict create instances $mapped_instances] $written $kit_library
} -result {counts {dw_dfxtp_1 3 sky130_fd_sc_hd__and4_1 1 sky130_fd_sc_hd__o21a_1 1} written 3}

test mapping-no-written {a netlist without a written cell fails} -body {
    dogwatch::path::check_mapping [dict create instances [list [instance _21_ sky130_fd_sc_hd__and4_1]]] \
        $written $kit_library
} -returnCodes error -result {the mapped netlist uses no written cell (dw_dfxtp_1)}

test mapping-unmapped {an unmapped Yosys flop fails} -body {
    dogwatch::path::check_mapping [dict create instances [concat $mapped_instances \
        [list [instance _50_ {$_DFF_P_}] [instance _51_ {$_DFF_P_}]]]] $written $kit_library
} -returnCodes error -result {cell $_DFF_P_ is left unmapped (2 instances)}

test mapping-kit-flop {a kit cell with an ff group fails} -body {
    dogwatch::path::check_mapping [dict create instances [concat $mapped_instances \
        [list [instance _50_ sky130_fd_sc_hd__dfxtp_1]]]] $written $kit_library
} -returnCodes error -result {kit cell sky130_fd_sc_hd__dfxtp_1 with an ff group is used where a written flop exists}

test mapping-kit-latch {a kit cell with a latch group fails} -body {
    dogwatch::path::check_mapping [dict create instances [concat $mapped_instances \
        [list [instance _50_ sky130_fd_sc_hd__dlxtp_1]]]] $written $kit_library
} -returnCodes error -match glob -result {kit cell sky130_fd_sc_hd__dlxtp_1 with a* latch group is used where a written flop exists}

test mapping-unknown {a cell neither written nor in the kit fails} -body {
    dogwatch::path::check_mapping [dict create instances [concat $mapped_instances \
        [list [instance _50_ nokit_nand2_1]]]] $written $kit_library
} -returnCodes error -result {cell nokit_nand2_1 is neither written nor in the kit's library}

# CHECK_LINKS
proc linked {library cell} {
    return [dict create instances [dict create _21_ \
        [dict create library sky130_fd_sc_hd__tt_025C_1v80 cell sky130_fd_sc_hd__and4_1] \
        _41_ [dict create library $library cell $cell]]]
}

test links-written {a written cell linked from its written library passes} -body {
    dogwatch::path::check_links [linked dogwatch_dw_dfxtp_1_tt_025C_1v80 dw_dfxtp_1] $written
} -result {}

test links-kit {a written cell linked from the kit's library fails} -body {
    dogwatch::path::check_links [linked sky130_fd_sc_hd__tt_025C_1v80 dw_dfxtp_1] $written
} -returnCodes error -result {instance _41_ links dw_dfxtp_1 from sky130_fd_sc_hd__tt_025C_1v80, not from dogwatch_dw_dfxtp_1_tt_025C_1v80}

test links-kit-name {a written kit-named flop linked from the kit's library fails} -body {
    dogwatch::path::check_links [linked sky130_fd_sc_hd__tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1] \
        [dict create sky130_fd_sc_hd__dfxtp_1 dogwatch_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80]
} -returnCodes error -result {instance _41_ links sky130_fd_sc_hd__dfxtp_1 from sky130_fd_sc_hd__tt_025C_1v80, not from dogwatch_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80}

# GATES
proc point {pin cell} {
    return [dict create pin $pin cell $cell arrival 0.0]
}

test gates-count {distinct kit instances between the flops} -body {
    dogwatch::path::gates $timed $written
} -result 2

test gates-revisit {an instance met twice counts once} -body {
    set points [list [point _41_/Q dw_dfxtp_1] [point _21_/B sky130_fd_sc_hd__and4_1] \
        [point _21_/X sky130_fd_sc_hd__and4_1] [point _24_/A1 sky130_fd_sc_hd__a21oi_1] \
        [point _24_/Y sky130_fd_sc_hd__a21oi_1] [point _21_/C sky130_fd_sc_hd__and4_1] \
        [point _44_/D dw_dfxtp_1]]
    dogwatch::path::gates [dict create points $points] $written
} -result 2

test gates-ends-only {flops at both ends and none between count zero} -body {
    dogwatch::path::gates [dict create points [list [point _41_/Q dw_dfxtp_1] [point _44_/D dw_dfxtp_1]]] $written
} -result 0

test gates-written-between {a written cell between the ends fails} -body {
    set points [list [point _41_/Q dw_dfxtp_1] [point _21_/B sky130_fd_sc_hd__and4_1] \
        [point _21_/X sky130_fd_sc_hd__and4_1] [point _42_/D dw_dfxtp_1] [point _42_/Q dw_dfxtp_1] \
        [point _44_/D dw_dfxtp_1]]
    dogwatch::path::gates [dict create points $points] $written
} -returnCodes error -result {the fixed path passes through the written cell dw_dfxtp_1 at _42_}

# KIT_WITHOUT AND GROUP_END
test kit-without-middle {removing the middle cell leaves the others byte for byte} -body {
    set target [dogwatch::path::kit_without [case path_kit.lib] path_dff [file join $scratch middle.lib]]
    expr {[readfile $target] eq [readfile [case path_kit_gates.lib]]}
} -result 1

test kit-without-ends {removing the first and last cells, named last first, leaves the middle one} -body {
    set target [dogwatch::path::kit_without [case path_kit.lib] {path_inv path_and2} [file join $scratch ends.lib]]
    expr {[readfile $target] eq [readfile [case path_kit_flop.lib]]}
} -result 1

test kit-without-absent {a cell the kit lacks leaves the file as it was} -body {
    set target [dogwatch::path::kit_without [case path_kit.lib] {dw_dfxtp_1 path_dff_1} [file join $scratch absent.lib]]
    expr {[readfile $target] eq [readfile [case path_kit.lib]]}
} -result 1

test kit-without-unbalanced {an unbalanced group fails} -body {
    dogwatch::path::kit_without [case path_kit_unbalanced.lib] path_dff [file join $scratch unbalanced.lib]
} -returnCodes error -match glob -result {*path_kit_unbalanced.lib: unbalanced group}

test kit-without-open-comment {an unterminated comment fails} -body {
    dogwatch::path::kit_without [case path_kit_open_comment.lib] path_dff [file join $scratch open_comment.lib]
} -returnCodes error -match glob -result {*path_kit_open_comment.lib: unterminated comment}

test group-end-skips {braces in a comment and a string are skipped} -body {
    set text "cell (a) \{ /* \} */ pin (Q) \{ function : \"\}\"; \} \} tail"
    set close [dogwatch::path::group_end $text [string first "\{" $text] text]
    list $close [string range $text [expr {$close + 1}] end]
} -result {47 { tail}}

test group-end-open-string {an unterminated string fails} -body {
    dogwatch::path::group_end {cell (a) { function : "IQ; }} 9 text
} -returnCodes error -result {text: unterminated string}

# CAPTURE_PIN
set flops [dict create instances [list \
    [dict create name _31_ cell sky130_fd_sc_hd__o21a_1 pins {A1 _01_ A2 _02_ B1 _00_ X _03_}] \
    [dict create name _43_ cell dw_dfxtp_1 pins {CLK clk D _02_ Q {count[2]}}] \
    [dict create name _44_ cell dw_dfxtp_1 pins {CLK clk D _03_ Q {count[3]}}]]]

test capture-pin {the D net of the flop whose Q drives the net} -body {
    list [dogwatch::path::capture_pin $flops {count[3]}] [dogwatch::path::capture_pin $flops {count[2]}]
} -result {_03_ _02_}

test capture-pin-gate {a net driven by a gate fails} -body {
    dogwatch::path::capture_pin $flops _03_
} -returnCodes error -result {no flop Q drives _03_}

test capture-pin-written {with the written cells given, a Q of another cell is not the capture flop} -body {
    set other [dict create instances [list \
        [dict create name _60_ cell nokit_latch_1 pins {GATE clk D _05_ Q {count[3]}}] \
        [dict create name _44_ cell dw_dfxtp_1 pins {CLK clk D _03_ Q {count[4]}}]]]
    list [catch {dogwatch::path::capture_pin $other {count[3]} {dw_dfxtp_1 lib}} message] $message \
        [dogwatch::path::capture_pin $other {count[4]} {dw_dfxtp_1 lib}]
} -result {1 {no flop Q drives count[3]} _03_}

# SPICE_RESULT
set rise_case {capture {net count[3] sense rise}}
set fall_case {capture {net count[3] sense fall}}
set middles {input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0}

proc spice_line {fields} {
    return "tclock              =  3.600000e-08\nDW path $fields\n"
}

test spice-delay {the delay in ns} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.63226E-08 delay=7.4702E-10 before=1.92521E-07 after=1.8"] \
        path.log $rise_case 1.8 $middles
} -match near -result 0.74702

test spice-fall {a falling capture pin passes} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.63226E-08 delay=6.5E-10 before=1.8 after=2.1E-07"] \
        path.log $fall_case 1.8 $middles
} -match near -result 0.65

test spice-stays-low {a capture pin that stays below the middle fails} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.63226E-08 delay=7.4702E-10 before=1.92521E-07 after=0.3"] \
        path.log $rise_case 1.8 $middles
} -returnCodes error -result {path.log: the capture D pin does not rise in the launching cycle (from 1.92521E-07 V to 0.3 V)}

test spice-stays-high {a capture pin that stays above the middle fails} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.63226E-08 delay=7.4702E-10 before=1.5 after=1.8"] \
        path.log $rise_case 1.8 $middles
} -returnCodes error -result {path.log: the capture D pin does not rise in the launching cycle (from 1.5 V to 1.8 V)}

test spice-at-middle {a capture pin ending exactly at the middle fails} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.63226E-08 delay=7.4702E-10 before=0 after=0.9"] \
        path.log $rise_case 1.8 $middles
} -returnCodes error -match glob -result {path.log: the capture D pin does not rise *}

test spice-wrong-sense {a rising capture pin fails where the case expects a fall} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.63226E-08 delay=7.4702E-10 before=0 after=1.8"] \
        path.log $fall_case 1.8 $middles
} -returnCodes error -match glob -result {path.log: the capture D pin does not fall *}

test spice-fall-threshold {the fall takes its own threshold} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.63226E-08 delay=6.5E-10 before=1.8 after=0.6"] \
        path.log $fall_case 1.8 {input_threshold_pct_rise 50.0 input_threshold_pct_fall 30.0}
} -returnCodes error -match glob -result {path.log: the capture D pin does not fall *}

test spice-early-launch {a launch before the clock fails} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.59E-08 delay=7.4702E-10 before=0 after=1.8"] \
        path.log $rise_case 1.8 $middles
} -returnCodes error -result {path.log: the launch flop switched before its clock edge}

test spice-same-launch {a launch at the clock crossing fails} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.6E-08 delay=7.4702E-10 before=0 after=1.8"] \
        path.log $rise_case 1.8 $middles
} -returnCodes error -result {path.log: the launch flop switched before its clock edge}

test spice-no-after {a record without after fails} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.63226E-08 delay=7.4702E-10 before=0"] \
        path.log $rise_case 1.8 $middles
} -returnCodes error -result {path.log: path record has no after}

test spice-garbled-delay {a delay that is not a number fails} -body {
    dogwatch::path::spice_result [spice_line "clock=3.6E-08 launch=3.63226E-08 delay=failed before=0 after=1.8"] \
        path.log $rise_case 1.8 $middles
} -returnCodes error -result {path.log:2: delay is not a number: 'failed'}

test spice-no-record {a log without the path record fails} -body {
    dogwatch::path::spice_result "tclock = 3.6e-08\n" path.log $rise_case 1.8 $middles
} -returnCodes error -result {path.log: expected one 'DW path' line, found 0}

# CONSTRAINED TIMING
# OpenSTA on the counter mapped with the constrained test library, the written SDF and
# its read-back, without ngspice. The library's setup row at a CLK transition of
# 0.1 ns runs from 0.075 to 0.085 ns and its hold row from -0.035 to -0.045 ns.
test timing-constrained {both checks from the written tables, the same arrival, SDF read back} -body {
    set folder [file join $scratch constrained]
    file mkdir $folder
    set case [dogwatch::path::load_case [file join $root tests cases counter_path.tcl]]
    set library [file join $root tests cases dw_dfxtp_1.constrained.lib]
    set kit [dogwatch::path::kit_without [dogwatch::path::kit_liberty tt_025C_1v80] dw_dfxtp_1 \
        [file join $folder kit_gates.lib]]
    set mapped [dogwatch::path::map $case [list $library] $kit $folder]
    set sdf [file join $folder counter.sdf]
    set written [dogwatch::path::timing $case [list $library] $kit $mapped $folder sta $sdf write]
    set entries [dogwatch::path::sdf_checks $sdf]
    dogwatch::path::sdf_capture $entries _44_/D $sdf
    set readback [dogwatch::path::timing $case [list $library] $kit $mapped $folder sta_sdf $sdf read]
    set setup [dict get $written checks setup margin]
    set hold [dict get $written checks hold margin]
    list [dict get $written arrival] [expr {$setup > 0.075 && $setup < 0.085}] \
        [expr {$hold > -0.045 && $hold < -0.035}] [llength $entries] \
        [llength [dogwatch::path::negative_limits $entries]] \
        [expr {abs([dict get $readback arrival] - [dict get $written arrival]) < 0.001}] \
        [dict get $readback checks setup verdict] [dict get $readback checks hold verdict]
} -result {0.712292 1 1 44 22 1 MET MET}

tcltest::cleanupTests
