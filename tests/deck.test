package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch

set root [file dirname $here]
set team_netlist [file join $root cells dw_dfxtp_1.spice]

proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $want]} {
            if {$want ne $got} {
                return 0
            }
        } elseif {![string is double -strict $got] || abs($want - $got) > $tolerance} {
            return 0
        }
    }
    return 1
}
proc near {expected actual} {within 1e-6 $expected $actual}
tcltest::customMatch near near

set scratch [file join $root build tests deck]
file delete -force $scratch

# CONVENTIONS
set header [dict get [dogwatch::liberty::read [file join $root liberty header.lib]] header]
set conventions [dogwatch::contour::conventions $header 10]

# Thresholds of 40% rising and 60% falling at the input, 45% and 55% at the output
set skewed [dict merge $conventions {input_rise 40.0 input_fall 60.0 output_rise 45.0 output_fall 55.0}]

set job [dict create title "dw_dfxtp_1 D rise_fall 0.01 0.01" cell dw_dfxtp_1 netlist $team_netlist \
    ports {CLK D VGND VNB VPB VPWR Q} supplies {VGND 0 VNB 0 VPB vdd VPWR vdd} clock CLK data D output Q \
    model_lines ".lib \"[file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {}}] sky130A libs.tech combined sky130.lib.spice]\" tt\n.temp 25" \
    vdd 1.8 load 1.31045e-15 conventions $conventions edges rise_fall clock_slew 10 data_slew 10 \
    plan [dogwatch::contour::full_plan]]

# Value of one `let NAME = VALUE` line of a deck, NAME plain or an element such as utdat[0]
proc deck_value {deck name} {
    foreach line [split $deck \n] {
        if {[string first "let $name = " $line] == 0} {
            return [string range $line [string length "let $name = "] end]
        }
    }
    error "deck has no value for $name"
}

# DECK TEXT

test deck-filled {the contour deck has no placeholder left} -body {
    regexp {@[A-Z0-9_]+@} [dogwatch::contour::deck $job]
} -result 0

test deck-instance {the cell is placed with its ports on the deck nodes} -body {
    regexp -line -inline {^xdut .*$} [dogwatch::contour::deck $job]
} -result {{xdut clk d 0 0 vpwr vpwr q dw_dfxtp_1}}

# DR-6, a 5 ns data slew at 20-80 thresholds is a full ramp of 5000 / 0.6 ps
test deck-relaxed {the relaxed time is the full data ramp plus 1 ns} -body {
    set deck [dogwatch::contour::deck [dict merge $job {clock_slew 10 data_slew 5000}]]
    list [deck_value $deck {utdat[0]}] [deck_value $deck {urel[0]}]
} -match near -result [list [expr {5000 / 0.6}] [expr {5000 / 0.6 + 1000}]]

test deck-relaxed-given {a relaxed time carried by the job is used as it is} -body {
    deck_value [dogwatch::contour::deck [dict merge $job {relaxed 2033.33}]] {urel[0]}
} -result 2033.33

test deck-clock-ramp {the clock ramp follows the clock slew} -body {
    deck_value [dogwatch::contour::deck [dict merge $job {clock_slew 1500}]] {utclk[0]}
} -match near -result 2500

test ramp-derate {a derate of 0.5 at 10-90 thresholds halves the ramp of 80%} -body {
    set wide [dict merge $conventions {lower_rise 10.0 upper_rise 90.0 lower_fall 10.0 upper_fall 90.0 derate 0.5}]
    list [dogwatch::contour::ramp $wide 100 rise] [dogwatch::contour::ramp $wide 100 fall]
} -match near -result {62.5 62.5}

# LARGEST STEP
# A 15 ps slew is a 25 ps ramp, whose tenth is exactly 2.5 ps.
test step-fast {a 10 ps slew on either pin halves the step to 1.25 ps} -body {
    list [dogwatch::contour::largest_step [dict merge $job {clock_slew 10 data_slew 1500}]] \
        [dogwatch::contour::largest_step [dict merge $job {clock_slew 1500 data_slew 10}]]
} -result {1.25 1.25}

test step-slow {slews of 500 ps and 1.5 ns keep 2.5 ps} -body {
    dogwatch::contour::largest_step [dict merge $job {clock_slew 500 data_slew 1500}]
} -result 2.5

test step-limit {a ramp of exactly ten steps keeps the step, one just shorter halves it} -body {
    list [dogwatch::contour::largest_step [dict merge $job {clock_slew 15 data_slew 1500}]] \
        [dogwatch::contour::largest_step [dict merge $job {clock_slew 1500 data_slew 14.99}]]
} -result {2.5 1.25}

test step-given {a step carried by the job is used as it is} -body {
    dogwatch::contour::largest_step [dict merge $job {time_step 0.5}]
} -result 0.5

test step-no-ramp {a zero slew leaves no step} -body {
    dogwatch::contour::largest_step [dict merge $job {clock_slew 0}]
} -returnCodes error -result {input ramp of 0 ps leaves no time step}

test step-deck {the deck carries the step and the simulator options} -body {
    set text [dogwatch::contour::deck $job]
    list [deck_value $text {ustep[0]}] [regexp -line -inline {^\.options .*$} $text]
} -result {1.25 {{.options reltol=1e-4 trtol=1}}}

