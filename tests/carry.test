package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch

set scratch [file join [file dirname $here] build tests carry]
file delete -force $scratch
file mkdir $scratch

proc checked {clock data where margin} {
    dict create pin D edges rise_fall side none related CLK clock_slew $clock data_slew $data where $where \
        margin $margin verdict [expr {$margin < 0 ? "optimistic" : "safe"}]
}

proc carry_at {carries clock data} {
    format %.4f [dict get $carries {D rise_fall} [list $clock $data]]
}

# CELLS OF A CHECKED POINT

test cells-centre {a cell centre lies in its own cell} -body {
    dogwatch::characterise::cells_of {0.01 0.5 1.5} {0.01 0.5 1.5} 1.0 0.255 centre
} -result {{1 0}}

test cells-clock-middle {a clock middle on an inner data line lies on two cells, on the border line on one} -body {
    list [dogwatch::characterise::cells_of {0.01 0.5 1.5} {0.01 0.5 1.5} 0.255 0.5 clock] \
        [dogwatch::characterise::cells_of {0.01 0.5 1.5} {0.01 0.5 1.5} 0.255 1.5 clock] \
        [dogwatch::characterise::cells_of {0.01 0.5 1.5} {0.01 0.5 1.5} 1.0 0.01 clock]
} -result {{{0 0} {0 1}} {{0 1}} {{1 0}}}

test cells-data-middle {a data middle on the last clock line lies on the last row of cells} -body {
    dogwatch::characterise::cells_of {0.01 0.5 1.5} {0.01 0.5 1.5} 1.5 1.0 data
} -result {{1 1}}

test cells-off-grid {a point off the grid is refused} -body {
    dogwatch::characterise::cells_of {0.01 0.5 1.5} {0.01 0.5 1.5} 2.0 0.5 clock
} -returnCodes error -match glob -result {*lies off the grid}

test cells-garbled {an unknown position is refused} -body {
    dogwatch::characterise::cells_of {0.01 0.5 1.5} {0.01 0.5 1.5} 0.255 0.5 corner
} -returnCodes error -result {unknown between-point position 'corner'}

# THE CARRY

test carry-needs-both-signs {a need of either sign gives the larger of zero and the need, plus 0.25 ps} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5} {0.01 0.5}}]
    lmap margin {0.7 -1.0} {
        set carries [dogwatch::characterise::carry $grids [list [checked 0.255 0.255 centre $margin]] {} {{D rise_fall}}]
        carry_at $carries 0.01 0.01
    }
} -result {0.2500 1.2500}

test carry-unequal-orders {a grid point touching cells with unequal needs takes the larger, in either order} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5 1.5} {0.01 0.5}}]
    set pairs [list [checked 0.255 0.255 centre -0.4] [checked 1.0 0.255 centre -1.3]]
    set one [dogwatch::characterise::carry $grids $pairs {} {{D rise_fall}}]
    set two [dogwatch::characterise::carry $grids [lreverse $pairs] {} {{D rise_fall}}]
    list [carry_at $one 0.5 0.01] [carry_at $two 0.5 0.01] [carry_at $one 0.01 0.01] [carry_at $one 1.5 0.5]
} -result {1.5500 1.5500 0.6500 1.5500}

test carry-far-edge {a grid point takes the need of the far edge of a cell that touches it} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5} {0.01 0.5}}]
    set pairs [list [checked 0.5 0.255 data -2.0] [checked 0.255 0.255 centre 0.3]]
    carry_at [dogwatch::characterise::carry $grids $pairs {} {{D rise_fall}}] 0.01 0.01
} -result {2.2500}

test carry-adds {a later round adds to the carry already made} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5} {0.01 0.5}}]
    set first [dogwatch::characterise::carry $grids [list [checked 0.255 0.255 centre -1.0]] {} {{D rise_fall}}]
    carry_at [dogwatch::characterise::carry $grids [list [checked 0.255 0.255 centre -0.1]] $first {{D rise_fall}}] 0.5 0.5
} -result {1.6000}

test carry-safe-arc {an arc whose pairs are all safe carries nothing} -body {
    list [dogwatch::characterise::carried_arcs [list [checked 0.255 0.255 centre 0.3] [checked 0.255 0.01 clock 0.01]]] \
        [dogwatch::characterise::carried_arcs [list [checked 0.255 0.255 centre 0.3] [checked 0.255 0.01 clock -0.01]]]
} -result {{} {{D rise_fall}}}

test carry-untouched {a grid point that touches no checked point is refused} -body {
    dogwatch::characterise::carry [dict create {D rise_fall} {{0.01 0.5 1.5} {0.01 0.5}}] \
        [list [checked 0.255 0.255 centre -1.0]] {} {{D rise_fall}}
} -returnCodes error -match glob -result {grid point 1.5 ns, 0.01 ns of D rise_fall touches no checked point}

