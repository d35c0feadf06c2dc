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
        if {![string is double -strict $got] || abs($want - $got) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch near nearly

# SYNTHETIC GRIDS
# A shape is a lambda {table slew load} giving a value in ns. Every call is counted,
# so a test can see which points were asked for.
proc synthetic {shape points} {
    global asked
    set values [dict create]
    foreach point $points {
        lassign $point slew load
        lappend asked $point
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            dict set values [dogwatch::delay::key $slew $load] $table [apply $shape $table $slew $load]
        }
    }
    return $values
}

# Flat tables, with cell_rise raised at the middle slew 0.02 by an amount that falls
# linearly to nothing at the slews 0.01 and 0.03
proc bump {base extra} {
    return [list {table slew load} [format {
        if {$table ne "cell_rise"} {
            return 0.05
        }
        return [expr {%s + %s * max(0.0, 1.0 - abs($slew - 0.02) / 0.01)}]
    } $base $extra]]
}

# 3% + 2.1 ps of the measured 100 ps is 5.1 ps, just past the 5 ps bound
test refine-inserts {a middle missing by 3% plus 2.1 ps is inserted} -body {
    set refined [dogwatch::delay::refine {0.01 0.03} {0.001 0.002} {} \
        [list synthetic [bump 0.0949 0.0051]]]
    list [dict get $refined index_1] [dict get $refined index_2] [dict get $refined interpolation inserted_1]
} -result {{0.01 0.02 0.03} {0.001 0.002} 0.02}

# 1.9 ps at 30 ps is under the 2 ps floor
test refine-keeps {a middle missing by 1.9 ps is not inserted} -body {
    set refined [dogwatch::delay::refine {0.01 0.03} {0.001 0.002} {} \
        [list synthetic [bump 0.0300 0.0019]]]
    list [dict get $refined index_1] [dict get $refined index_2] \
        [format %.4f [expr {1000.0 * [dict get $refined interpolation time miss]}]]
} -result {{0.01 0.03} {0.001 0.002} 1.9000}

test refine-measures-once {no point is simulated twice} -body {
    set asked {}
    dogwatch::delay::refine {0.01 0.03} {0.001 0.002} {} [list synthetic [bump 0.0949 0.0051]]
    set keys [lmap point $asked {dogwatch::delay::key {*}$point}]
    expr {[llength $keys] == [llength [lsort -unique $keys]]}
} -result 1

test refine-limit {a miss left at the point limit names the table and point} -setup {
    set kept $dogwatch::delay::max_points
    set dogwatch::delay::max_points 2
} -body {
    dogwatch::delay::refine {0.01 0.03} {0.001 0.002} {} [list synthetic [bump 0.0949 0.0051]]
} -cleanup {
    set dogwatch::delay::max_points $kept
} -returnCodes error -result {grid refinement stopped at 2 points: cell_rise at CLK slew 0.02 ns, load 0.001 pF misses interpolation by 5.100 ps (5.10%)}

# Two bumps under the bound, 1.2 ps and 1.7 ps in cell_rise (about 1.7% at most) and
# 0.8 ps of 20 ps in rise_transition (about 3.8%), so the largest miss in time and in
# percent sit in different tables. The second order swaps the two cell_rise bumps.
proc two_bumps {first second} {
    return [list {table slew load} [format {
        set hat [expr {max(0.0, 1.0 - abs($load - 0.0015) / 0.0005)}]
        switch -- $table {
            cell_rise {
                if {abs($slew - 0.02) < 1e-9} {
                    return [expr {0.1 + %s * $hat}]
                }
                if {abs($slew - 0.04) < 1e-9} {
                    return [expr {0.1 + %s * $hat}]
                }
                return 0.1
            }
            rise_transition {
                return [expr {0.02 + 0.0008 * $hat * max(0.0, 1.0 - abs($slew - 0.03) / 0.02)}]
            }
            default {
                return 0.05
            }
        }
    } $first $second]]
}

