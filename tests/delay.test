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

# REFERENCE DECKS
# tests/cases/edfxtp_reference_dfxtp_capacitance.sp and edfxtp_reference_dfxtp_points.sp
# were written by reference_deck with lib/dogwatch/ and decks/ of commit 8d3315c,
# before inputs other than CLK and D were measured. The committed dfxtp libraries are
# rebuilt in CI and compared, so a cell without other inputs must keep these decks.

proc reference_deck {capacitance} {
    set name dw_dfxtp_1
    set cell [dogwatch::characterise::cell_config $name]
    set corner [dogwatch::characterise::corner_config tt_025C_1v80]
    set header [dogwatch::liberty::read [dogwatch::characterise::header_path]]
    set conventions [dogwatch::contour::conventions [dict get $header header] 10]
    set job [dict merge [dogwatch::characterise::base_job $name $cell $corner $conventions] [dict create \
        title "$name clock to Q, written by the deck generator of commit 8d3315c, trimmed models" \
        index_1 [dict get $cell delay_index_1] index_2 [dict get $cell delay_index_2] \
        data [lindex [dict keys [dict get $cell constrained]] 0] side {}]]
    set nodes [dogwatch::delay::internal_nodes [dict get $job netlist] $name]
    set deck [dogwatch::delay::deck $job {{0.01 0.0005} {0.122474 0.00900162} {1.5 0.162058}} $nodes $capacitance]
    return [string map [list $dogwatch::root ROOT $::env(PDK_ROOT) PDK_ROOT] $deck]
}

proc first_difference {expected actual} {
    set want [split $expected \n]
    set got [split $actual \n]
    for {set line 0} {$line < max([llength $want], [llength $got])} {incr line} {
        if {[lindex $want $line] ne [lindex $got $line]} {
            return "line [expr {$line + 1}]: '[lindex $got $line]', reference '[lindex $want $line]'"
        }
    }
    if {$expected ne $actual} {
        return "line ends differ"
    }
    return ""
}

foreach {run capacitance} {capacitance 1 points 0} {
    test reference-$run "the dfxtp deck with capacitance $capacitance is the reference byte for byte" -body {
        first_difference [dogwatch::spice::readfile [file join $here cases edfxtp_reference_dfxtp_$run.sp]] \
            [reference_deck $capacitance]
    } -result {}
}

test reference-difference {one changed byte is found} -body {
    first_difference "a\nb 1\nc" "a\nb 2\nc"
} -result {line 2: 'b 2', reference 'b 1'}

# SIDE INPUTS
# DE holds 1, the level that takes D, while CLK and D are measured and at the points.

set enable [dict create cell sky130_fd_sc_hd__edfxtp_1 \
    netlist [file join $root build extracted sky130_fd_sc_hd__edfxtp_1.spice] \
    ports {CLK D DE VGND VNB VPB VPWR Q} supplies {VGND 0 VNB 0 VPB vdd VPWR vdd} \
    clock CLK data D output Q side {DE 1} vdd 1.8 model_lines [dict get $job model_lines] \
    conventions [dogwatch::contour::conventions $kit_header 10] index_1 {0.01 1.5} index_2 {0.0005 0.162058}]
set enable_state {(D&DE) | (IQ&!DE)}