# A concave needed setup along the data slew, s(d) = 300 sqrt(d) ps, with hold on the
# contour s + h = constant, so the time to add of an interpolated pair is half of s(d)
# less its setup. The carried tables put every checked pair on or outside the contour.
proc needed {data} {
    expr {300.0 * sqrt($data)}
}

proc concave {clocks datas {carries {}}} {
    set checked {}
    set values [lmap clock $clocks {
        lmap data $datas {
            set carried 0.0
            if {[dict exists $carries {D rise_fall} [list [format %g $clock] [format %g $data]]]} {
                set carried [dict get $carries {D rise_fall} [list [format %g $clock] [format %g $data]]]
            }
            expr {[needed $data] + 2.0 * $carried}
        }
    }]
    set table [dogwatch::table::make $clocks $datas $values]
    foreach point [dogwatch::between::points $clocks $datas] {
        lassign $point clock data where
        set setup [dogwatch::table::lookup $table $clock $data]
        lappend checked [checked $clock $data $where [expr {($setup - [needed $data]) / 2.0}]]
    }
    return $checked
}

# Of the 16 checked points, the 8 data middles and 4 cell centres lie below the curve.
test carry-concave {a concave table that the carry makes safe, by hand 9.2 ps at the worst middle} -body {
    set clocks {0.01 0.5}
    set datas {0.01 0.255 0.5 1.0 1.5}
    set before [concave $clocks $datas]
    set grids [dict create {D rise_fall} [list $clocks $datas]]
    set carries [dogwatch::characterise::carry $grids $before {} [dogwatch::characterise::carried_arcs $before]]
    set after [concave $clocks $datas $carries]
    list [format %.1f [dogwatch::report::to_add [dict get [dogwatch::characterise::worst_pair $before] margin]]] \
        [llength [dogwatch::characterise::optimistic_pairs $before]] [llength [dogwatch::characterise::optimistic_pairs $after]] \
        [expr {[dict get [dogwatch::characterise::worst_pair $after] margin] >= 0.25 - 1e-9}]
} -result {9.2 12 0 1}

test carry-safe-table {a table already safe gets no carry} -body {
    set checked [lmap pair [concave {0.01 0.5} {0.01 0.5 1.5}] {dict replace $pair margin 0.5 verdict safe}]
    dogwatch::characterise::carried_arcs $checked
} -result {}

# TIGHTNESS AFTER THE CARRY

proc grid_pair {setup hold carry guard} {
    dict create cell c pin D related CLK edges rise_fall side none clock_slew 0.01 data_slew 0.01 where grid \
        setup $setup hold $hold carry $carry guard $guard row {}
}

test inward-pair {the inward pair moves in by the carry, then by the guard plus 2 ps along 45 degrees} -body {
    lmap value [dogwatch::between::inward [grid_pair 100.0 -20.0 3.0 1.0]] {format %.4f $value}
} -result {94.8787 -25.1213}

test inward-garbled {a tightness pair without a number or with a negative carry is refused} -body {
    list [catch {dogwatch::between::inward [grid_pair 100.0 -20.0 x 1.0]} one] $one \
        [catch {dogwatch::between::inward [grid_pair 100.0 -20.0 -0.1 1.0]} two] $two
} -result {1 {tightness pair has no number for carry} 1 {tightness pair has a negative carry or guard (-0.1, 1.0 ps)}}

test tight-verdicts {pass then fail is tight, pass twice loose, a failing pair fails} -body {
    lmap classes {{0 2} {0 1} {0 0} {1 2} {3 0}} {dogwatch::between::tight_verdict $classes}
} -result {tight tight loose failing failing}

test tight-garbled {an unknown class is refused} -body {
    dogwatch::between::tight_verdict {0 x}
} -returnCodes error -result {unknown point class 'x'}

test tight-joint-orders {over side states a pair is tight where one state fails inwards, in either order} -body {
    set tight [dict create verdict tight]
    set loose [dict create verdict loose]
    set failing [dict create verdict failing]
    list [dogwatch::between::tight_joint [list $tight $loose]] [dogwatch::between::tight_joint [list $loose $tight]] \
        [dogwatch::between::tight_joint [list $loose $loose]] [dogwatch::between::tight_joint [list $tight $failing]] \
        [dogwatch::between::tight_joint [list $failing $tight]]
} -result {tight tight loose failing failing}

set deck [file join $scratch runs tight.sp]
file mkdir [file dirname $deck]
foreach path [list $deck [file join [file dirname $deck] .spiceinit]] {
    set channel [open $path w]
    puts $channel "* stand-in deck"
    close $channel
}

