package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch

set root [file dirname $here]
set scratch [file join $root build tests ages]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::here cases $name]
}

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
proc near {expected actual} {within 1e-9 $expected $actual}
tcltest::customMatch near near

set header [dict get [dogwatch::liberty::read [file join $root liberty header.lib]] header]
set conventions [dogwatch::contour::conventions $header 10]

# An enable flop job of dw_edfxtp_1 for deck text only, so no device models
proc enable_job {data edges side args} {
    set cell [dogwatch::characterise::cell_config dw_edfxtp_1]
    dict merge [dict create title "dw_edfxtp_1 $data $edges" cell dw_edfxtp_1 netlist cells/dw_edfxtp_1.spice \
        model_lines "* no device models" ports [dict get $cell ports] supplies [dict get $cell supplies] \
        clock CLK data $data related CLK output Q vdd 1.8 load 1.31045e-15 conventions $::conventions \
        edges $edges side $side clock_slew 10.0 data_slew 10.0 next_state [dict get $cell next_state] \
        store D select {DE 1} plan {} points {{198.0 -48.0}}] $args
}

# AGE TEXT

set grid_text [join $dogwatch::ages::grid {, }]

test check-named {relaxed, dc and none are ages} -body {
    lmap age {relaxed dc none} {dogwatch::ages::check $age}
} -result {relaxed dc none}

test check-whole {10 ns and 3 ms are ages} -body {
    list [dogwatch::ages::check 10] [dogwatch::ages::check 3000000]
} -result {10 3000000}

foreach {name age} {zero 0 negative -5 fraction 1.5 word old empty {} off-grid 20 past-longest 3000001} {
    test check-$name "the age '$age' is refused" -body {
        dogwatch::ages::check $age
    } -returnCodes error -result "side-state age '$age' is not none or an age of the grid ($grid_text)"
}

# The grid and the contour file name an age by its decimal text, so another spelling of
# a number would pass the check and then match no age of the grid.
foreach {name age} {octal 010 hexadecimal 0x10} {
    test check-$name "the age '$age' is not written as a whole number of ns" -body {
        dogwatch::ages::check $age
    } -returnCodes error -result "side-state age '$age' is not none or an age of the grid ($grid_text)"
}

# INTERPOLATION

set times {0.0 1.0 3.0 4.0}
set values {0.5 1.5 0.9 1.7}

test interpolate-between {a time off the samples lies on the line between its neighbours} -body {
    dogwatch::ages::interpolate $times $values 2.0
} -match near -result 1.2

test interpolate-last-interval {a time in the last interval} -body {
    dogwatch::ages::interpolate $times $values 3.5
} -match near -result 1.3

test interpolate-last-sample {exactly the last sample gives its value} -body {
    dogwatch::ages::interpolate $times $values 4.0
} -match near -result 1.7

test interpolate-before {a time before the first sample is refused} -body {
    dogwatch::ages::interpolate $times $values -0.001
} -returnCodes error -result {time -0.001 lies outside the waveform, 0.0 to 4.0}

test interpolate-after {a time after the last sample is refused} -body {
    dogwatch::ages::interpolate $times $values 4.001
} -returnCodes error -result {time 4.001 lies outside the waveform, 0.0 to 4.0}

test interpolate-lengths {times and values of unequal length are refused} -body {
    dogwatch::ages::interpolate $times [lrange $values 0 end-1] 2.0
} -returnCodes error -result {waveform has 4 times and 3 values}

# RAW FILES
# Ascii raw files in the layout that ngspice writes with filetype=ascii

proc raw_text {names points} {
    set lines [list "Title: x" "Date: x" "Plotname: x" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: [llength $points]" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\t[expr {$name eq "time" ? "time" : "voltage"}]"
        incr index
    }
    lappend lines "Values:"
    set index 0
    foreach point $points {
        lappend lines " $index\t[lindex $point 0]"
        foreach value [lrange $point 1 end] {
            lappend lines "\t$value"
        }
        incr index
    }
    return [join $lines \n]\n
}