test ramp-plain {no derate at 20-80 thresholds} -body {
    dogwatch::contour::ramp $conventions 100
} -match near -result [expr {100 / 0.6}]

test ramp-reversed {thresholds that do not increase are refused} -body {
    dogwatch::contour::ramp [dict merge $conventions {lower_rise 80.0 upper_rise 20.0}] 100
} -returnCodes error -match glob -result {slew thresholds 80.0 and 20.0 are not increasing}

# CONVENTIONS FROM A HEADER

test conventions-header {thresholds, derate and push-out of the header} -body {
    set conventions
} -result {input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0 lower_rise 20.0 upper_rise 80.0 lower_fall 20.0 upper_fall 80.0 derate 1.0 pushout 10.0}

test conventions-missing {a header without a threshold is refused} -body {
    dogwatch::contour::conventions [dict remove $header output_threshold_pct_fall] 10
} -returnCodes error -match glob -result {header has no output_threshold_pct_fall}

test conventions-garbled {a threshold that is no number is refused} -body {
    dogwatch::contour::conventions [dict replace $header input_threshold_pct_rise 50%] 10
} -returnCodes error -match glob -result {header input_threshold_pct_rise is not a number: '50%'}

test conventions-unequal {unequal rise and fall slew thresholds are refused} -body {
    dogwatch::contour::conventions [dict replace $header slew_lower_threshold_pct_fall 10.0] 10
} -returnCodes error -match glob -result {rise and fall slew thresholds differ*}

test conventions-unequal-upper {unequal upper slew thresholds are refused} -body {
    dogwatch::contour::conventions [dict replace $header slew_upper_threshold_pct_rise 90.0] 10
} -returnCodes error -match glob -result {rise and fall slew thresholds differ*}

test pushout-zero {a push-out of 0 is refused} -body {
    dogwatch::contour::conventions $header 0
} -returnCodes error -match glob -result {push-out limit must be a positive percentage, got '0'}

test pushout-negative {a negative push-out is refused} -body {
    dogwatch::contour::conventions $header -5
} -returnCodes error -match glob -result {*got '-5'}

test pushout-empty {no push-out at all is refused} -body {
    dogwatch::contour::conventions $header
} -returnCodes error -match glob -result {*got ''}

test pushout-small {a small positive push-out is taken} -body {
    dict get [dogwatch::contour::conventions $header 0.001] pushout
} -result 0.001

test pushout-header {the header's own push-out replaces the one given, even when it is refused} -body {
    dogwatch::contour::conventions [dict replace $header violation_delay_degrade_pct 0] 10
} -returnCodes error -match glob -result {*got '0'}

test derate-zero {a derate of 0 is refused} -body {
    dogwatch::contour::conventions [dict replace $header slew_derate_from_library 0.0] 10
} -returnCodes error -match glob -result {slew_derate_from_library must be positive}

# EDGES (DR-5)

test edges-rise-fall {rise_fall is a high pulse that must store 1} -body {
    dogwatch::contour::edge_settings $skewed rise_fall 1.8
} -match near -result {D_BASE 0 D_PEAK 1.8 K_ONE 0.4 K_TWO 0.6 Q_DIR 1 VQ_TH 0.81}

test edges-fall-rise {fall_rise is a low pulse that must store 0} -body {
    dogwatch::contour::edge_settings $skewed fall_rise 1.8
} -match near -result {D_BASE 1.8 D_PEAK 0 K_ONE 0.4 K_TWO 0.6 Q_DIR -1 VQ_TH 0.99}

# The deck puts the setup crossing at D_BASE + K_ONE (D_PEAK - D_BASE) and the hold
# crossing at D_BASE + K_TWO (D_PEAK - D_BASE).
test edges-crossings {each edge crosses at its own input threshold} -body {
    set levels {}
    foreach edges {rise_fall fall_rise} {
        set settings [dogwatch::contour::edge_settings $skewed $edges 1.8]
        dict with settings {
            lappend levels [expr {$D_BASE + $K_ONE * ($D_PEAK - $D_BASE)}] [expr {$D_BASE + $K_TWO * ($D_PEAK - $D_BASE)}]
        }
    }
    set levels
} -match near -result {0.72 1.08 1.08 0.72}

test edges-unknown {an unknown edge pair is refused} -body {
    dogwatch::contour::edge_settings $conventions rise_rise 1.8
} -returnCodes error -match glob -result {unknown edge pair 'rise_rise'}

test edges-tables {the setup edge selects the table of each edge pair} -body {
    list [dict get $dogwatch::check::edge_tables rise_fall] [dict get $dogwatch::check::edge_tables fall_rise]
} -result {{setup rise_constraint hold fall_constraint} {setup fall_constraint hold rise_constraint}}

# SEARCH PLAN

test plan-unseeded {a seed from an angle not traced before is refused} -body {
    dogwatch::contour::plan_lines [dict create plan {{angle 0} {angle 90} {angle 35 from 45} {angle 45}}]
} -returnCodes error -match glob -result {search at 35 degrees is seeded from 45, which is not traced before it}