# Replays every edge of a capacitance plan on the cell's function. Returns each measured
# edge whose condition names a level that an input or Q does not hold, that leaves another
# side pin off its level, or across which Q changes or is unknown.
proc plan_faults {job next_state} {
    set clock [dict get $job clock]
    set side {}
    if {[dict exists $job side]} {
        set side [dict get $job side]
    }
    set names [dict create clk $clock d [dict get $job data] q IQ]
    dict for {pin level} $side {
        dict set names [string tolower $pin] $pin
    }
    set levels [dict merge [dict create $clock 0 [dict get $job data] 0] $side]
    set stored {}
    set faults {}
    foreach edge [dict get [dogwatch::delay::capacitance_plan $job] edges] {
        lassign $edge pin direction condition
        set value [expr {$direction eq "rise"}]
        if {[dict get $levels $pin] == $value} {
            lappend faults "$pin $direction $condition: no edge"
        }
        dict set levels $pin $value
        set before $stored
        if {$pin eq $clock && $value} {
            set next [lsort -unique [lmap iq [expr {$stored eq "" ? {0 1} : $stored}] {
                dogwatch::contour::logic $next_state [dict merge $levels [list IQ $iq]]
            }]]
            set stored [expr {[llength $next] == 1 ? $next : ""}]
        }
        if {$condition eq ""} {
            continue
        }
        if {$stored eq "" || $stored ne $before} {
            lappend faults "$pin $direction $condition: Q from '$before' to '$stored'"
        }
        set named {}
        foreach part [split $condition -] {
            if {![regexp {^(.+)([01])$} $part -> name level] || ![dict exists $names $name]} {
                lappend faults "$pin $direction $condition: '$part' names no pin"
                continue
            }
            set port [dict get $names $name]
            lappend named $port
            set held [expr {$port eq "IQ" ? $stored : [dict get $levels $port]}]
            if {$port eq $pin || $held != $level} {
                lappend faults "$pin $direction $condition: $port is $held"
            }
        }
        dict for {port level} $side {
            if {$port ne $pin && $port ni $named && [dict get $levels $port] != $level} {
                lappend faults "$pin $direction $condition: $port is off its side level"
            }
        }
    }
    return $faults
}

test side-plan-pins {CLK, D and DE are measured, each on both edges in every condition} -body {
    set charge [dict create]
    foreach event [dict get [dogwatch::delay::capacitance_plan $enable] events] {
        lassign $event pin direction condition
        dict lappend charge $pin/$condition $direction
    }
    set result {}
    dict for {key directions} $charge {
        lappend result $key [lsort $directions]
    }
    set result
} -result {CLK/d0 {fall rise} D/clk0 {fall rise} D/clk1 {fall rise} CLK/d1 {fall rise} DE/clk0-d1-q1 {fall rise} DE/clk0-d0-q1 {fall rise} DE/clk1-d0-q0 {fall rise} DE/clk1-d1-q0 {fall rise} DE/clk0-d1-q0 {fall rise} DE/clk0-d0-q0 {fall rise} DE/clk1-d1-q1 {fall rise} DE/clk1-d0-q1 {fall rise} D/clk0-de0 {fall rise} CLK/d0-de0 {fall rise} D/clk1-de0 {fall rise} CLK/d1-de0 {fall rise}}

test side-plan-states {every measured edge of the enable flop holds the levels it names and Q} -body {
    plan_faults $enable $enable_state
} -result {}

test side-plan-dfxtp {every measured edge of the D flop holds the levels it names and Q} -body {
    plan_faults $job D
} -result {}

# An enable that takes D at 0 runs the same plan the other way up
test side-plan-low {a side pin whose select level is 0 holds the levels it names and Q} -body {
    set low [dict replace $enable cell enable_low ports {CLK D EN_N VGND VPWR Q} supplies {VGND 0 VPWR vdd} side {EN_N 0}]
    list [plan_faults $low {(D&!EN_N) | (IQ&EN_N)}] \
        [lsort -unique [lmap event [dict get [dogwatch::delay::capacitance_plan $low] events] {
            if {[lindex $event 0] ne "D"} continue
            lindex $event 2
        }]]
} -result {{} {clk0 clk0-en_n1 clk1 clk1-en_n1}}

test side-plan-wrong-function {a plan replayed on a function that ignores DE shows Q moving} -body {
    plan_faults $enable D
} -result {{CLK rise d0-de0: Q from '1' to '0'} {CLK rise d1-de0: Q from '0' to '1'}}