proc tight_result {at inside {setup 100.0}} {
    lassign [dogwatch::between::inward [grid_pair $setup -20.0 3.0 1.0]] inward_setup inward_hold
    dict create searches {} cqref 200.0 deck $::deck probes 4 cpu_seconds 1.0 direct [list \
        [dict create s $setup h -20.0 sim 1 class $at cq 210.0 margin -10 stay 0 exc 0] \
        [dict create s $inward_setup h $inward_hold sim 1 class $inside cq 0 margin 1 stay 0 exc 0]]
}

test judge-tight {a doubled setup passes at its inward pair and is loose} -body {
    set doubled [dogwatch::between::judge_tight [grid_pair 200.0 -20.0 3.0 1.0] [tight_result 0 0 200.0] $scratch doubled]
    set written [dogwatch::between::judge_tight [grid_pair 100.0 -20.0 3.0 1.0] [tight_result 0 2] $scratch written]
    list [dict get $doubled verdict] [dict get $written verdict]
} -result {loose tight}

test judge-tight-other-pair {runs at another pair than the written one are refused} -body {
    dogwatch::between::judge_tight [grid_pair 100.0 -20.0 3.0 1.0] [tight_result 0 2 101.0] $scratch other
} -returnCodes error -match glob -result {tightness run other ran s = 101.0 ps, the pair is 100.0000 ps}

test tight-failures {a loose grid pair leaves its arc out with the inward distance} -body {
    set loose [dogwatch::between::judge_tight [grid_pair 200.0 -20.0 3.0 1.0] [tight_result 0 0 200.0] $scratch loose]
    dogwatch::characterise::tight_failures [list $loose]
} -result {{D rise_fall} {the written pair at CLK 0.01 ns, D 0.01 ns (200.0, -20.0) ps passes 5.12 ps inside it on both entries, so it is not tight}}

# COMMITTED RESULTS

proc search_pair {margin} {
    dict create cell c pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 where data \
        setup 60.0 hold 40.0 margin $margin verdict [expr {$margin < 0 ? "optimistic" : "safe"}] digest [string repeat a 32] \
        result [dict create cqref 200.0 relaxed 1000.0 probes 9 \
            searches [list [dict create angle 45 s 59.5 h 39.5 xl 211.0 xh 211.25 probes 8 role traced k 0 line 3]] \
            direct [list [dict create s 60.0 h 40.0 sim 1 class 0 cq 215.0 margin -5.0 stay 0 exc 0 line 4]]]
}

proc written_results {name checked} {
    set path [file join $::scratch $name.between.csv]
    dogwatch::between::write_results $path "carry.test" $checked
    return $path
}

test results-round-trip {a written result reads back as the deck gave it} -body {
    set loose [dogwatch::between::judge_tight [grid_pair 200.0 -20.0 3.0 1.0] [tight_result 0 0 200.0] $scratch loose]
    dict set loose digest [string repeat b 32]
    dict set loose result [dict filter [tight_result 0 0 200.0] key cqref relaxed searches direct probes]
    dict set loose result relaxed 1000.0
    set rows [dogwatch::between::read_results [written_results trip [list [search_pair 0.5] $loose]]]
    set known [dogwatch::between::known $rows]
    set search [dict get $known [string repeat a 32]]
    set grid [dict get $known [string repeat b 32]]
    list [llength $rows] [dict get [lindex [dict get $search searches] 0] xh] [dict get [lindex [dict get $search direct] 0] cq] \
        [llength [dict get $grid direct]] [dict get [lindex [dict get $grid direct] 1] class] \
        [dogwatch::between::tightness_of $rows]
} -result {2 211.25 215.0 2 0 {{D rise_fall none 0.01 0.01} {3.0000 1.0000}}}

test results-missing {a missing results file fails} -body {
    dogwatch::between::read_results [file join $scratch none.between.csv]
} -returnCodes error -match glob -result {between-point results *none.between.csv not found}