foreach {name first second slew} {ascending 0.0012 0.0017 0.04 descending 0.0017 0.0012 0.02} {
    test worst-$name "the largest miss is found with the bumps $name" -body {
        set refined [dogwatch::delay::refine {0.01 0.03 0.05} {0.001 0.002} {} \
            [list synthetic [two_bumps $first $second]]]
        set time [dict get $refined interpolation time]
        set percent [dict get $refined interpolation percent]
        list [dict get $refined index_1] [dict get $time table] [dict get $time slew] [dict get $time load] \
            [format %.3f [expr {1000.0 * [dict get $time miss]}]] \
            [dict get $percent table] [dict get $percent slew] [dict get $percent load] \
            [format %.2f [dict get $percent percent]]
    } -result [list {0.01 0.03 0.05} cell_rise $slew 0.0015 1.700 rise_transition 0.03 0.0015 3.85]
}

test worst-either-sign {a miss below the interpolation counts like one above} -body {
    set misses [list \
        [dict create table cell_fall slew 0.1 load 0.01 miss 0.0015 percent 0.4] \
        [dict create table cell_rise slew 0.2 load 0.02 miss 0.0009 percent 2.5]]
    set forward [dogwatch::delay::worst $misses]
    set backward [dogwatch::delay::worst [lreverse $misses]]
    list [dict get $forward time table] [dict get $forward percent table] \
        [dict get $backward time table] [dict get $backward percent table]
} -result {cell_fall cell_rise cell_fall cell_rise}

test centres-need-one-axis {a slew bump does not insert load middles through the centres} -body {
    set refined [dogwatch::delay::refine {0.01 0.03} {0.001 0.002 0.004} {} \
        [list synthetic [bump 0.0949 0.0051]]]
    dict get $refined index_2
} -result {0.001 0.002 0.004}

# LOG RESULTS

set two_points {{0.01 0.0005} {0.01 0.00131045}}

test log-good {values come back in ns and a negative delay is kept} -body {
    set text "DW point i=1 cell_rise=275.5 rise_transition=29.9 cell_fall=-12.5 fall_transition=20.9\n"
    append text "DW point i=0 cell_rise=269.2 rise_transition=23.4 cell_fall=265.2 fall_transition=17.0\n"
    append text "DW end points=2\n"
    set values [dogwatch::delay::points $text case.log $two_points]
    set entry [dict get $values [dogwatch::delay::key 0.01 0.00131045]]
    lmap table {cell_rise rise_transition cell_fall fall_transition} {dict get $entry $table}
} -match near -result {0.2755 0.0299 -0.0125 0.0209}

test log-missing-line {a point without its line fails by name} -body {
    set text "DW point i=0 cell_rise=269.2 rise_transition=23.4 cell_fall=265.2 fall_transition=17.0\n"
    append text "DW end points=2\n"
    dogwatch::delay::points $text case.log $two_points
} -returnCodes error -result {case.log: no result for CLK slew 0.01 ns, load 0.00131045 pF}

test log-missing-end {a deck that stopped early fails} -body {
    dogwatch::delay::points "DW point i=0 cell_rise=269.2 rise_transition=23.4 cell_fall=265.2 fall_transition=17.0\n" \
        case.log $two_points
} -returnCodes error -result {case.log: expected one 'DW end' line, found 0}

test log-garbled {a garbled number fails with its line} -body {
    set text "DW point i=0 cell_rise=269.2 rise_transition=23.4 cell_fall=265.2 fall_transition=17.0\n"
    append text "DW point i=1 cell_rise=27x.5 rise_transition=29.9 cell_fall=268 fall_transition=20.9\n"
    append text "DW end points=2\n"
    dogwatch::delay::points $text case.log $two_points
} -returnCodes error -result {case.log:2: cell_rise is not a number: '27x.5'}

test log-missing-field {a line without one of its tables fails} -body {
    set text "DW point i=0 cell_rise=269.2 rise_transition=23.4 cell_fall=265.2 fall_transition=17.0\n"
    append text "DW point i=1 cell_rise=275.5 cell_fall=268 fall_transition=20.9\n"
    append text "DW end points=2\n"
    dogwatch::delay::points $text case.log $two_points
} -returnCodes error -result {case.log:2: no rise_transition for CLK slew 0.01 ns, load 0.00131045 pF}