test side-deck-sources {DE is a PWL source in the capacitance run, which ends at its level, and a constant otherwise} -body {
    set with [dogwatch::delay::deck $enable {{0.01 0.0005}} {} 1]
    set without [dogwatch::delay::deck $enable {{0.01 0.0005}} {} 0]
    list [regexp -all -line {^vside_de side_de 0 pwl\(0 1.8 1 1.8\)$} $with] \
        [regexp -all -line {^  compose keep_de values 0 1.8 1 1.8$} $with] \
        [regexp -all -line {^  alter @vside_de\[pwl\] = capside_de$} $with] \
        [regexp -all -line {^  alter @vside_de\[pwl\] = keep_de$} $with] \
        [regexp -all {i\(vside_de\)} $with] \
        [regexp -all -line {^vside_de side_de 0 1.8$} $without] [regexp -all {capside|keep_de} $without]
} -result {1 1 1 1 16 1 0}

test side-no-level {an input without a side level fails by name} -body {
    dogwatch::delay::capacitance_plan [dict remove $enable side]
} -returnCodes error -result {input DE of sky130_fd_sc_hd__edfxtp_1 has no side level, so its capacitance cannot be measured}

test side-stranger {a side pin that is no input fails} -body {
    dogwatch::delay::capacitance_plan [dict replace $enable side {DE 1 SCE 0}]
} -returnCodes error -result {side pin SCE is not an input of sky130_fd_sc_hd__edfxtp_1}

test side-bad-level {a side level other than 0 or 1 fails} -body {
    dogwatch::delay::capacitance_plan [dict replace $enable side {DE high}]
} -returnCodes error -result {side level of DE is 'high', not 0 or 1}

# LOGGED CHARGES
# Charges in fC, numbered as the plan numbers its events

proc charge_log {skip {extra {}}} {
    set text ""
    set number 0
    foreach event [dict get [dogwatch::delay::capacitance_plan $::enable] events] {
        if {$number ni $skip} {
            append text "DW cap j=$number charge=-[format %.4f [expr {3.0 + 0.01 * $number}]]\n"
        }
        incr number
    }
    return $text$extra
}

test charges-every-pin {every event comes back in pF under its pin and condition} -body {
    set charge [dogwatch::delay::capacitance [charge_log {}] case.log $enable]
    list [dict keys $charge] [dict size [dict get $charge DE]] [dict get $charge DE clk0-d1-q1]
} -result {{CLK D DE} 8 {fall 0.00171111111 rise 0.00171666667}}

test charges-missing-side {a missing DE charge fails by pin, edge and condition} -body {
    dogwatch::delay::capacitance [charge_log 9] case.log $enable
} -returnCodes error -result {case.log: no charge for DE rise with clk0-d1-q1}

test charges-garbled {a garbled charge fails with its line} -body {
    dogwatch::delay::capacitance [charge_log 9 "DW cap j=9 charge=-3.0x\n"] case.log $enable
} -returnCodes error -result {case.log:32: charge is not a number: '-3.0x'}

test charges-twice {a second charge for one event fails} -body {
    dogwatch::delay::capacitance [charge_log {} "DW cap j=9 charge=-3.1\n"] case.log $enable
} -returnCodes error -result {case.log:33: second charge for number 9}

test charges-out-of-range {a charge numbered past the plan fails} -body {
    dogwatch::delay::capacitance [charge_log {} "DW cap j=32 charge=-3.1\n"] case.log $enable
} -returnCodes error -result {case.log:33: charge number 32 is out of range}

test charges-no-number {a charge line without its number fails} -body {
    dogwatch::delay::capacitance [charge_log {} "DW cap charge=-3.1\n"] case.log $enable
} -returnCodes error -result {case.log:33: charge without its number}

# The pin value is the largest over conditions for each edge, whichever comes first
foreach {order first second} {
    ascending {rise 0.0035 fall 0.0037} {rise 0.0038 fall 0.0036}
    descending {rise 0.0038 fall 0.0036} {rise 0.0035 fall 0.0037}
} {
    test pin-largest-$order "the largest charge of each edge is kept, conditions $order" -body {
        set pin [dict get [dogwatch::delay::pin_capacitance [dict create DE [dict create clk0-d0-q0 $first clk1-d1-q0 $second]]] DE]
        lmap key {rise fall capacitance} {dict get $pin $key}
    } -match near -result {0.0038 0.0037 0.00375}
}

