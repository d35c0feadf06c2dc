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

# Value of one `let NAME = VALUE` line of a deck
proc deck_value {deck name} {
    if {![regexp -line "^let $name = (\\S+)\$" $deck -> value]} {
        error "deck has no value for $name"
    }
    return $value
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
    list [deck_value $deck tdat] [deck_value $deck rel]
} -match near -result [list [expr {5000 / 0.6}] [expr {5000 / 0.6 + 1000}]]

test deck-relaxed-given {a relaxed time carried by the job is used as it is} -body {
    deck_value [dogwatch::contour::deck [dict merge $job {relaxed 2033.33}]] rel
} -result 2033.33

test deck-clock-ramp {the clock ramp follows the clock slew} -body {
    deck_value [dogwatch::contour::deck [dict merge $job {clock_slew 1500}]] tclk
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
    list [deck_value $text tstep] [regexp -line -inline {^\.options .*$} $text]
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
        if {![dogwatch::contour::is_unseen [dict get $search angle]]} continue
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
        if {![dogwatch::contour::is_unseen [dict get $search angle]]} {
            lappend traced [dict get $search angle]
        }
    }
    lmap angle [dogwatch::contour::unseen_angles] {expr {$angle in $traced}}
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
    lsearch -all -inline -regexp $lines {^let (npoint|ps\[|ph\[|phase)}
} -result {{let npoint = 2} {let ps[0] = 620.7} {let ph[0] = -185.8} {let ps[1] = 243.5} {let ph[1] = -517.8} {let phase = 0}}

test plan-garbled-point {a point that is no number is refused} -body {
    dogwatch::contour::plan_lines [dict create plan {} points {{620.7ps -185.8}}]
} -returnCodes error -match glob -result {not a number: '620.7ps'}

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
    lappend plan [dict create angle 0 seed [dict get $model s0]] [dict create angle 90 seed [dict get $model h0]]
    foreach angle {45 35 55 31.25} {
        lappend plan [dict create angle $angle seed [dogwatch::fit::product $model $angle]]
    }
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
