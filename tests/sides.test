package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch

set root [file dirname $here]
set scratch [file join $root build tests sides]
file delete -force $scratch

set header [dict get [dogwatch::liberty::read [file join $root liberty header.lib]] header]
set conventions [dogwatch::contour::conventions $header 10]
set enable {(D&DE) | (IQ&!DE)}

# An enable flop job as characterise builds it, on a cell of tests/cases
proc enable_job {cell data edges side args} {
    return [dict merge [dict create title "$cell $data $edges" cell $cell \
        netlist [file join $::here cases $cell.spice] ports {CLK D DE VGND VNB VPB VPWR Q} \
        supplies {VGND 0 VNB 0 VPB vdd VPWR vdd} clock CLK data $data output Q model_lines "" \
        vdd 1.8 load 1e-15 conventions $::conventions edges $edges side $side clock_slew 10 data_slew 10 \
        time_step 0.5 next_state $::enable store D select {DE 1} plan {}] $args]
}

# FUNCTIONS

test logic-enable {the enable function takes D with DE high and keeps IQ with DE low} -body {
    lmap levels {{D 1 DE 1 IQ 0} {D 0 DE 1 IQ 1} {D 1 DE 0 IQ 0} {D 0 DE 0 IQ 1}} {
        dogwatch::contour::logic $::enable $levels
    }
} -result {1 0 0 1}

test logic-unknown-pin {a function that reads a pin without a level fails by name} -body {
    dogwatch::contour::logic $::enable {D 1 IQ 0}
} -returnCodes error -result {function '(D&DE) | (IQ&!DE)' reads DE, which has no level}

test logic-garbled {a function with a character outside the grammar fails} -body {
    dogwatch::contour::logic {D + DE} {D 1 DE 1}
} -returnCodes error -match glob -result {*holds '+', which is not read}