# NGSPICE, SIDE INPUTS
# The kit's extracted enable flop at one grid point, with and without the capacitance
# run. The point must come back the same, because DE returns to 1 after the run.

test spice-side-point {the enable flop's deck gives the point, all charges and the same point as without the run} -body {
    set point {{0.01 0.0005}}
    set values {}
    foreach capacitance {1 0} {
        set name side$capacitance
        set logs [dogwatch::delay::simulate [dict create $name [dogwatch::delay::deck $enable $point {} $capacitance]] $scratch 1]
        lappend values [dict get [dogwatch::delay::points [dict get $logs $name] $name.log $point] [dogwatch::delay::key {*}[lindex $point 0]]]
        if {$capacitance} {
            set ::side_charge [dogwatch::delay::capacitance [dict get $logs $name] $name.log $enable]
        }
    }
    lassign $values with without
    list [dict keys $::side_charge] [dict keys [dict get $::side_charge DE]] \
        [lmap table {cell_rise rise_transition cell_fall fall_transition} {
            expr {abs([dict get $with $table] - [dict get $without $table]) < 1e-6}
        }]
} -result {{CLK D DE} {clk0-d1-q1 clk0-d0-q1 clk1-d0-q0 clk1-d1-q0 clk0-d1-q0 clk0-d0-q0 clk1-d1-q1 clk1-d0-q1} {1 1 1 1}}

# DE swept at D = 1 and CLK = 0. The stored 0 is held at every bias by node sets on
# the extracted cell's own slave nodes (a_1591_413 drives Q through an inverter),
# because Q alone does not steer the loop.
set side_ac_deck {* dog-watch DE pin AC check
@MODEL_LINES@
.include "@NETLIST@"

vsupply vpwr 0 1.8
vclk clk 0 dc 0
vdata d 0 dc 1.8
vside_de side_de 0 dc 0 ac 1
@INSTANCE@
cload q 0 0.5f
.nodeset v(xdut.a_1591_413)=1.8 v(xdut.a_791_264)=0

.control
let step = 0
let frequency = 1e6
while step le 72
  let bias = step * 0.025
  alter @vside_de[dc] = bias
  op
  let qlevel = v(q)
  set qtext = "$&qlevel"
  ac lin 1 $&frequency $&frequency
  let farad = -imag(i(vside_de)) / (2 * pi * frequency)
  let femto = farad * 1e15
  echo "DW ac v=$&bias c=$&femto q=$qtext"
  destroy all
  let step = step + 1
end
.endc
.end
}

test spice-side-capacitance-ac {the charge on DE with D = 1 and Q = 0 agrees with the AC sweep within 25%} -body {
    set deck [dogwatch::spice::fill $side_ac_deck [dict create MODEL_LINES [dict get $enable model_lines] \
        NETLIST [dict get $enable netlist] INSTANCE [dogwatch::contour::instance $enable]]]
    set text [dogwatch::spice::run $deck $scratch side_ac]
    set sweep [dogwatch::spice::records $text ac side_ac.log]
    if {[llength $sweep] != 73} {
        error "AC sweep gave [llength $sweep] biases"
    }
    foreach record $sweep {
        if {[dict get $record q] > 0.18} {
            error "Q is [dict get $record q] V at DE [dict get $record v] V"
        }
    }
    set area 0.0
    foreach lower [lrange $sweep 0 end-1] upper [lrange $sweep 1 end] {
        set area [expr {$area + 0.5 * ([dict get $lower c] + [dict get $upper c]) * ([dict get $upper v] - [dict get $lower v])}]
    }
    set small_signal [expr {$area / 1.8 / 1000.0}]
    set failures {}
    foreach direction {rise fall} {
        set by_charge [dict get $::side_charge DE clk0-d1-q0 $direction]
        set ratio [expr {$by_charge / $small_signal}]
        if {$ratio < 0.75 || $ratio > 1.25} {
            lappend failures "$direction charge gives [format %.4f $by_charge] pF, AC gives [format %.4f $small_signal] pF"
        }
    }
    set failures
} -result {}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