test log-unsettled {a Q edge that never settled fails with the point} -body {
    set text "DW point i=0 cell_rise=269.2 rise_transition=23.4 cell_fall=265.2 fall_transition=17.0\n"
    append text "DW miss i=1 rise=1 start=0.001 end=1.2\n"
    append text "DW end points=2\n"
    dogwatch::delay::points $text case.log $two_points
} -returnCodes error -result {case.log: no settled Q rise at CLK slew 0.01 ns, load 0.00131045 pF (Q from 0.001 V to 1.2 V)}

# DECK INPUTS

test nodes-scan {internal nodes skip ports, nested definitions and case} -body {
    dogwatch::delay::internal_nodes [file join $here cases delay_cell.spice] delay_case
} -result {n1 n2 n3}

test nodes-no-cell {a netlist without the cell fails} -body {
    dogwatch::delay::internal_nodes [file join $here cases delay_cell.spice] delay_other
} -returnCodes error -match glob -result {*no subcircuit delay_other}

test thresholds-from-conventions {levels follow the conventions given} -body {
    set conventions [dict create input_rise 40.0 output_rise 45.0 output_fall 55.0 \
        lower_rise 30.0 upper_rise 70.0 lower_fall 25.0 upper_fall 75.0 derate 1.0]
    set levels [dogwatch::delay::thresholds $conventions 2.0]
    lmap key {V_CLOCK V_OUT_RISE V_OUT_FALL V_LOWER_RISE V_UPPER_RISE V_LOWER_FALL V_UPPER_FALL BAND} {
        dict get $levels $key
    }
} -match near -result {0.8 0.9 1.1 0.6 1.4 0.5 1.5 0.25}

# OUTPUT LIMITS

set flat [dict create \
    rise_transition [dogwatch::table::make {0.01 0.5} {0.001 0.01} {{0.03 0.12} {0.04 0.13}}] \
    fall_transition [dogwatch::table::make {0.01 0.5} {0.001 0.01} {{0.02 0.09} {0.03 0.11}}]]

test limits-no-default {a header without default_max_transition leaves the reason in the confirm entry} -body {
    dogwatch::delay::output_limits {} $flat [dict create time_unit 1e-9] [file join build tests none]
} -result {max_capacitance {} max_transition {} confirm {error {header has no default_max_transition}}}

test limits-garbled-table {a garbled transition table leaves the reason in the confirm entry} -body {
    set garbled $flat
    dict set garbled fall_transition values {{0.02 0.09} {0.03 0.1x}}
    dict get [dogwatch::delay::output_limits {} $garbled [dict create default_max_transition 1.5] \
        [file join build tests none]] confirm
} -result {error {malformed table, value '0.1x' is not a number}}

test confirm-short-search {a search result without its worst edge is refused before any run} -body {
    dogwatch::delay::confirm {} {load 0.01 slew 0.5 value 0.13 reached 0} [file join build tests none]
} -returnCodes error -result {max_capacitance search gave no edge}

# NGSPICE
# One deck carries the capacitance run and one grid point. The charge it finds on D
# with CLK low is checked against an AC sweep, whose small-signal capacitance
# integrated over the D bias is the charge of a slow swing.