test logic-unbalanced {an unbalanced function fails} -body {
    dogwatch::contour::logic {(D&DE} {D 1 DE 1}
} -returnCodes error -match glob -result {*cannot be evaluated}

# SIDE TEXT

test side-text-round {side states survive the contour file's text both ways} -body {
    lmap side {{} {DE 1} {D 1 Q 0} {RESET_B 1}} {
        set text [dogwatch::contours::side_text $side]
        list $text [dogwatch::contours::side_dict $text]
    }
} -result {{none {}} {DE1 {DE 1}} {D1-Q0 {D 1 Q 0}} {RESET_B1 {RESET_B 1}}}

test side-text-garbled {side text without a level fails} -body {
    dogwatch::contours::side_dict D1-Q
} -returnCodes error -match glob -result {side state 'D1-Q' is not*}

test side-text-twice {side text with a pin twice fails} -body {
    dogwatch::contours::side_dict D1-D0
} -returnCodes error -match glob -result {side state 'D1-D0' is not*}

test side-level-two {a level other than 0 or 1 fails} -body {
    dogwatch::contours::side_text {D 2}
} -returnCodes error -match glob -result {*not a pin and a level 0 or 1}

# SIDE PLANS

proc plan_of {data edges side} {
    set job [enable_job side_synthetic_enable $data $edges $side]
    lassign [dogwatch::contour::pulse_settings $job $::conventions 1.8] settings plan
    return [list [dict get $settings D_PRE] [dict get $settings P_MOVE] [dict get $settings S_MOVE] \
        [dict get $settings STAY] [dict get $settings Q_OLD] [dict get $settings Q_DIR] [dict get $plan moves]]
}

test plan-d {D with DE = 1 stores its base level and moves nothing before the pulse} -body {
    list [plan_of D rise_fall {DE 1}] [plan_of D fall_rise {DE 1}]
} -result {{0 0 0 0 0 1 {}} {1.8 0 0 0 1.8 -1 {}}}

# DR-5: the DE high pulse with D = 0 and Q = 1 captures a 0 on a rising edge of DE
test plan-de-high {the DE high pulse must change Q in both side states, and the preload holds DE at 1} -body {
    list [plan_of DE rise_fall {D 1 Q 0}] [plan_of DE rise_fall {D 0 Q 1}]
} -result {{1.8 1 1 0 0 1 D} {1.8 1 1 0 1.8 -1 D}}

test plan-de-low {the DE low pulse must leave Q alone in both side states} -body {
    list [plan_of DE fall_rise {D 1 Q 0}] [plan_of DE fall_rise {D 0 Q 1}]
} -result {{1.8 0 1 1 0 0 D} {1.8 0 1 1 1.8 0 D}}

test plan-no-boundary {a side state where D equals Q gives no boundary and fails by name} -body {
    plan_of DE fall_rise {D 0 Q 0}
} -returnCodes error -match glob -result {side state D0-Q0 of DE gives no boundary*}

test plan-missing-level {a side state without a level for an input fails} -body {
    plan_of DE rise_fall {Q 0}
} -returnCodes error -result {side state Q0 gives no level to D}

test plan-no-store {a preload that cannot store the old value fails} -body {
    set job [dict remove [enable_job side_synthetic_enable DE rise_fall {D 1 Q 0}] select]
    dogwatch::contour::pulse_settings $job $::conventions 1.8
} -returnCodes error -result {preload of side state D1-Q0 does not store 0}

test plan-open-q {a side state that leaves the stored value open must name Q} -body {
    plan_of D rise_fall {DE 0}
} -returnCodes error -match glob -result {*does not fix the stored value*}

# JOINT KNEE

proc hyperbola {s0 h0 c} {
    set rays {}
    foreach angle {10 20 27.5 35 45 55 70 80 5 85} {
        set radians [expr {$angle * acos(-1) / 180.0}]
        lappend rays [list $angle [expr {sqrt($c / (cos($radians) * sin($radians)))}]]
    }
    return [dogwatch::fit::fit $s0 $h0 $rays]
}

# Two contours that cross: one with a short setup and a long hold, one the other way
set early [hyperbola 40.0 -20.0 900.0]
set late [hyperbola 10.0 10.0 400.0]

# Least setup plus hold on a 0.1 ps scan, then a 0.001 ps scan around it
proc brute {models} {
    set best {}
    foreach {from to step} {0.0 300.0 0.1 {} {} 0.001} {
        if {$from eq ""} {
            set from [expr {[lindex $best 1] - 0.2}]
            set to [expr {[lindex $best 1] + 0.2}]
        }
        for {set i 0} {$from + $i * $step <= $to} {incr i} {
            set setup [expr {$from + $i * $step}]
            set hold [dogwatch::fit::joint_hold $models $setup]
            if {$hold ne "" && ($best eq "" || $setup + $hold < [lindex $best 0])} {
                set best [list [expr {$setup + $hold}] $setup $hold]
            }
        }
    }
    return $best
}

test joint-knee-crossing {the joint knee lies on the outer envelope, in either order of the states} -body {
    lassign [dogwatch::fit::joint_knee [list $::early $::late]] s1 h1
    lassign [dogwatch::fit::joint_knee [list $::late $::early]] s2 h2
    lassign [brute [list $::early $::late]] window
    list [expr {abs($s1 - $s2) < 1e-6 && abs($h1 - $h2) < 1e-6}] [expr {$s1 + $h1 <= $window + 1e-6}] \
        [expr {$s1 + $h1 > $window - 0.005}] \
        [dogwatch::fit::inside $::early [expr {$s1 + 0.01}] [expr {$h1 + 0.01}]] \
        [dogwatch::fit::inside $::late [expr {$s1 + 0.01}] [expr {$h1 + 0.01}]]
} -result {1 1 1 1 1}

test joint-knee-worse-than-each {the joint knee needs more setup plus hold than either knee alone} -body {
    lassign [dogwatch::fit::joint_knee [list $::early $::late]] s h
    lassign [dogwatch::fit::knee $::early] s1 h1
    lassign [dogwatch::fit::knee $::late] s2 h2
    list [expr {$s + $h >= $s1 + $h1 - 1e-6}] [expr {$s + $h >= $s2 + $h2 - 1e-6}]
} -result {1 1}

test joint-knee-single {with one contour the joint knee is its own knee} -body {
    lassign [dogwatch::fit::joint_knee [list $::late]] s h
    lassign [dogwatch::fit::knee $::late] s1 h1
    expr {abs(($s + $h) - ($s1 + $h1)) < 0.01}
} -result 1

test joint-knee-none {no contour gives no knee} -body {
    dogwatch::fit::joint_knee {}
} -returnCodes error -result {no contour to take a joint knee of}

test joint-summary-guard {the joint pair moves out by the larger guard, in either order of the states} -body {
    set one [dict create model $::early guard 0.7]
    set two [dict create model $::late guard 1.9]
    set first [dogwatch::characterise::joint_summary [list $one $two]]
    set second [dogwatch::characterise::joint_summary [list $two $one]]
    lassign [dict get $first knee] s h
    list [dict get $first guard] [dict get $second guard] \
        [format %.6f [expr {([dict get $first setup] - $s) * sqrt(2)}]] \
        [format %.6f [expr {([dict get $first hold] - $h) * sqrt(2)}]]
} -result {1.9 1.9 1.900000 1.900000}

test joint-summary-inside {the written joint pair lies inside both contours, in either order of the states} -body {
    set one [dict create model $::early guard 0.7]
    set two [dict create model $::late guard 0.7]
    lmap order [list [list $one $two] [list $two $one]] {
        set summary [dogwatch::characterise::joint_summary $order]
        list [dogwatch::fit::inside $::early [dict get $summary setup] [dict get $summary hold]] \
            [dogwatch::fit::inside $::late [dict get $summary setup] [dict get $summary hold]]
    }
} -result {{1 1} {1 1}}

# JOINT TIGHTNESS

proc point {class margin} {
    return [dict create class $class margin $margin]
}

test joint-verdict-tight {passing in both states at the pair and failing in one inside is tight, in either order} -body {
    list [dogwatch::characterise::joint_verdict [list a [list [point 0 -0.3] [point 0 -0.1]] b [list [point 0 -0.2] [point 1 0.4]]] 1.0] \
        [dogwatch::characterise::joint_verdict [list b [list [point 0 -0.2] [point 1 0.4]] a [list [point 0 -0.3] [point 0 -0.1]]] 1.0]
} -result {{} {}}

test joint-verdict-fails-one {failing at the written pair in one state is refused, naming it} -body {
    dogwatch::characterise::joint_verdict [list a [list [point 0 -0.3] [point 1 0.1]] b [list [point 2 0] [point 2 0]]] 1.0
} -match glob -result {fails at its written pair in b *}

test joint-verdict-loose {passing in every state inside the pair is not tight} -body {
    dogwatch::characterise::joint_verdict [list a [list [point 0 -3] [point 0 -1]] b [list [point 0 -2] [point 0 -0.5]]] 1.0
} -match glob -result {passes in every side state 3.00 ps inside*}

test joint-verdict-short {a state with one tightness point fails} -body {
    dogwatch::characterise::joint_verdict [list a [list [point 0 -3]]] 1.0
} -returnCodes error -match glob -result {tightness run of a gave 1 points*}

# TABLES (DR-5)

test joint-table-edges {the DE rising setup lands in rise_constraint whether it stores 1 or 0} -body {
    set cell [dict create constrained {DE {related CLK edges {rise_fall fall_rise} sides {{D 1 Q 0} {D 0 Q 1}}}}]
    set grids [dict create {DE rise_fall} {{0.01} {0.01}} {DE fall_rise} {{0.01} {0.01}}]
    set joint [dict create DE.rise_fall.joint.c0.01.d0.01 {setup 120.0 hold -30.0} \
        DE.fall_rise.joint.c0.01.d0.01 {setup 200.0 hold -90.0}]
    lmap arc [dogwatch::characterise::arcs $cell $grids {} {} $joint] {
        list [dict get $arc timing_type] [dict get $arc kind] [dict get $arc status] [dict get $arc table values]
    }
} -result {{setup_rising rise_constraint written 0.12} {hold_rising fall_constraint written -0.03} {setup_rising fall_constraint written 0.2} {hold_rising rise_constraint written -0.09}}

test joint-table-missing {an arc whose joint pair is missing is left out with the reason} -body {
    set cell [dict create constrained {DE {related CLK edges {rise_fall} sides {{D 1 Q 0} {D 0 Q 1}}}}]
    set grids [dict create {DE rise_fall} {{0.01} {0.01}}]
    set arc [lindex [dogwatch::characterise::arcs $cell $grids {} {DE.rise_fall.D0-Q1.c0.01.d0.01 {limit at search 3}} {}] 0]
    list [dict get $arc status] [dict get $arc reason]
} -result {left_out {DE.rise_fall.D0-Q1.c0.01.d0.01: limit at search 3; DE.rise_fall.joint.c0.01.d0.01: no joint pair}}

# NGSPICE ON SYNTHETIC ENABLE FLOPS
# Ideal cells with B sources and no device models: DE reaches the mux 21.1 ps late.

test keep-direct {with DE low in time Q stays at its preload value, and a late DE lets D through} -body {
    set job [enable_job side_synthetic_enable DE fall_rise {D 1 Q 0} points {{300 300} {-30 300}}]
    lassign [dict get [dogwatch::contour::run $job $::scratch keep] direct] early late
    list [dict get $early stay] [dict get $early class] [expr {[dict get $early exc] < 0.01}] \
        [dict get $late class] [expr {[dict get $late exc] > 1.7}]
} -result {1 0 1 2 1}

test keep-direct-high {with Q = 1 stored, a late DE low pulse lets D = 0 through and fails} -body {
    set job [enable_job side_synthetic_enable DE fall_rise {D 0 Q 1} points {{300 300} {-30 300}}]
    lassign [dict get [dogwatch::contour::run $job $::scratch keephigh] direct] early late
    list [dict get $early class] [expr {[dict get $early exc] < 0.01}] [dict get $late class] [expr {[dict get $late exc] > 1.7}]
} -result {0 1 2 1}

# A kit pair between grid points at CLK 0.255 ns and D 0.01 ns has s + h = -24 ps, more
# negative than the 16.7 ps data ramp, so its ramps cross in the wrong order.
test unsimulated-order {a pair with s + h below minus the data ramp is not simulated and does not stop the deck} -body {
    set job [enable_job side_synthetic_enable D rise_fall {DE 1} points {{88.4 -112.4} {300 300}} cqref 10 relaxed 1016.67]
    lassign [dict get [dogwatch::contour::run $job $::scratch order] direct] crossed clean
    list [dict get $crossed sim] [dict get $crossed class] [dict get $clean sim] [dict get $clean class]
} -result {0 2 1 0}

# DR-13: the passing points of a DE low search keep Q; its boundary is the mux delay
test keep-search {a DE low setup search passes only where Q stays and finds the 21.1 ps boundary} -body {
    set job [enable_job side_synthetic_enable DE fall_rise {D 1 Q 0} plan {{angle 0}}]
    set result [dogwatch::contour::run $job $::scratch keepsearch]
    set search [lindex [dict get $result searches] 0]
    set probes [dogwatch::spice::records [dogwatch::spice::readfile [dict get $result log]] probe [dict get $result log]]
    set passing [lmap probe $probes {expr {[dict get $probe class] == 0 ? [dict get $probe exc] : [continue]}}]
    set failing [lmap probe $probes {expr {[dict get $probe class] != 0 ? [dict get $probe class] : [continue]}}]
    list [dict get $result cqref] [expr {abs([dict get $search s] - 21.1) <= 0.5}] \
        [expr {[tcl::mathfunc::max {*}$passing] < 0.18}] [lsort -unique $failing]
} -result {0 1 1 2}

# A must-stay margin is Q's excursion in volts, not a clock-to-Q in ps, so it sets no
# step along the ray: every passing point of this cell lifts Q by 90% of the 10% band,
# and a step taken from that margin would be a hundredth of a ps. From a seed 40 ps on
# the passing side the search must still reach the 21.1 ps boundary within its limit.
test keep-search-margin {a must-stay search whose passing points glitch near the band steps by growth} -body {
    set job [enable_job side_synthetic_glitch09 DE fall_rise {D 1 Q 0} plan {{angle 0 seed 61.1}} cqref 0 relaxed 1016.67]
    set result [dogwatch::contour::run $job $::scratch keepmargin]
    set search [lindex [dict get $result searches] 0]
    list [expr {abs([dict get $search s] - 21.1) <= 0.5}] [expr {[dict get $search probes] <= 12}]
} -result {1 1}

# The contour bench seeds a must-stay search at the characterised radius with a first
# step of four stops (1 ps): a passing seed 0.2 ps out brackets the boundary with its
# second probe, and the 1 ps bracket closes below the 0.25 ps stop in three more.
# Without the step the first step on the setup axis is 5 ps.
test keep-search-step {a must-stay search seeded next to its boundary with a first step of 1 ps takes five probes} -body {
    set job [enable_job side_synthetic_enable DE fall_rise {D 1 Q 0} plan {{angle 0 seed 21.3 step 1.0}} cqref 0 relaxed 1016.67]
    set search [lindex [dict get [dogwatch::contour::run $job $::scratch keepstep] searches] 0]
    list [expr {abs([dict get $search s] - 21.1) <= 0.5}] [dict get $search probes]
} -result {1 5}

test glitch-past {a glitch of 11% of VDD on a must-stay point fails as a glitch} -body {
    set job [enable_job side_synthetic_glitch11 DE fall_rise {D 1 Q 0} points {{300 300}} cqref 0 relaxed 1016.67]
    set run [lindex [dict get [dogwatch::contour::run $job $::scratch glitch11] direct] 0]
    list [dict get $run class] [format %.3f [dict get $run exc]]
} -result {1 0.198}

test glitch-under {a glitch of 9% of VDD on a must-stay point passes} -body {
    set job [enable_job side_synthetic_glitch09 DE fall_rise {D 1 Q 0} points {{300 300}} cqref 0 relaxed 1016.67]
    set run [lindex [dict get [dogwatch::contour::run $job $::scratch glitch09] direct] 0]
    list [dict get $run class] [format %.3f [dict get $run exc]]
} -result {0 0.162}

test change-falling {the DE high pulse with D = 0 and Q = 1 passes when Q falls in time} -body {
    set job [enable_job side_synthetic_enable DE rise_fall {D 0 Q 1} points {{300 300} {5 300}} cqref 9.8 relaxed 1016.67]
    set result [dogwatch::contour::run $job $::scratch fall]
    lassign [dict get $result direct] early late
    list [dict get $early stay] [dict get $early class] [expr {[dict get $early cq] > 5}] [dict get $late class]
} -result {0 0 1 2}

# DR-13: the preload is checked before the pulse

# The synthetic slave's clock-to-Q moves by about 1% with the time since the preload, more
# than the relaxed-time rule allows, so the reference is given.
test preload-checked {a cell whose Q is high after the preload fails a side state with Q = 0 by name} -body {
    dogwatch::contour::run [enable_job side_synthetic_high DE fall_rise {D 1 Q 0} points {{300 300}}] $::scratch high
} -returnCodes error -match glob -result {*: preload at search *}

test only-unsimulated-failures {a search whose only failing points have s + h <= 0 fails by name} -body {
    set job [enable_job side_synthetic_low DE fall_rise {D 1 Q 0} s0 -5 h0 -5 \
        plan {{angle 45 seed 900}}]
    dogwatch::contour::run $job $::scratch low
} -returnCodes error -match glob -result {*: no-simulated-failure at search 0}

# SECOND SIMULATION
# A plain deck of its own, written here, drives the team's enable flop at one pair: the
# preload at 100 ps, the side move at 1.6 ns and the capture edge at 4 ns, all edges
# 10 ps (20-80). Its excursion of Q and its clock-to-Q must agree with the direct runs
# of the contour deck at the same pair, which lays out its stimulus another way.

set team_edfxtp [file join $root cells dw_edfxtp_1.spice]
set models ".lib \"[file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {}}] sky130A libs.tech combined sky130.lib.spice]\" tt\n.temp 25"

# PWL text of a signal that starts at a level and crosses 50% at each time, in ps
proc edges {start times} {
    set ramp [expr {10.0 / 0.6}]
    set level $start
    set points [list 0 $level]
    foreach time $times {
        set next [expr {1.8 - $level}]
        lappend points [format %.4fp [expr {$time - $ramp / 2}]] $level [format %.4fp [expr {$time + $ramp / 2}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

proc second_run {name edges side s h} {
    set tc 4000.0
    set end [expr {$tc + max($h, 0) + 3000.0}]
    lassign [expr {[dict get $side Q] ? {1.8 0} : {0 1.8}}] dpre dside
    if {$edges eq "rise_fall"} {
        set de [edges 1.8 [list 1600 [expr {$tc - $s}] [expr {$tc + $h}]]]
    } else {
        set de [edges 1.8 [list [expr {$tc - $s}] [expr {$tc + $h}]]]
    }
    set lines [list "* second run $name" $::models ".include \"$::team_edfxtp\"" \
        "vsupply vpwr 0 1.8" "vclk clk 0 [edges 0 [list 100 1100 $tc]]" "vde de 0 $de" \
        "vd d 0 [edges [expr {$dpre > 0 ? 1.8 : 0}] {1600}]" \
        "xdut clk d de 0 0 vpwr vpwr q dw_edfxtp_1" "cload q 0 1.31045e-15" \
        ".control" "tran 1p ${end}p 0 1p" \
        "meas tran qmax max v(q) from=1600p to=${end}p" "meas tran qmin min v(q) from=1600p to=${end}p" \
        "let cq = 0"]
    if {$edges eq "rise_fall"} {
        lappend lines "meas tran tq when v(q)=0.9 cross=last" "let cq = (tq - ${tc}e-12) * 1e12"
    }
    lappend lines "echo \"DW second qmax=\$&qmax qmin=\$&qmin cq=\$&cq\"" ".endc" ".end"
    set text [dogwatch::spice::run [join $lines \n] $::scratch $name]
    return [dogwatch::spice::record $text second [file join $::scratch $name.log]]
}

proc direct_run {name data edges side points} {
    set job [dict merge [enable_job dw_edfxtp_1 $data $edges $side points $points] \
        [dict create netlist $::team_edfxtp model_lines $::models load 1.31045e-15 time_step 1.25]]
    return [dict get [dogwatch::contour::run $job $::scratch $name] direct]
}

test second-keep {a must-stay point and a failing one give the same excursion of Q in a plain deck} -body {
    lassign [direct_run keepdirect DE fall_rise {D 1 Q 0} {{600 600} {-100 600}}] kept lost
    set one [second_run keepsecond fall_rise {D 1 Q 0} 600 600]
    set two [second_run lostsecond fall_rise {D 1 Q 0} -100 600]
    set first [expr {max([dict get $one qmax], -[dict get $one qmin])}]
    set second [expr {max([dict get $two qmax], -[dict get $two qmin])}]
    list [dict get $kept class] [expr {abs([dict get $kept exc] - $first) < 0.02}] \
        [dict get $lost class] [expr {abs([dict get $lost exc] - $second) < 0.02}] [expr {$second > 1.7}]
} -result {0 1 2 1 1}

test second-change {a DE high point that stores a 0 gives the same clock-to-Q in a plain deck} -body {
    set run [lindex [direct_run changedirect DE rise_fall {D 0 Q 1} {{600 600}}] 0]
    set second [second_run changesecond rise_fall {D 0 Q 1} 600 600]
    list [dict get $run class] [expr {abs([dict get $run cq] - [dict get $second cq]) <= 0.02 * [dict get $second cq]}] \
        [expr {[dict get $second qmin] < 0.1}]
} -result {0 1 1}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