test plan-seeded {a seed from an angle traced before points at its search} -body {
    set lines [split [dogwatch::contour::plan_lines [dict create plan {{angle 0} {angle 90} {angle 45} {angle 35 from 45}}]] \n]
    lsearch -all -inline -glob $lines {let seedfrom\[*}
} -result {{let seedfrom[0] = 0} {let seedfrom[1] = 0} {let seedfrom[2] = 0} {let seedfrom[3] = 3}}

test plan-full {every seed of the full plan is traced before it is used} -body {
    deck_value [dogwatch::contour::plan_lines [dict create plan [dogwatch::contour::full_plan]]] nsearch
} -result 17

proc unseen_of {plan} {
    lmap search $plan {
        if {[dict get $search role] ne "unseen"} continue
        dict get $search angle
    }
}

test plan-unseen {unseen rays outside and beside each outer ray, and one interior ray} -body {
    unseen_of [dogwatch::contour::full_plan]
} -result {4.5 85.5 7.5 82.5 15}

test plan-turn {the interior ray goes round its list} -body {
    lmap turn {0 1 2 3 4 5 6 9} {lindex [unseen_of [dogwatch::contour::full_plan {} $turn]] end}
} -result {15 23.75 31.25 40 50 62 75 31.25}

test plan-interior-seed {each interior ray is seeded from a traced neighbour} -body {
    lmap turn {0 1 2 3 4 5 6} {dict get [lindex [dogwatch::contour::full_plan {} $turn] end] from}
} -result {10 20 35 35 55 55 80}

test plan-traced-apart {no unseen ray is a traced angle} -body {
    set traced {}
    foreach search [dogwatch::contour::full_plan] {
        if {[dict get $search role] ne "unseen"} {
            lappend traced [dict get $search angle]
        }
    }
    set unseen [concat [dict keys $dogwatch::contour::outside] [dict keys $dogwatch::contour::beside] \
        [dict keys $dogwatch::contour::interior]]
    lmap angle $unseen {expr {$angle in $traced}}
} -result {0 0 0 0 0 0 0 0 0 0 0}

test plan-turn-garbled {a turn that is no count is refused} -body {
    dogwatch::contour::full_plan {} -1
} -returnCodes error -result {interior ray turn must be a count, got '-1'}

test plan-no-corner {rays without a traced corner need s0 and h0} -body {
    dogwatch::contour::plan_lines [dict create plan {{angle 45}}]
} -returnCodes error -match glob -result {rays without a traced corner need s0 and h0}

test plan-step {a first step given with a search goes to the deck, and the others stay 0} -body {
    set lines [split [dogwatch::contour::plan_lines [dict create plan {{angle 45 seed 50 step 1.0}} s0 10 h0 10]] \n]
    list [lsearch -inline $lines {let stepval = *}] [lsearch -inline -all $lines {let stepval\[*}]
} -result {{let stepval = vector(2)} {{let stepval[0] = 1}}}

test plan-step-none {a search without a first step leaves stepval at 0} -body {
    set lines [split [dogwatch::contour::plan_lines [dict create plan {{angle 0} {angle 90}}]] \n]
    list [lsearch -inline $lines {let stepval = 0 *}] [lsearch -inline -all $lines {let stepval\[*}]
} -result {{let stepval = 0 * stepval} {}}

test plan-step-small {a first step just above zero is taken} -body {
    llength [lsearch -inline -all [split [dogwatch::contour::plan_lines [dict create plan {{angle 0 step 0.001}}]] \n] {let stepval\[*}]
} -result 1

test plan-step-zero {a first step of zero is refused} -body {
    dogwatch::contour::plan_lines [dict create plan {{angle 0 step 0}}]
} -returnCodes error -result {search at 0 degrees has a first step of '0', not a positive time in ps}

test plan-step-garbled {a first step that is no number is refused} -body {
    dogwatch::contour::plan_lines [dict create plan {{angle 0 step 1ps}}]
} -returnCodes error -result {search at 0 degrees has a first step of '1ps', not a positive time in ps}

test plan-points {direct points go to the deck in full precision} -body {
    set lines [split [dogwatch::contour::plan_lines [dict create plan {} points {{620.7 -185.8} {243.5 -517.8}}]] \n]
    lsearch -all -inline -regexp $lines {^let (npoint|ps\[|ph\[|ucqref\[)}
} -result {{let ucqref[0] = -1} {let npoint = 2} {let ps[0] = 620.7} {let ph[0] = -185.8} {let ps[1] = 243.5} {let ph[1] = -517.8}}

test plan-garbled-point {a point that is no number is refused} -body {
    dogwatch::contour::plan_lines [dict create plan {} points {{620.7ps -185.8}}]
} -returnCodes error -match glob -result {not a number: '620.7ps'}

# SLEW PAIRS OF ONE DECK
# The first unit traces its own corner and finds its own reference. The second is given
# its corner and reference, and its 35 and 40 degree rays are seeded from its own 45
# degree search, the fourth of the deck.

set two_units [dict merge [dict remove $job plan] [dict create units {
    {clock_slew 10 data_slew 10 plan {{angle 0 role s0} {angle 90 role h0} {angle 45 role traced}} points {{100 50}}}
    {clock_slew 500 data_slew 1500 cqref 250 relaxed 3500 s0 70 h0 -30
        plan {{angle 45 seed 900 role traced} {angle 35 from 45 role traced} {angle 40 from 45 role unseen}}
        points {{120 40} {130 45}}}
}]]

proc unit_values {lines names} {
    lmap name $names {
        lmap index {0 1} {deck_value $lines "$name\[$index\]"}
    }
}

test units-vectors {each unit has its reference, corner, searches and points in the unit vectors} -body {
    set lines [dogwatch::contour::plan_lines $two_units]
    list [deck_value $lines nunit] [unit_values $lines {ucqref us0 uh0 ukfirst uksize upfirst upsize}]
} -result {2 {{-1 250} {0 70} {0 -30} {0 3} {3 3} {0 1} {1 2}}}

test units-searches {the searches of both units follow each other, with global seeds and role codes} -body {
    set lines [dogwatch::contour::plan_lines $two_units]
    list [deck_value $lines nsearch] \
        [lmap name {ang seedfrom rolev} {lmap index {0 1 2 3 4 5} {deck_value $lines "$name\[$index\]"}}]
} -result {6 {{0 90 45 45 35 40} {0 0 0 0 4 4} {0 1 2 2 2 3}}}

test units-points {the direct points of both units follow each other} -body {
    set lines [dogwatch::contour::plan_lines $two_units]
    list [deck_value $lines npoint] [lmap index {0 1 2} {list [deck_value $lines "ps\[$index\]"] [deck_value $lines "ph\[$index\]"]}]
} -result {3 {{100 50} {120 40} {130 45}}}

# 500 ps and 1.5 ns slews are ramps of 833.3 and 2500 ps, 10 ps slews of 16.7 ps
test units-slews {each unit has its own ramps, step and relaxed time} -body {
    set lines [dogwatch::contour::slew_lines $two_units]
    concat {*}[unit_values $lines {utclk utdat ustep urel}]
} -match near -result [list [expr {10 / 0.6}] [expr {500 / 0.6}] [expr {10 / 0.6}] 2500 1.25 2.5 [expr {10 / 0.6 + 1000}] 3500]

test units-single {a job without units is a deck of one unit} -body {
    set lines [dogwatch::contour::plan_lines [dict create plan {{angle 0 role s0} {angle 90 role h0}} cqref 250 relaxed 1016.67]]
    list [deck_value $lines nunit] [lmap name {ucqref ukfirst uksize upsize} {deck_value $lines "$name\[0\]"}] \
        [catch {deck_value $lines {ukfirst[1]}}]
} -result {1 {250 0 2 0} 1}

test units-none {a job whose unit list is empty is refused} -body {
    dogwatch::contour::plan_lines [dict create title "empty job" units {}]
} -returnCodes error -result {job empty job has no unit}

test units-seed-other-unit {a seed from a search of another unit is refused} -body {
    dogwatch::contour::plan_lines [dict create units {
        {plan {{angle 0 role s0} {angle 90 role h0} {angle 45 role traced}}}
        {s0 70 h0 -30 plan {{angle 35 from 45 role traced}}}
    }]
} -returnCodes error -result {search at 35 degrees is seeded from 45, which is not traced before it}

test units-own-corner {a unit takes no corner from the job around it} -body {
    dogwatch::contour::plan_lines [dict create s0 70 h0 -30 units {{plan {{angle 45 role traced}}}}]
} -returnCodes error -result {rays without a traced corner need s0 and h0}

test units-role-unknown {a search with an unknown role is refused} -body {
    dogwatch::contour::plan_lines [dict create plan {{angle 0 role s0} {angle 90 role guessed}}]
} -returnCodes error -result {unknown contour row role 'guessed'}

# ADAPTIVE RAYS
# The rays of a full plan: s0, h0, ten traced rays and five unseen rays.

set plan_traced {5 10 20 27.5 35 45 55 70 80 85}
set plan_unseen {4.5 85.5 7.5 82.5 15}

proc rays_of {traced unseen} {
    concat {{0 s0} {90 h0}} [lmap angle $traced {list $angle traced}] [lmap angle $unseen {list $angle unseen}]
}

proc inserted {misses {count 0} {traced {}} {unseen {}}} {
    if {$traced eq ""} {
        set traced $::plan_traced
    }
    if {$unseen eq ""} {
        set unseen $::plan_unseen
    }
    set step [dogwatch::contour::insertion [rays_of $traced $unseen] $misses $count]
    if {[dict get $step action] ne "insert"} {
        return [dict get $step action]
    }
    list [dict get $step angle] [dict get $step unseen]
}

test insert-inner {an inner ray joins and two unseen rays bisect its intervals} -body {
    inserted {4.5 0.2 85.5 0.3 7.5 0.1 82.5 0.4 15 1.6}
} -result {15 {12.5 17.5}}

test insert-outer-low {a ray outside the low outer ray lies between its new unseen rays} -body {
    inserted {4.5 1.6 15 0.2}
} -result {4.5 {4.0 4.75}}

test insert-outer-high {a ray outside the high outer ray lies between its new unseen rays} -body {
    inserted {85.5 1.6 15 0.2}
} -result {85.5 {85.25 86.0}}

test insert-below {a miss of 1.49 ps adds no ray} -body {
    inserted {15 1.49 82.5 1.2}
} -result none

test insert-above {a miss of 1.51 ps adds a ray} -body {
    inserted {15 1.51 82.5 1.2}
} -result {15 {12.5 17.5}}

test insert-worst {of two unseen rays past the limit the worse joins, in either order} -body {
    list [inserted {15 1.7 82.5 2.4}] [inserted {82.5 2.4 15 1.7}] \
        [inserted {15 2.4 82.5 1.7}] [inserted {82.5 1.7 15 2.4}]
} -result {{82.5 {81.25 83.75}} {82.5 {81.25 83.75}} {15 {12.5 17.5}} {15 {12.5 17.5}}}

test insert-count {a second insertion is made and a third is refused} -body {
    set step [dogwatch::contour::insertion [rays_of $plan_traced $plan_unseen] {15 1.6} 2]
    list [lindex [inserted {15 1.6} 1] 0] [dict get $step action] [dict get $step angle] [dict get $step reason]
} -result {15 refused 15 {the unseen ray at 15 degrees misses the fit by 1.60 ps after 2 insertions}}

test insert-existing {a new unseen ray on an angle that already is a ray is not added} -body {
    list [inserted {15 1.6} 0 $plan_traced [concat $plan_unseen 17.5]] \
        [inserted {4.5 1.6} 0 $plan_traced [concat $plan_unseen 4.75]]
} -result {{15 12.5} {4.5 4.0}}

test insert-nothing-beside {a ray whose both new unseen rays already are rays does not join} -body {
    set step [dogwatch::contour::insertion [rays_of $plan_traced [concat $plan_unseen 12.5 17.5]] {15 1.6} 0]
    list [dict get $step action] [dict get $step reason]
} -result {refused {the unseen ray at 15 degrees misses the fit by 1.60 ps, and no new unseen ray fits beside it}}

test insert-garbled-key {a miss keyed by no angle is refused by name} -body {
    dogwatch::contour::insertion [rays_of $plan_traced $plan_unseen] {15deg 1.6} 0
} -returnCodes error -result {miss given at '15deg', which is no angle}

# After 4.5 degrees joins as the outer ray, 7.5 degrees from the fixed unseen list joins
# between the traced rays at 5 and 10.
test insert-fixed-angle {a ray of the fixed unseen list joins like any other} -body {
    set first [inserted {4.5 1.6}]
    set traced [concat 4.5 $plan_traced]
    set unseen [concat {85.5 7.5 82.5 15} [lindex $first 1]]
    list $first [inserted {7.5 1.6 4.75 0.3} 1 $traced $unseen]
} -result {{4.5 {4.0 4.75}} {7.5 {6.25 8.75}}}

test insert-garbled-miss {a miss that is no number is refused by its ray} -body {
    inserted {15 1.6ps}
} -returnCodes error -result {unseen ray at 15 degrees has no miss: '1.6ps'}

test insert-negative-miss {a negative miss is refused by its ray} -body {
    inserted {15 -0.1}
} -returnCodes error -result {unseen ray at 15 degrees has no miss: '-0.1'}

test insert-traced-miss {a miss at a traced ray is refused} -body {
    inserted {45 1.6}
} -returnCodes error -result {miss given at 45 degrees, which is no unseen ray of the contour}

test insert-stray-miss {a miss at an angle that is no ray is refused} -body {
    inserted {12 1.6}
} -returnCodes error -result {miss given at 12 degrees, which is no unseen ray of the contour}

test insert-unknown-role {a ray with an unknown role is refused} -body {
    dogwatch::contour::insertion [concat [rays_of $plan_traced $plan_unseen] {{40 guessed}}] {15 1.6} 0
} -returnCodes error -result {unknown contour row role 'guessed'}

test insert-garbled-angle {a ray angle that is no number is refused} -body {
    dogwatch::contour::insertion [concat [rays_of $plan_traced $plan_unseen] {{40deg unseen}}] {15 1.6} 0
} -returnCodes error -result {ray angle is not a number: '40deg'}

test insert-no-traced {a contour without a traced ray is refused} -body {
    dogwatch::contour::insertion [rays_of {} $plan_unseen] {15 1.6} 0
} -returnCodes error -result {contour has no traced ray to insert beside}

# NGSPICE ON THE TEAM'S FLOP

set direct [dict merge $job {plan {}}]

# DR-1, the kit's pair at capture 0 with CLK 10 ps and D 1.5 ns, whose data ramps overlap.
# The second pair has s + h <= 0 and is never simulated.
test direct-pulse {a direct run crosses exactly at the pair, and s + h <= 0 is not simulated} -body {
    set work [dict merge $direct {title "dw_dfxtp_1 D fall_rise direct" edges fall_rise clock_slew 10 data_slew 1500
        points {{620.7 -185.8} {243.5 -517.8}}}]
    lassign [dict get [dogwatch::contour::run $work $scratch pulse] direct] overlap empty
    list [dict get $overlap sim] [dict get $overlap pulse] \
        [expr {abs([dict get $overlap sx] - 620.7) <= 0.01}] [expr {abs([dict get $overlap hx] + 185.8) <= 0.01}] \
        [dict get $empty sim] [dict get $empty class]
} -result {1 1 1 1 0 2}

# DR-2, data 20 ps before the clock is far too late to be stored
test direct-wrong {a setup of 20 ps with relaxed hold captures the wrong value} -body {
    set work [dict merge $direct {title "dw_dfxtp_1 D rise_fall direct" points {{20 1000}}}]
    set run [lindex [dict get [dogwatch::contour::run $work $scratch wrong] direct] 0]
    list [dict get $run sim] [dict get $run class]
} -result {1 2}

# WINDOW LENGTH
# A probe ends once its latest event has settled. The same points with the capture edge
# and the end each moved out by the relaxed time plus the data ramp must class alike.
# The points lie 0.2 ps, the time-step rule's own bound, outside both ends of the
# committed s0 and 45 degree brackets of the team's flop, so the short window must also
# agree with the committed contour.

set committed [dogwatch::contours::read [file join $root liberty tt_025C_1v80 dw_dfxtp_1.contour.csv]]

proc bracket_points {slew} {
    set rows [dict get $::committed "dw_dfxtp_1|D|CLK|rise_fall|none|$slew|$slew"]
    lassign [dogwatch::contours::model $rows] model
    set first [lindex $rows 0]
    set relaxed [dict get $first relaxed_ps]
    set pad [expr {$relaxed + [dogwatch::contour::ramp $::conventions [expr {$slew * 1000.0}]]}]
    set points {}
    foreach row $rows {
        set angle [dict get $row angle]
        if {$angle != 0 && $angle != 45} {
            continue
        }
        foreach end {high_ps low_ps} step {0.2 -0.2} {
            set radius [expr {[dict get $row $end] + $step}]
            if {$angle == 0} {
                set point [list $radius $relaxed]
            } else {
                set point [list [expr {[dict get $model s0] + $radius * sqrt(0.5)}] [expr {[dict get $model h0] + $radius * sqrt(0.5)}]]
            }
            lappend points [concat $point 0] [concat $point $pad]
        }
    }
    return [list [dict get $first cqref_ps] $relaxed $points]
}

proc window_classes {slew} {
    lassign [bracket_points $slew] cqref relaxed points
    set picoseconds [expr {$slew * 1000.0}]
    set work [dict merge $::direct [dict create title "dw_dfxtp_1 D rise_fall window $slew" \
        clock_slew $picoseconds data_slew $picoseconds cqref $cqref relaxed $relaxed points $points]]
    set classes {}
    foreach {short long} [dict get [dogwatch::contour::run $work $::scratch window$slew] direct] {
        lappend classes [expr {[dict get $short class] == 0 ? "pass" : "fail"}] \
            [expr {[dict get $short class] == [dict get $long class]}]
    }
    return $classes
}

test window-fast {near the boundary at 10 ps slews the short and the long window class alike} -body {
    window_classes 0.01
} -result {pass 1 fail 1 pass 1 fail 1}

test window-slow {near the boundary at 1.5 ns slews the short and the long window class alike} -body {
    window_classes 1.5
} -result {pass 1 fail 1 pass 1 fail 1}

# TIGHTNESS PAIR IN THE CONTOUR DECK
# The corner, three traced rays and one unseen ray, seeded from the committed contour,
# then the pair of their fit in the same ngspice process.
test pair-in-deck {the contour deck runs the written and the inward pair of its own fit} -body {
    set rows [dict get $committed "dw_dfxtp_1|D|CLK|rise_fall|none|0.01|0.01"]
    lassign [dogwatch::contours::model $rows] model
    set plan {}
    lappend plan [dict create angle 0 seed [dict get $model s0] role s0] [dict create angle 90 seed [dict get $model h0] role h0]
    foreach angle {45 35 55} {
        lappend plan [dict create angle $angle seed [dogwatch::fit::product $model $angle] role traced]
    }
    lappend plan [dict create angle 31.25 seed [dogwatch::fit::product $model 31.25] role unseen]
    set work [dict merge $job [dict create title "dw_dfxtp_1 D rise_fall pair" plan $plan pair 1 \
        cqref [dict get [lindex $rows 0] cqref_ps] relaxed [dict get [lindex $rows 0] relaxed_ps]]]
    set result [dogwatch::contour::run $work $scratch pair]
    set summary [dogwatch::characterise::summarise [dict get $result searches]]
    set log [dogwatch::spice::readfile [dict get $result log]]
    list [llength [dict get $result direct]] [catch {dogwatch::characterise::tight_direct [dict get $result direct] $summary}] \
        [regexp -all {DW pair ok=1 points=2} $log] [regexp -all {Circuit: } $log]
} -cleanup {
    unset -nocomplain rows model plan work result summary log
} -result {2 0 1 1}

test pair-command-path {a command word with a blank cannot pass through the ngspice shell} -body {
    set saved $dogwatch::root
    set dogwatch::root "/no such/root"
    catch {dogwatch::contour::pair_command deck} message
    set dogwatch::root $saved
    set message
} -result {the tightness command cannot carry '/no such/root/bin/dogwatch' through the ngspice shell}

test pair-deck-lines {a deck without the pair runs no shell command} -body {
    set text [dogwatch::contour::deck $job]
    list [regexp -line {^let pair = 0$} $text] [regexp -line {^\s+shell true$} $text]
} -result {1 1}

# NGSPICE ON SYNTHETIC FLOPS (DR-3)
# Ideal cells from tests/cases, with no device models. A time step of 0.5 ps resolves
# their B-source thresholds.

proc synthetic {name} {
    return [dict merge $::job [dict create title "$name s0" cell $name model_lines "" load 1e-15 \
        netlist [file join $::here cases $name.spice] time_step 0.5 plan [list [dict create angle 0]]]]
}

test synthetic-s0 {the s0 search converges on a boundary at 37.3 ps from the full bracket} -body {
    set result [dogwatch::contour::run [synthetic deck_synthetic_flop] $scratch synthetic]
    set search [lindex [dict get $result searches] 0]
    list [dict get $search angle] [expr {abs([dict get $search s] - 37.3) <= 0.5}] \
        [expr {[dict get $search xl] < -1000}] [dict get $result relaxed]
} -cleanup {
    unset -nocomplain result search
} -result {0 1 0 1016.67}

test synthetic-always {a cell that always captures fails the s0 search by name} -body {
    dogwatch::contour::run [synthetic deck_synthetic_always] $scratch always
} -returnCodes error -match glob -result {*always.log: deck_synthetic_always s0: no-failing-point at search 0}

# Case 2 of the second review: Q that dips to about 67% after it was stored never
# crosses back, but it leaves its new rail by more than 10% and must not pass.
test synthetic-glitch {a glitch on Q after the capture is a wrong point} -body {
    set clean [dict merge [synthetic deck_synthetic_flop] {plan {} points {{200 300}}}]
    set result [dogwatch::contour::run $clean $scratch clean]
    set first [lindex [dict get $result direct] 0]
    set glitch [dict merge [synthetic deck_synthetic_glitch] [dict create plan {} points {{200 300}} \
        cqref [dict get $result cqref] relaxed [dict get $result relaxed]]]
    set second [lindex [dict get [dogwatch::contour::run $glitch $scratch glitch] direct] 0]
    list [dict get $first class] [dict get $second class]
} -cleanup {
    unset -nocomplain clean result glitch first second
} -result {0 2}

# A late capture has a margin far larger than a pass, so the secant lands next to the
# passing end again and again. The search must still end within its probe limit.
test synthetic-late {the s0 search converges where late data is captured late} -body {
    set result [dogwatch::contour::run [dict merge [synthetic deck_synthetic_late] {time_step 0.2}] $scratch late]
    set search [lindex [dict get $result searches] 0]
    expr {abs([dict get $search s] - (37.3 - 0.1 * [dict get $result cqref])) <= 0.5}
} -result 1

# SLEW PAIRS IN ONE NGSPICE PROCESS
# Two slew pairs of the synthetic flop, each with a 45 degree search from a corner
# outside its boundary and one direct point. The second pair run in a deck of its own
# must give the same printed search and point.

set unit_first {clock_slew 10 data_slew 10 s0 0 h0 -80 plan {{angle 45 role traced}} points {{200 300}}}
set unit_second {clock_slew 10 data_slew 40 s0 0 h0 -80 plan {{angle 45 role unseen}} points {{100 0}}}

proc log_lines {result pattern} {
    regexp -all -inline -line $pattern [dogwatch::spice::readfile [dict get $result log]]
}

proc printed {records keys} {
    lmap record $records {
        lmap key $keys {dict get $record $key}
    }
}

test units-run {a deck of two units gives each unit its reference, search and point} -body {
    set work [dict merge [synthetic deck_synthetic_flop] [dict create title "two slew pairs" units [list $unit_first $unit_second]]]
    set result [dogwatch::contour::run $work $scratch units]
    list [llength [dict get $result units]] \
        [lmap unit [dict get $result units] {list [llength [dict get $unit searches]] [llength [dict get $unit direct]]}] \
        [lmap line [log_lines $result {^DW ref .*$}] {lindex $line end}] [llength [log_lines $result {^Circuit: .*$}]] \
        [lmap unit [dict get $result units] {dict get [lindex [dict get $unit searches] 0] role}]
} -cleanup {
    unset -nocomplain work result
} -result {2 {{1 1} {1 1}} {u=0 u=1} 1 {traced unseen}}

test units-alone {a unit gives the same reference, search and point as its own deck} -body {
    set work [dict merge [synthetic deck_synthetic_flop] [dict create title "two slew pairs" units [list $unit_first $unit_second]]]
    set shared [lindex [dict get [dogwatch::contour::run $work $scratch units_shared] units] 1]
    set alone [dogwatch::contour::run [dict merge [synthetic deck_synthetic_flop] [dict create title "second slew pair"] $unit_second] \
        $scratch units_alone]
    set keys {angle s h xl xh probes role}
    set points {s h sim class cq margin sx hx}
    list [expr {[printed [dict get $shared searches] $keys] eq [printed [dict get $alone searches] $keys]}] \
        [expr {[printed [dict get $shared direct] $points] eq [printed [dict get $alone direct] $points]}] \
        [expr {[dict get $shared cqref] eq [dict get $alone cqref]}] [expr {[dict get $shared relaxed] eq [dict get $alone relaxed]}] \
        [expr {[dict get $shared probe_lines] == [dict get $alone probe_lines]}]
} -cleanup {
    unset -nocomplain work shared alone keys points
} -result {1 1 1 1 1}

test units-given-reference {a unit whose reference is given runs none} -body {
    set given [dict merge $unit_second {cqref 9.8 relaxed 1066.67}]
    set work [dict merge [synthetic deck_synthetic_flop] [dict create title "one reference" units [list $unit_first $given]]]
    set result [dogwatch::contour::run $work $scratch units_given]
    set second [lindex [dict get $result units] 1]
    list [lmap line [log_lines $result {^DW ref .*$}] {lindex $line end}] [dict get $second cqref] [dict get $second relaxed] \
        [dict exists $second doublings] [llength [dict get $second searches]] [llength [dict get $second direct]]
} -cleanup {
    unset -nocomplain given work result second
} -result {u=0 9.8 1066.67 0 1 1}

# SEARCH COUNTS

# Phase 1 probes of one log as {x class margin} along the search's own axis
proc search_points {log angle} {
    set points {}
    foreach {line s h class margin} [regexp -all -inline -line \
            {^DW probe k=0 phase=1 s=(\S+) h=(\S+) sim=\S+ class=(\d) cq=\S+ margin=(\S+)} [dogwatch::spice::readfile $log]] {
        lappend points [list [expr {$angle == 0 ? $s : $h}] $class $margin]
    }
    return $points
}

test search-plan-spare {spare narrowing probes that are no whole number are refused} -body {
    set dogwatch::contour::spare 4.5
    dogwatch::contour::plan_lines [dict create plan {{angle 0}}]
} -cleanup {
    set dogwatch::contour::spare 4
} -returnCodes error -result {spare narrowing probes must be a whole number, got '4.5'}

test search-plan-spare-default {a search has four spare narrowing probes} -body {
    deck_value [dogwatch::contour::plan_lines [dict create plan {{angle 0}}]] spare
} -result 4

# The synthetic flop captures on time or not at all, so every failing probe has no
# margin and every narrowing probe must halve the bracket.
test search-bisection {a failing end without margin is narrowed by bisection} -body {
    set result [dogwatch::contour::run [synthetic deck_synthetic_flop] $scratch bisection]
    set relaxed [dict get $result relaxed]
    set low [expr {-$relaxed}]
    set high $relaxed
    set misses 0
    set classes {}
    foreach point [search_points [dict get $result log] 0] {
        lassign $point x class
        if {abs($x - ($low + $high) / 2.0) > 0.01} {
            incr misses
        }
        if {$class == 0} {
            set high $x
        } else {
            set low $x
            lappend classes $class
        }
    }
    list $misses [lsort -unique $classes] [dict get [lindex [dict get $result searches] 0] probes]
} -cleanup {
    unset -nocomplain result relaxed low high misses classes point x class
} -result {0 2 13}

# The same search from the full bracket needs exactly 13 bisections, which is its limit
# with no spare probe, so a module spare of -1 leaves it one probe short.
test search-limit-exact {a search that needs exactly its limit still converges} -body {
    set dogwatch::contour::spare 0
    set result [dogwatch::contour::run [synthetic deck_synthetic_flop] $scratch exact]
    dict get [lindex [dict get $result searches] 0] probes
} -cleanup {
    set dogwatch::contour::spare 4
    unset -nocomplain result
} -result 13

test search-limit {a search one probe past its limit fails by name} -body {
    set dogwatch::contour::spare -1
    dogwatch::contour::run [synthetic deck_synthetic_flop] $scratch limit
} -cleanup {
    set dogwatch::contour::spare 4
} -returnCodes error -match glob -result {*limit.log: deck_synthetic_flop s0: limit at search 0}

# Seeded 400 ps past the boundary at 37.3 ps, the growth steps of 5, 15 and 45 ps and
# on take five probes before the first failing point. A module spare of -9 puts the
# limit of the 2033 ps bracket at four probes, so the growth itself must stop by name.
test search-growth-limit {growth from a far seed counts against the search limit} -body {
    set dogwatch::contour::spare -9
    dogwatch::contour::run [dict merge [synthetic deck_synthetic_flop] [dict create plan [list [dict create angle 0 seed 437.3]]]] \
        $scratch growth
} -cleanup {
    set dogwatch::contour::spare 4
} -returnCodes error -match glob -result {*growth.log: deck_synthetic_flop s0: limit at search 0}

test search-growth-within {the same far seed with the usual spare probes converges} -body {
    set result [dogwatch::contour::run [dict merge [synthetic deck_synthetic_flop] [dict create plan [list [dict create angle 0 seed 437.3]]]] \
        $scratch growth_ok]
    expr {abs([dict get [lindex [dict get $result searches] 0] s] - 37.3) <= 0.5}
} -cleanup {
    unset -nocomplain result
} -result 1

# A seed 2 ps on the passing side of the committed s0 of the team's flop. Its margin
# is not saturated, so the first steps are sized from it and the secant closes the
# bracket. A 5 ps step and bisection would take 7 probes from the same seed.
test search-secant {a seed near the boundary closes in at most five probes} -body {
    set rows [dict get $committed "dw_dfxtp_1|D|CLK|rise_fall|none|0.01|0.01"]
    set first [lindex $rows 0]
    set s0 [dict get $first setup_ps]
    set work [dict merge $job [dict create title "dw_dfxtp_1 D rise_fall secant" plan [list [dict create angle 0 seed [expr {$s0 + 2}]]] \
        cqref [dict get $first cqref_ps] relaxed [dict get $first relaxed_ps]]]
    set result [dogwatch::contour::run $work $scratch secant]
    set search [lindex [dict get $result searches] 0]
    set classes [lsort -unique [lmap point [search_points [dict get $result log] 0] {lindex $point 1}]]
    list [expr {[dict get $search probes] <= 5}] [expr {abs([dict get $search s] - $s0) <= 0.5}] \
        [expr {[dict get $search xh] - [dict get $search xl] <= 0.25}] $classes
} -cleanup {
    unset -nocomplain rows first s0 work result search classes
} -result {1 1 1 {0 1}}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