proc garble {name from to} {
    set path [written_results $name [list [search_pair 0.5]]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test results-garbled-columns {a file with other columns fails} -body {
    dogwatch::between::read_results [garble columns search_low search_lower]
} -returnCodes error -match glob -result {*:2: unexpected columns}

test results-garbled-number {a figure that is not a number fails by line} -body {
    dogwatch::between::read_results [garble number 211.25 211.2x]
} -returnCodes error -match glob -result {*:3: search_high is not a number: '211.2x'}

test results-garbled-digest {a short digest fails} -body {
    dogwatch::between::read_results [garble digest [string repeat a 32] [string repeat a 31]]
} -returnCodes error -match glob -result {*:3: digest '*' is not 32 hexadecimal digits}

test results-garbled-short {a short row fails} -body {
    dogwatch::between::read_results [garble short ",safe," ","]
} -returnCodes error -match glob -result {*:3: * fields, expected 38}

test results-garbled-grid {a search row with a carry fails} -body {
    set path [written_results grid [list [search_pair 0.5]]]
    set rows [dogwatch::between::read_results $path]
    dogwatch::between::read_results [garble grid ",40.0000,-,-," ",40.0000,1.0,-,"]
} -returnCodes error -match glob -result {*:3: carry_ps of a data pair must be '-', found '1.0'}

# DIGEST WITHOUT MACHINE PATHS

set conventions [dogwatch::contour::conventions [dict get [dogwatch::liberty::read [dogwatch::characterise::header_path]] header] 10]

# The same deck in two copies of the project: each copy's netlist and model file, under
# its own root
proc copy_digest {folder model_text} {
    set pair [dict create cell dw_dfxtp_1 pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 \
        where data setup 60.0 hold 40.0 row [dict create load_pf 0.00131045 age none]]
    lassign [dogwatch::between::job $pair tt_025C_1v80 $::conventions] work
    set root [file join $::scratch $folder]
    file mkdir [file join $root cells] [file join $root build models]
    file delete -force [file join $root decks]
    file copy [file join $::dogwatch::root decks] [file join $root decks]
    file copy -force [dict get $work netlist] [file join $root cells dw_dfxtp_1.spice]
    set models [file join $root build models dw_dfxtp_1.lib]
    set channel [open $models w]
    puts $channel "* models cut for the test from $root\n$model_text"
    close $channel
    dict set work netlist [file join $root cells dw_dfxtp_1.spice]
    dict set work model_lines ".lib \"$models\" tt\n.temp 25"
    set kept $dogwatch::root
    set dogwatch::root $root
    set dogwatch::between::models {}
    try {
        return [dogwatch::between::digest $work dw_dfxtp_1.D.rise_fall.between]
    } finally {
        set dogwatch::root $kept
    }
}

test digest-two-folders {the same deck in two folders has one digest} -body {
    expr {[copy_digest first ".param a = 1.0"] eq [copy_digest second ".param a = 1.0"]}
} -result 1

test digest-model-character {one character of the model text changes the digest} -body {
    expr {[copy_digest first ".param a = 1.0"] eq [copy_digest second ".param a = 1.1"]}
} -result 0

test digest-missing-model {a model file that is not there fails} -body {
    set pair [dict create cell dw_dfxtp_1 pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 \
        where data setup 60.0 hold 40.0 row [dict create load_pf 0.00131045 age none]]
    lassign [dogwatch::between::job $pair tt_025C_1v80 $::conventions] work
    dict set work model_lines ".lib \"[file join $::scratch nomodels.lib]\" tt"
    set dogwatch::between::models {}
    dogwatch::between::digest $work x
} -returnCodes error -match glob -result {model file *nomodels.lib of a between-point deck not found}

# REPORT OF TIGHTNESS OVER SIDE STATES
# A grid pair of DE is tight when it passes in both side states and fails inwards in one.
proc tight_run {side clock verdict} {
    dict create cell dw_edfxtp_1 pin DE edges rise_fall side $side clock_slew $clock data_slew 0.5 \
        setup 200.0 hold 10.0 carry 1.0 guard 1.0 inward_pair {197.5 7.5} verdict $verdict run deck.sp
}

proc joint_line {runs} {
    lsearch -inline -glob [dogwatch::report::carries $runs] "A grid pair is tight*"
}

test report-joint-tight {a pair loose in one state and tight in the other is a tight grid pair, in either order} -body {
    list [joint_line [list [tight_run D1-Q0 0.01 loose] [tight_run D0-Q1 0.01 tight]]] \
        [joint_line [list [tight_run D1-Q0 0.01 tight] [tight_run D0-Q1 0.01 loose]]]
} -result [lrepeat 2 {A grid pair is tight when it passes in every side state of its pin and fails at its inward pair in at least one, so a run that is loose in one state may belong to a tight pair: 1 of 1 grid pairs are tight.}]

test report-joint-loose {a pair loose in both states is not tight, beside a tight one} -body {
    joint_line [list [tight_run D1-Q0 0.01 loose] [tight_run D0-Q1 0.01 loose] \
        [tight_run D1-Q0 0.5 tight] [tight_run D0-Q1 0.5 tight]]
} -match glob -result {*: 1 of 2 grid pairs are tight.}

test report-joint-failing {a pair that fails in one state is not tight} -body {
    joint_line [list [tight_run D1-Q0 0.01 failing] [tight_run D0-Q1 0.01 tight]]
} -match glob -result {*: 0 of 1 grid pairs are tight.}

test report-joint-plain {runs without side states give no such line} -body {
    set runs [list [dict replace [tight_run none 0.01 tight] pin D]]
    joint_line $runs
} -result {}

tcltest::cleanupTests