proc raw_file {name text} {
    set path [file join $::scratch $name.raw]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set names {time v(q) v(xdut.a)}
set good [raw_file good [raw_text $names {{0.0 1.8 0.2} {1e-09 0.0 0.6}}]]
set single [raw_file single [raw_text $names {{0.0 1.8 0.2}}]]

test raw-read {every vector comes back by name in point order} -body {
    set raw [dogwatch::ages::read_raw $good]
    list [expr {[dict get $raw path] eq $good}] [dict get $raw vectors]
} -result {1 {time {0.0 1e-09} v(q) {1.8 0.0} v(xdut.a) {0.2 0.6}}}

test raw-missing {a raw file that is not there is refused} -body {
    dogwatch::ages::read_raw [file join $scratch absent.raw]
} -returnCodes error -match glob -result {raw file */absent.raw not found}

test raw-not-number {a value that is not a number is refused by point and vector} -body {
    dogwatch::ages::read_raw [raw_file garbled [raw_text $names {{0.0 1.8 0.2} {1e-09 0.0x 0.6}}]]
} -returnCodes error -match glob -result {*garbled.raw: point 1 of v(q) is not a number: '0.0x'}

test raw-short {a file one value short is refused} -body {
    set text [raw_text $names {{0.0 1.8 0.2} {1e-09 0.0 0.6}}]
    dogwatch::ages::read_raw [raw_file short [string range $text 0 [string last "\t0.6" $text]-1]]
} -returnCodes error -match glob -result {*short.raw: 7 values, expected 2 points of 3 vectors}

test raw-numbering {a point numbered out of order is refused} -body {
    set text [string map [list " 1\t1e-09" " 2\t1e-09"] [raw_text $names {{0.0 1.8 0.2} {1e-09 0.0 0.6}}]]
    dogwatch::ages::read_raw [raw_file numbering $text]
} -returnCodes error -match glob -result {*numbering.raw: point 1 is numbered '2'}

test raw-no-count {variables listed without their count are refused} -body {
    set text [string map [list "No. Variables: 3\n" ""] [raw_text $names {{0.0 1.8 0.2} {1e-09 0.0 0.6}}]]
    dogwatch::ages::read_raw [raw_file nocount $text]
} -returnCodes error -match glob -result {*nocount.raw: variables listed before their count}

test raw-at-time {a time between two points gives every node interpolated, Q by its own name} -body {
    dogwatch::ages::at_time [dogwatch::ages::read_raw $good] 0.25e-9
} -match near -result {q 1.35 xdut.a 0.3}

test raw-at-dc {a DC solution of one point gives its values} -body {
    dogwatch::ages::at_time [dogwatch::ages::read_raw $single] {}
} -result {q 1.8 xdut.a 0.2}

test raw-at-dc-two {a file of two points is no DC solution} -body {
    dogwatch::ages::at_time [dogwatch::ages::read_raw $good] {}
} -returnCodes error -match glob -result {a DC solution has one point, *good.raw has 2}

test raw-at-no-q {a file without Q is refused} -body {
    set raw [dogwatch::ages::read_raw [raw_file noq [raw_text {time v(d) v(xdut.a)} {{0.0 1.8 0.2} {1e-09 0.0 0.6}}]]]
    dogwatch::ages::at_time $raw 0.5e-9
} -returnCodes error -match glob -result {*noq.raw holds no voltage of Q and the cell's nodes}

# WORST AGE

test worst-larger {of two sums 0.001 ps apart the larger wins, in either dict order} -body {
    list [dogwatch::ages::worst {10 125.001 30 125.0}] [dogwatch::ages::worst {30 125.0 10 125.001}] \
        [dogwatch::ages::worst {10 125.0 30 125.001}] [dogwatch::ages::worst {30 125.001 10 125.0}]
} -result {10 10 30 30}

test worst-equal {of two equal sums the younger in grid order wins, in either dict order} -body {
    list [dogwatch::ages::worst {dc 125.0 10 125.0}] [dogwatch::ages::worst {10 125.0 dc 125.0}] \
        [dogwatch::ages::worst {30 125.0 relaxed 125.0}]
} -result {10 10 relaxed}

test worst-off-grid {an age that is not on the grid is refused} -body {
    dogwatch::ages::worst {10 120.0 20 130.0}
} -returnCodes error -result {age 20 is not on the grid}

test worst-not-number {a sum that is not a number is refused} -body {
    dogwatch::ages::worst {10 120.0 30 12x}
} -returnCodes error -result {age 30 has no setup plus hold: '12x'}

test worst-empty {no age is refused} -body {
    dogwatch::ages::worst {}
} -returnCodes error -result {no age was traced}

# NODE LINES

test node-lines-ic {each node has its own continuation line} -body {
    dogwatch::ages::node_lines .ic {q 0.0 xdut.mux_up 0.5}
} -result ".ic\n+ v(q)=0\n+ v(xdut.mux_up)=0.5"

test node-lines-empty {no node gives a comment instead of an empty card} -body {
    dogwatch::ages::node_lines .ic {}
} -result {* no .ic}

# AGE BENCH CASES

test cases-read {the bench cases of both enable flops} -body {
    set cases [dogwatch::ages::read_cases [case side_ages.csv]]
    list [llength $cases] [lindex $cases 0]
} -result {16 {line 2 cell dw_edfxtp_1 pin DE edges rise_fall side D1-Q0 clock_slew_ns 0.01 data_slew_ns 0.01}}

test cases-missing {a cases file that is not there is refused} -body {
    dogwatch::ages::read_cases [case ages_absent.csv]
} -returnCodes error -match glob -result {age cases */ages_absent.csv not found}

test cases-header {a header with a misnamed column is refused} -body {
    dogwatch::ages::read_cases [case ages_wrong_header.csv]
} -returnCodes error -match glob -result {*ages_wrong_header.csv:1: columns must be cell,pin,edges,side,clock_slew_ns,data_slew_ns}

test cases-short {a row one field short is refused by line} -body {
    dogwatch::ages::read_cases [case ages_short_row.csv]
} -returnCodes error -match glob -result {*ages_short_row.csv:3: 5 fields, expected 6}

test cases-zero-slew {a slew of 0 is refused by line} -body {
    dogwatch::ages::read_cases [case ages_zero_slew.csv]
} -returnCodes error -match glob -result {*ages_zero_slew.csv:3: clock_slew_ns is not a slew: '0'}

test cases-garbled-side {a garbled side state is refused by line} -body {
    dogwatch::ages::read_cases [case ages_garbled_side.csv]
} -returnCodes error -match glob -result {*ages_garbled_side.csv:3: side state 'D1-Q' is not a list of pins with levels such as D1-Q0}

# CONTOUR FILE AGES

test contours-bad-age {an age that is no age is refused by line} -body {
    dogwatch::contours::read [case contours_bad_age.csv]
} -returnCodes error -match glob -result {*contours_bad_age.csv:4: side-state age 'old' is not none or an age of the grid (*)}

test contours-two-ages {a second age of one side state is refused, other states and edges keep their own} -body {
    dogwatch::contours::read [case contours_two_ages.csv]
} -returnCodes error -match glob -result {*contours_two_ages.csv:6: age dc differs from 10 at line 3 of the same side state}

# A traced result written as contour rows, in the file's column order
proc written_row {job} {
    set result [dict create job $job cqref 230.0 relaxed 1016.67 \
        searches [list [dict create angle 45 role traced s 120.0 h -10.0 xl 59.8 xh 60.0 probes 7]]]
    set row [lindex [dogwatch::contours::rows $result tt_025C_1v80 cells/dw_edfxtp_1.spice] 0]
    lrange $row 5 8
}

test contours-write-age {a traced row carries its job's age after the side state, none without one} -body {
    list [written_row [enable_job DE rise_fall {D 0 Q 1} age 10]] [written_row [enable_job D rise_fall {DE 1}]]
} -result {{rise_fall D0-Q1 10 0.01} {rise_fall DE1 none 0.01}}

# DECK FROM AN AGED STATE

set aged_nodes {q 0.0 xdut.mux_up 0.5}
set moving [enable_job DE rise_fall {D 0 Q 1}]

proc lines_of {deck pattern} {
    lsearch -all -inline -glob [split $deck \n] $pattern
}

test deck-aged {the aged deck starts from its node voltages with the side pins settled and the clock gated} -body {
    set deck [dogwatch::contour::deck [dict merge $moving [dict create age 30 initial $aged_nodes]]]
    list [lines_of $deck .ic] [lines_of $deck {+ v(xdut.mux_up)=*}] [llength [lines_of $deck {bclock_gated *}]] \
        [lines_of $deck {xdut *}] [lines_of $deck {vside_d *}] [lines_of $deck {[*] no side pin moves}] \
        [lines_of $deck {alter @vside_d*}] [lines_of $deck {[*] dog-watch contour *}]
} -result {.ic {{+ v(xdut.mux_up)=0.5}} 1 {{xdut clock_gated side_d d 0 0 vpwr vpwr q dw_edfxtp_1}} {{vside_d side_d 0 pwl(0 0 1 0)}} {{* no side pin moves}} {} {{* dog-watch contour dw_edfxtp_1 DE rise_fall from its side state aged 30}}}

test deck-not-aged {without node voltages the deck moves its side pin after the preload and holds no gate} -body {
    set deck [dogwatch::contour::deck $moving]
    list [lines_of $deck .ic] [lines_of $deck {+ v(*}] [lines_of $deck {*clock_gated*}] \
        [lines_of $deck {xdut *}] [lines_of $deck {vside_d *}] [lines_of $deck {[*] no side pin moves}] \
        [lines_of $deck {alter @vside_d*}]
} -result {{} {} {} {{xdut clk side_d d 0 0 vpwr vpwr q dw_edfxtp_1}} {{vside_d side_d 0 pwl(0 1.8 1 1.8)}} {} {{alter @vside_d[pwl] = wside}}}

# tests/cases/ages_reference_de_rise_fall.sp was written from enable_job DE rise_fall
# {D 0 Q 1} with lib/dogwatch/ and decks/ of commit 1caf7bc, before side-state ages.
# Digests of committed results hash the deck text, so a relaxed job must keep it.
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

test deck-relaxed-reference {a relaxed job gives the deck of the release byte for byte} -body {
    first_difference [dogwatch::spice::readfile [case ages_reference_de_rise_fall.sp]] \
        [dogwatch::contour::deck [dogwatch::ages::apply $moving relaxed]]
} -result {}

# APPLYING AN AGE
# The aging run is replaced by node voltages put in the cache under its deck text.

proc fake_states {job} {
    set dogwatch::ages::states [dict create [dogwatch::ages::deck $job tran aging.raw] \
        [dict create 10 {q 0.0 xdut.mux_up 0.5} dc {q 0.0 xdut.mux_up 0.7}]]
}

test apply-still {a side state that moves nothing takes the age none and no node voltages} -body {
    set job [dogwatch::ages::apply [enable_job D rise_fall {DE 1} initial {q 0.0}] none]
    list [dogwatch::ages::moves $job] [dict get $job age] [dict exists $job initial]
} -result {0 none 0}

test apply-still-aged {a side state that moves nothing refuses 10 ns} -body {
    dogwatch::ages::apply [enable_job D rise_fall {DE 1}] 10
} -returnCodes error -result {dw_edfxtp_1 D rise_fall has no side move, so it takes no age '10'}

test apply-moving-none {a side state that moves a pin refuses the age none} -body {
    dogwatch::ages::apply $moving none
} -returnCodes error -result {dw_edfxtp_1 DE rise_fall moves its side pins, so it needs an age}

test apply-relaxed {relaxed keeps the deck's own side move and drops node voltages} -body {
    set job [dogwatch::ages::apply [dict merge $moving {initial {q 0.0}}] relaxed]
    list [dogwatch::ages::moves $job] [dict get $job age] [dict exists $job initial]
} -result {1 relaxed 0}

test apply-aged {an age on the grid takes its node voltages from the aging run} -body {
    fake_states $moving
    lmap age {10 dc} {
        set job [dogwatch::ages::apply $moving $age]
        list [dict get $job age] [dict get $job initial]
    }
} -cleanup {
    set dogwatch::ages::states {}
} -result {{10 {q 0.0 xdut.mux_up 0.5}} {dc {q 0.0 xdut.mux_up 0.7}}}

test apply-off-grid {an age that the aging run does not give is refused by name} -body {
    fake_states $moving
    dogwatch::ages::apply $moving 20
} -cleanup {
    set dogwatch::ages::states {}
} -returnCodes error -match glob -result {side-state age '20' is not none or an age of the grid (*)}

# A SECOND SIMULATION
# The DE rise_fall D0-Q1 point (198.0, -48.0) ps of dw_edfxtp_1 at 10 ps slews, once
# from the state aged 10 ns and once with the old stimulus padded until its side state
# is as old. The aged deck's setup edge lies 1885.3 ps after its start, the old deck's
# the relaxed time plus the pad after the side move. The same point without the pad
# must differ by more than 2 ps, or the comparison would show nothing.

test aged-against-padded {clock to Q from the aged state agrees with the padded old stimulus within 0.2 ps} -body {
    set key DE.rise_fall.D0-Q1.c0.01.d0.01
    set work [lsearch -inline -index 1 [lmap job [dogwatch::characterise::cell_jobs dw_edfxtp_1 tt_025C_1v80] {
        list $job [dict get $job key]
    }] $key]
    set work [dict merge [lindex $work 0] {plan {} neighbour {} pair 0}]
    set relaxed [expr {[dogwatch::contour::ramp [dict get $work conventions] 10.0] + 1000.0}]
    set pad [expr {10000.0 + 1885.3 - $relaxed}]
    set padded [dogwatch::contour::run [dict merge $work [dict create points [list [list 198.0 -48.0 $pad] {198.0 -48.0 0}]]] \
        [file join $::scratch padded] deck]
    set aged [dogwatch::contour::run [dogwatch::ages::apply [dict merge $work {points {{198.0 -48.0}}}] 10] \
        [file join $::scratch aged] deck]
    lassign [dict get $padded direct] old young
    set new [lindex [dict get $aged direct] 0]
    list [expr {abs([dict get $padded relaxed] - $relaxed) < 0.01}] [expr {[dict get $new class] == [dict get $old class]}] \
        [expr {abs([dict get $new cq] - [dict get $old cq]) <= 0.2}] [expr {abs([dict get $new cq] - [dict get $young cq]) > 2.0}]
} -cleanup {
    unset -nocomplain key work relaxed pad padded aged old young new
} -result {1 1 1 1}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