set root [file dirname $here]
set netlist [file join $root build extracted sky130_fd_sc_hd__dfxtp_1.spice]
set scratch [file join $root build tests delay]
set kit_header [dict get [dogwatch::liberty::read [file join $here fixtures kit_dfxtp_1_tt.lib]] header]
set job [dict create cell sky130_fd_sc_hd__dfxtp_1 netlist $netlist ports {CLK D VGND VNB VPB VPWR Q} \
    supplies {VGND 0 VNB 0 VPB vdd VPWR vdd} clock CLK data D output Q vdd 1.8 \
    model_lines ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt\n.temp 25" \
    conventions [dogwatch::contour::conventions $kit_header 10] \
    index_1 {0.01 1.5} index_2 {0.0005 0.162058}]

set ac_deck {* dog-watch D pin AC check
@MODEL_LINES@
.include "@NETLIST@"

vsupply vpwr 0 1.8
vclk clk 0 dc 0
vdata d 0 dc 0 ac 1
@INSTANCE@
cload q 0 0.5f

.control
let step = 0
let frequency = 1e6
while step le 72
  let bias = step * 0.025
  alter @vdata[dc] = bias
  ac lin 1 $&frequency $&frequency
  let farad = -imag(i(vdata)) / (2 * pi * frequency)
  let femto = farad * 1e15
  echo "DW ac v=$&bias c=$&femto"
  destroy all
  let step = step + 1
end
.endc
.end
}

test spice-point {one deck gives the point, the charges and the end line} -body {
    set deck [dogwatch::delay::deck $job {{0.01 0.0005}} {} 1]
    set logs [dogwatch::delay::simulate [dict create point $deck] $scratch 1]
    set text [dict get $logs point]
    set values [dogwatch::delay::points $text point.log {{0.01 0.0005}}]
    set point [dict get $values [dogwatch::delay::key 0.01 0.0005]]
    set ::charge [dogwatch::delay::capacitance $text point.log $job]
    list [expr {[dict get $point cell_rise] > 0.1 && [dict get $point cell_rise] < 0.5}] \
        [expr {[dict get $point rise_transition] > 0.01 && [dict get $point rise_transition] < 0.05}] \
        [dict keys $::charge] [dict keys [dict get $::charge D]] [dict keys [dict get $::charge CLK]]
} -result {1 1 {CLK D} {clk0 clk1} {d0 d1}}

test spice-capacitance-ac {the charge on D agrees with the AC sweep within 25%} -body {
    set deck [dogwatch::spice::fill $ac_deck [dict create MODEL_LINES [dict get $job model_lines] \
        NETLIST $netlist INSTANCE [dogwatch::contour::instance $job]]]
    set text [dogwatch::spice::run $deck $scratch ac]
    set sweep [dogwatch::spice::records $text ac ac.log]
    if {[llength $sweep] != 73} {
        error "AC sweep gave [llength $sweep] biases"
    }
    set area 0.0
    foreach lower [lrange $sweep 0 end-1] upper [lrange $sweep 1 end] {
        set area [expr {$area + 0.5 * ([dict get $lower c] + [dict get $upper c]) * ([dict get $upper v] - [dict get $lower v])}]
    }
    set small_signal [expr {$area / 1.8 / 1000.0}]
    set by_charge [dict get $::charge D clk0 rise]
    set ratio [expr {$by_charge / $small_signal}]
    if {$ratio < 0.75 || $ratio > 1.25} {
        error "charge gives [format %.4f $by_charge] pF, AC gives [format %.4f $small_signal] pF"
    }
    return ok
} -result ok

# One ngspice worker, so that the deck of nine points pays one model load and the file
# keeps to its one core under tests/all.tcl.
test spice-characterise {a two by two grid runs through refinement} -body {
    set small [dict merge $job {index_1 {0.01 0.0230506} index_2 {0.0005 0.00131045} internal_nodes 1 workers 1}]
    set ::grid [dogwatch::delay::characterise $small [file join $scratch grid]]
    list [lsort [dict keys [dict get $::grid tables]]] [dict get $::grid index_2] [dict get $::grid runs decks] \
        [expr {[dict size [dict get $::grid internal_slews]] > 0}] \
        [expr {[dict get $::grid interpolation time miss] <= max(0.002, 0.05 * abs([dict get $::grid interpolation time measured]))}]
} -result {{cell_fall cell_rise fall_transition rise_transition} {0.0005 0.00131045} 1 1 1}

# Q never reaches 1.5 ns within 1.31 fF, so the confirm run repeats the worst grid
# point of the largest load in a deck of its own
test spice-confirm {the confirm run at the largest load gives its table entry again} -body {
    set limits [dogwatch::delay::output_limits $job [dict get $::grid tables] $kit_header [file join $scratch confirm]]
    set confirm [dict get $limits confirm]
    set entry [dogwatch::table::lookup [dict get $::grid tables [dict get $confirm edge]_transition] \
        [dict get $confirm slew] [dict get $confirm load]]
    set ::confirm_miss [expr {1000.0 * abs([dict get $confirm measured] - $entry)}]
    list [dict get $limits max_capacitance] [dict get $limits max_transition] [dict get $confirm load] \
        [dict get $confirm reached] [expr {$::confirm_miss < 0.5}]
} -result {0.00131045 1.5000000000 0.00131045 0 1}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
