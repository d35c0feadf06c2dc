package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch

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

set scratch [file join [file dirname $here] build tests between]
file delete -force $scratch
file mkdir $scratch

# POINTS

test points-count {a 3 x 3 grid has six middles along each axis and four centres} -body {
    set counts [dict create]
    foreach point [dogwatch::between::points {0.01 0.5 1.5} {0.01 0.5 1.5}] {
        dict incr counts [lindex $point 2]
    }
    list [dict get $counts clock] [dict get $counts data] [dict get $counts centre]
} -result {6 6 4}

test points-last-interval {the last interval of each axis has its middle} -body {
    set found {}
    foreach point [dogwatch::between::points {0.01 0.5 1.5} {0.01 0.5 1.5}] {
        lassign $point clock data where
        foreach wanted {{1.0 0.01 clock} {1.5 1.0 data} {1.0 1.0 centre}} {
            if {$clock == [lindex $wanted 0] && $data == [lindex $wanted 1] && $where eq [lindex $wanted 2]} {
                lappend found $wanted
            }
        }
    }
    llength $found
} -result 3

test points-uneven {an uneven grid places each middle in its own interval} -body {
    concat {*}[lmap point [dogwatch::between::points {0.01 0.1} {0.02 0.2 0.4}] {lrange $point 0 1}]
} -match near -result {0.055 0.02 0.055 0.2 0.055 0.4 0.01 0.11 0.01 0.3 0.1 0.11 0.1 0.3 0.055 0.11 0.055 0.3}

test points-single {a one-point axis has no middle} -body {
    dogwatch::between::points {0.5} {0.01 0.5}
} -result {{0.5 0.255 data}}

test points-garbled {a grid that does not increase is refused} -body {
    dogwatch::between::points {0.5 0.01} {0.01 0.5}
} -returnCodes error -match glob -result {*not strictly increasing*}

# AXES AND INTERPOLATION

proc table {first index_1 index_2 values} {
    dict merge [dogwatch::table::make $index_1 $index_2 $values] [dict create variable_1 $first]
}

test axes-clock-first {related_pin_transition first gives the clock axis first} -body {
    dogwatch::between::axes [table related_pin_transition {0.01 0.5} {0.02 0.3 0.9} {{1 2 3} {4 5 6}}]
} -result {{0.01 0.5} {0.02 0.3 0.9}}

test axes-data-first {constrained_pin_transition first gives the clock axis second} -body {
    dogwatch::between::axes [table constrained_pin_transition {0.01 0.5} {0.02 0.3 0.9} {{1 2 3} {4 5 6}}]
} -result {{0.02 0.3 0.9} {0.01 0.5}}

test axes-one-axis {a table with one axis is refused} -body {
    dogwatch::between::axes [dogwatch::table::make {0.01 0.5} {} {{1 2}}]
} -returnCodes error -match glob -result {*single axis*}

test axes-unknown {an unknown first variable is refused} -body {
    dogwatch::between::axes [table input_net_transition {0.01 0.5} {0.02 0.3} {{1 2} {4 5}}]
} -returnCodes error -match glob -result {*variable_1 'input_net_transition' is not supported}

test grid-union {setup and hold tables on different grids are interpolated on both} -body {
    dogwatch::between::grid [table related_pin_transition {0.01 0.5} {0.01 1.5} {{1 2} {3 4}}] \
        [table related_pin_transition {0.01 0.2 0.5} {0.01 1.5} {{1 2} {3 4} {5 6}}]
} -result {{0.01 0.2 0.5} {0.01 1.5}}

# A library whose tables have four different corners in each cell, read through the
# Liberty reader, so the pairs are those the file gives
set library [dogwatch::liberty::read [file join $here cases check_pairs.lib]]
set rows [dict create k1 [list [dict create cell check_data_first pin D related CLK edges rise_fall side none \
    line 3 load_pf 0.00131045]]]

test pairs-centre-value {the centre of the last cell is the mean of its corners} -body {
    foreach pair [dogwatch::between::pairs $library check_data_first $rows 1000.0] {
        if {[dict get $pair clock_slew] == 1.0 && [dict get $pair data_slew] == 1.0} {
            return [list [dict get $pair setup] [dict get $pair hold]]
        }
    }
} -match near -result {265.0 26.5}

test pairs-middle-value {a clock middle in the last interval at the first data slew, read off the data-first table} -body {
    foreach pair [dogwatch::between::pairs $library check_data_first $rows 1000.0] {
        if {[dict get $pair clock_slew] == 1.0 && [dict get $pair data_slew] == 0.01} {
            return [list [dict get $pair setup] [dict get $pair hold] [dict get $pair where]]
        }
    }
} -match glob -result {11[45].* 11.5* clock}

test pairs-middle-exact {the clock middle reads the clock axis of a data-first table} -body {
    foreach pair [dogwatch::between::pairs $library check_data_first $rows 1000.0] {
        if {[dict get $pair clock_slew] == 1.0 && [dict get $pair data_slew] == 0.01} {
            return [list [dict get $pair setup] [dict get $pair hold]]
        }
    }
} -match near -result {115.0 11.5}

test pairs-count {both tables present give sixteen pairs for the edge pair the contours cover} -body {
    llength [dogwatch::between::pairs $library check_data_first $rows 1000.0]
} -result 16

test pairs-other-cell {contours of another cell give no pair} -body {
    dogwatch::between::pairs $library check_flop $rows 1000.0
} -result {}

# SIDE STATES
# Two side states of one pin read the same tables, so each gives the same pairs, which
# are searched against its own contour.

set side_rows [dict create \
    k1 [list [dict create cell check_data_first pin D related CLK edges rise_fall side D1-Q0 line 3 load_pf 0.00131045]] \
    k2 [list [dict create cell check_data_first pin D related CLK edges rise_fall side D0-Q1 line 9 load_pf 0.00131045]]]

test pairs-side-states {each side state of a pin gives every between point} -body {
    set counts [dict create]
    foreach pair [dogwatch::between::pairs $library check_data_first $side_rows 1000.0] {
        dict incr counts [dict get $pair side]
    }
    set counts
} -result {D1-Q0 16 D0-Q1 16}

test pairs-side-garbled {a garbled side state fails by line} -body {
    dogwatch::between::pairs $library check_data_first [dict create k1 [list [dict create cell check_data_first pin D \
        related CLK edges rise_fall side D1-Q line 7 load_pf 0.00131045]]] 1000.0
} -returnCodes error -result {contour row at line 7: side state 'D1-Q' is not a list of pins with levels such as D1-Q0}

test job-side-state {the search runs in the pair's side state} -body {
    set conventions [dogwatch::contour::conventions [dict get [dogwatch::liberty::read [dogwatch::characterise::header_path]] header] 10]
    lmap {cell pin side age} {dw_edfxtp_1 DE D1-Q0 relaxed dw_edfxtp_1 D DE1 none dw_dfxtp_1 D none none} {
        set pair [dict create cell $cell pin $pin related CLK edges rise_fall side $side clock_slew 0.255 data_slew 0.5 \
            where data setup 120.0 hold -20.0 row [dict create load_pf 0.00131045 age $age]]
        dict get [lindex [dogwatch::between::job $pair tt_025C_1v80 $conventions] 0] side
    }
} -result {{D 1 Q 0} {DE 1} {}}

# SEARCH SET-UP AND MARGIN

test job-first-probe {the 45 degree ray starts a lead behind the pair and its seed is the pair} -body {
    set pair [dict create cell dw_dfxtp_1 pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 \
        where data setup 120.0 hold -20.0 row [dict create load_pf 0.00131045 age none]]
    set conventions [dogwatch::contour::conventions [dict get [dogwatch::liberty::read [dogwatch::characterise::header_path]] header] 10]
    lassign [dogwatch::between::job $pair tt_025C_1v80 $conventions] work lead
    set seed [dict get [lindex [dict get $work plan] 0] seed]
    set reach [expr {sqrt(2.0 * $seed) * sqrt(0.5)}]
    list $lead [dict get $work s0] [dict get $work h0] [expr {[dict get $work s0] + $reach}] [expr {[dict get $work h0] + $reach}] \
        {*}[lindex [dict get $work points] 0] [dict get $work clock_slew] [dict get $work data_slew]
} -match near -result {150.0 -30.0 -170.0 120.0 -20.0 120.0 -20.0 255.0 500.0}

test job-garbled {a pair that is not a number is refused} -body {
    set pair [dict create cell dw_dfxtp_1 pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 \
        setup 12x hold -20.0 row [dict create load_pf 0.00131045 age none]]
    dogwatch::between::job $pair tt_025C_1v80 {}
} -returnCodes error -match glob -result {*not a number: '12x'}

# A search through the pair (60, 40) ps from a lead of 150 ps
proc search {xh} {
    set reach [expr {$xh * sqrt(0.5)}]
    dict create k 0 angle 45 s [expr {60.0 - 150.0 + $reach}] h [expr {40.0 - 150.0 + $reach}] \
        xl [expr {$xh - 0.2}] xh $xh probes 6
}

test margin-just-outside {a pair 0.01 ps outside the contour has a margin of -0.01 ps} -body {
    dogwatch::between::margin [search [expr {(100.0 + 0.01) * sqrt(2.0)}]] 100.0
} -match near -result -0.01

test margin-just-inside {a pair 0.01 ps inside the contour has a margin of 0.01 ps} -body {
    dogwatch::between::margin [search [expr {(100.0 - 0.01) * sqrt(2.0)}]] 100.0
} -match near -result 0.01

test margin-garbled {a search without a number for its bracket fails} -body {
    dogwatch::between::margin [dict create angle 45 xl 1 xh nan?] 100.0
} -returnCodes error -match glob -result {*no number for xh}

test margin-missing {a search without its bracket fails} -body {
    dogwatch::between::margin [dict create angle 45 xl 1] 100.0
} -returnCodes error -match glob -result {*no number for xh}

test margin-angle {a search along another ray is refused} -body {
    dogwatch::between::margin [dict create angle 35 xl 1 xh 2] 100.0
} -returnCodes error -match glob -result {*ran at 35 degrees, not 45}

# VERDICT

set deck [file join $scratch runs w1 point.sp]
file mkdir [file dirname $deck]
foreach path [list $deck [file join [file dirname $deck] .spiceinit]] {
    set channel [open $path w]
    puts $channel "* stand-in deck"
    close $channel
}

proc result {xh class} {
    dict create searches [list [search $xh]] direct [list [dict create s 60.0 h 40.0 class $class cq 230.0]] \
        cqref 200.0 deck $::deck probes 9 cpu_seconds 4.5
}

proc verdict {xh class} {
    set pair [dict create cell c pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 \
        where data setup 60.0 hold 40.0 row {}]
    set judged [dogwatch::between::judge $pair [result $xh $class] 150.0 $::scratch point]
    list [dict get $judged verdict] [format %.2f [dict get $judged margin]]
}

test verdict-outside {0.01 ps outside the contour is an optimistic pair} -body {
    verdict [expr {(150.0 + 0.01) * sqrt(2.0)}] 1
} -result {optimistic -0.01}

test verdict-inside {0.01 ps inside the contour is safe} -body {
    verdict [expr {(150.0 - 0.01) * sqrt(2.0)}] 0
} -result {safe 0.01}

test verdict-on-contour {a passing pair whose printed bracket ends 0.005 ps outside it is safe} -body {
    verdict [expr {(150.0 - 0.005) * sqrt(2.0) + 0.01 * sqrt(2.0)}] 0
} -result {safe -0.01}

test verdict-disagree-pass {a pair that passes while its search puts the contour 0.02 ps outside fails the check} -body {
    verdict [expr {(150.0 + 0.02) * sqrt(2.0)}] 0
} -returnCodes error -match glob -result {*passes at the pair, but its search puts the contour 0.020 ps outside it}

test verdict-disagree-fail {a pair that fails while its search puts the contour 0.02 ps inside fails the check} -body {
    verdict [expr {(150.0 - 0.02) * sqrt(2.0)}] 2
} -returnCodes error -match glob -result {*fails at the pair, but its search puts the contour 0.020 ps inside it}

test verdict-run-names-deck {the finding names the direct run and its push-out} -body {
    set pair [dict create cell c pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 \
        where data setup 60.0 hold 40.0 row {}]
    set judged [dogwatch::between::judge $pair [result 220.0 1] 150.0 $::scratch point]
    dict get [dogwatch::between::finding $judged] text
} -match glob -result {rise_fall between grid points at CLK 0.255 ns, D 0.5 ns (middle of the D slew interval): interpolated (60.0, 40.0) ps needs 5.56 ps more on both setup and hold to reach the contour, direct run: captured late, clock-to-Q 230.0 ps (+15.0% against 200.0 ps) (*point.sp)}

test verdict-other-pair {a direct run at another pair than the interpolated one is refused} -body {
    set pair [dict create cell c pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 \
        where data setup 60.5 hold 40.0 row {}]
    dogwatch::between::judge $pair [result 220.0 1] 150.0 $::scratch point
} -returnCodes error -match glob -result {*ran s = 60.0 ps, the pair is 60.5000 ps}

test verdict-no-direct {a result without its direct run is refused} -body {
    set pair [dict create cell c pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 \
        where data setup 60.0 hold 40.0 row {}]
    dogwatch::between::judge $pair [dict replace [result 220.0 1] direct {}] 150.0 $::scratch point
} -returnCodes error -match glob -result {*gave 1 searches and 0 direct runs*}

# A must-stay point at 1.8 V whose direct run glitched by 0.9 V, searched through (60, 40)
proc stay_result {xh class exc} {
    dict create searches [list [search $xh]] direct [list [dict create s 60.0 h 40.0 sim 1 class $class cq 0 stay 1 exc $exc]] \
        cqref 0 deck $::deck probes 9 cpu_seconds 4.5
}

proc stay_pair {side} {
    dict create cell c pin DE related CLK edges fall_rise side $side clock_slew 0.255 data_slew 0.5 \
        where data setup 60.0 hold 40.0 row {}
}

test verdict-stay {a must-stay pair that glitched gives Q's excursion in % of VDD} -body {
    set judged [dogwatch::between::judge [stay_pair D1-Q0] [stay_result 220.0 1 0.9] 150.0 $::scratch point 1.8]
    list [dict get $judged verdict] [dict get $judged stay] [regsub {\(build[^)]*\)} [dict get $judged run] {(deck)}]
} -result {optimistic 1 {direct run: Q left its rail by 50.0% of VDD and came back (deck)}}

test verdict-stay-no-vdd {a must-stay pair without VDD fails} -body {
    dogwatch::between::judge [stay_pair D1-Q0] [stay_result 220.0 1 0.9] 150.0 $::scratch point
} -returnCodes error -match glob -result {no supply voltage*}

test verdict-both-states {an interpolated pair outside the contours of both states names both} -body {
    set one [dogwatch::between::judge [stay_pair D1-Q0] [stay_result 220.0 1 0.9] 150.0 $::scratch point 1.8]
    set two [dogwatch::between::judge [stay_pair D0-Q1] [stay_result 215.0 2 1.8] 150.0 $::scratch point 1.8]
    set texts {}
    foreach order [list [list $one $two] [list $two $one]] {
        set group [lindex [dogwatch::findings::optimistic $order {cell pin related edges clock_slew data_slew where}] 0]
        set finding [dogwatch::between::finding {*}$group]
        lappend texts [list [dict get $finding sides] [regsub -all {\(build[^)]*\)} [dict get $finding text] {(deck)}]]
    }
    lsort -unique $texts
} -result {{{D0-Q1 D1-Q0} {fall_rise between grid points at CLK 0.255 ns, DE 0.5 ns (middle of the DE slew interval) in side states D0-Q1 and D1-Q0: interpolated (60.0, 40.0) ps needs 2.03 ps more on both setup and hold to reach the contour of D0-Q1, direct run: Q left its rail by 100.0% of VDD and ended at the other rail (deck); and 5.56 ps more to reach that of D1-Q0, direct run: Q left its rail by 50.0% of VDD and came back (deck)}}}

# REFINEMENT
# A concave needed setup along the data slew, s(d) = 300 sqrt(d) ps, with hold on the
# contour s + h = constant, so the margin of an interpolated pair is its setup less s(d).
proc needed {data} {
    expr {300.0 * sqrt($data)}
}

proc concave_checked {clocks datas} {
    set checked {}
    foreach point [dogwatch::between::points $clocks $datas] {
        lassign $point clock data where
        set values {}
        foreach value $datas {
            lappend values [needed $value]
        }
        set table [dogwatch::table::make {0.01} $datas [list $values]]
        set setup [dogwatch::table::lookup $table 0.01 $data]
        set margin [expr {($setup - [needed $data]) / 2.0}]
        lappend checked [dict create pin D edges rise_fall side none related CLK clock_slew $clock data_slew $data \
            where $where margin $margin verdict [expr {$margin < 0 ? "optimistic" : "safe"}]]
    }
    return $checked
}

test refine-concave {a concave table whose data middles fall short gains those slews} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5 1.5} {0.01 0.5 1.5}}]
    lassign [dogwatch::characterise::refine $grids [concave_checked {0.01 0.5 1.5} {0.01 0.5 1.5}] 5] grids added
    list [dict get $grids {D rise_fall}] $added
} -result {{{0.01 0.5 1.5} {0.01 0.255 0.5 1 1.5}} {{D rise_fall data 0.255} {D rise_fall data 1}}}

test refine-safe {a table whose middles are all safe is not refined} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5 1.5} {0.01 0.5 1.5}}]
    set checked [lmap pair [concave_checked {0.01 0.5 1.5} {0.01 0.5 1.5}] {
        dict replace $pair margin 0.01 verdict safe
    }]
    lassign [dogwatch::characterise::refine $grids $checked 5] grids added
    list [dict get $grids {D rise_fall}] $added
} -result {{{0.01 0.5 1.5} {0.01 0.5 1.5}} {}}

proc optimistic {clock data where margin} {
    dict create pin D edges rise_fall side none related CLK clock_slew $clock data_slew $data where $where \
        margin $margin verdict optimistic
}

test refine-worst-first {with one slot left the worse pair's slew is added, whichever comes first} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5 1.5} {0.01 0.2 0.5 1.5}}]
    set pairs [list [optimistic 0.01 0.105 data -3.0] [optimistic 0.01 1.0 data -7.0]]
    set first [lindex [dogwatch::characterise::refine $grids $pairs 5] 1]
    set second [lindex [dogwatch::characterise::refine $grids [lreverse $pairs] 5] 1]
    list $first $second
} -result {{{D rise_fall data 1.0}} {{D rise_fall data 1.0}}}

test refine-full-axis {an axis at five points adds nothing, and the carry takes the pair} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5 1.5} {0.01 0.1 0.2 0.5 1.5}}]
    lassign [dogwatch::characterise::refine $grids [list [optimistic 0.01 1.0 data -3.0]] 5] grids added
    list $added [dict get $grids {D rise_fall}]
} -result {{} {{0.01 0.5 1.5} {0.01 0.1 0.2 0.5 1.5}}}

test refine-limit {a need just over 2 ps refines, one just under or at 2 ps is left to the carry} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5 1.5} {0.01 0.5 1.5}}]
    lmap margin {-2.01 -2.0 -1.99} {
        lindex [dogwatch::characterise::refine $grids [list [optimistic 0.01 1.0 data $margin]] 5] 1
    }
} -result {{{D rise_fall data 1.0}} {} {}}

test refine-centre-after-middle {a centre whose data middle is added in the same round adds nothing more} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5 1.5} {0.01 0.5 1.5}}]
    set pairs [list [optimistic 1.0 0.255 centre -9.0] [optimistic 0.01 0.255 data -3.0]]
    list [lindex [dogwatch::characterise::refine $grids $pairs 5] 1] [lindex [dogwatch::characterise::refine $grids [lreverse $pairs] 5] 1]
} -result {{{D rise_fall data 0.255}} {{D rise_fall data 0.255}}}

test refine-centre {an optimistic cell centre alone adds both of its slews} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5 1.5} {0.01 0.5 1.5}}]
    lindex [dogwatch::characterise::refine $grids [list [optimistic 1.0 0.255 centre -3.0]] 5] 1
} -result {{D rise_fall clock 1.0} {D rise_fall data 0.255}}

test refine-clock {an optimistic clock middle adds the clock slew} -body {
    set grids [dict create {D rise_fall} {{0.01 0.5 1.5} {0.01 0.5 1.5}}]
    lindex [dogwatch::characterise::refine $grids [list [optimistic 0.255 0.5 clock -2.5]] 5] 0
} -result {{D rise_fall} {{0.01 0.255 0.5 1.5} {0.01 0.5 1.5}}}

test refine-unknown-group {a pair of an edge pair without a grid is refused} -body {
    dogwatch::characterise::refine [dict create {D fall_rise} {{0.01} {0.01}}] [list [optimistic 0.255 0.5 clock -3.0]] 5
} -returnCodes error -match glob -result {*has no grid}

test refine-converges {after refinement the concave table's worst middle is closer to the curve, by hand -15.2 and -9.2 ps} -body {
    set before [lindex [lsort -real [lmap pair [concave_checked {0.01} {0.01 0.5 1.5}] {dict get $pair margin}]] 0]
    set after [lindex [lsort -real [lmap pair [concave_checked {0.01} {0.01 0.255 0.5 1.0 1.5}] {dict get $pair margin}]] 0]
    list [format %.1f $before] [format %.1f $after]
} -result {-15.2 -9.2}

test worst-pair-orders {the most negative margin is taken in either order} -body {
    set one [dict create margin -1.2 name one]
    set two [dict create margin -3.4 name two]
    list [dict get [dogwatch::characterise::worst_pair [list $one $two]] name] \
        [dict get [dogwatch::characterise::worst_pair [list $two $one]] name]
} -result {two two}

test worst-pair-empty {no pair has no worst} -body {
    dogwatch::characterise::worst_pair {}
} -returnCodes error -result {no pair to take the worst of}

test nearest-same-clock {a new point is seeded from the same clock slew at the nearest data slew} -body {
    set clocks {0.01 0.5 1.5}
    set datas {0.01 0.255 0.5 1.5}
    set traced [list [dogwatch::characterise::contour_key D rise_fall {} 0.5 0.01] \
        [dogwatch::characterise::contour_key D rise_fall {} 0.5 0.5] [dogwatch::characterise::contour_key D rise_fall {} 0.01 0.255]]
    list [dogwatch::characterise::nearest D rise_fall {} 0.5 0.255 $clocks $datas $traced] \
        [dogwatch::characterise::nearest D rise_fall {} 0.5 0.255 $clocks $datas [lreverse $traced]]
} -result {D.rise_fall.none.c0.5.d0.01 D.rise_fall.none.c0.5.d0.01}

test nearest-other-clock {without the same clock slew the nearest clock at the same data slew is taken} -body {
    set clocks {0.01 0.255 0.5 1.5}
    set datas {0.01 0.5 1.5}
    set traced [list [dogwatch::characterise::contour_key D rise_fall {} 1.5 0.5] [dogwatch::characterise::contour_key D rise_fall {} 0.5 0.5] \
        [dogwatch::characterise::contour_key D rise_fall {} 0.01 1.5]]
    dogwatch::characterise::nearest D rise_fall {} 0.255 0.5 $clocks $datas $traced
} -result {D.rise_fall.none.c0.5.d0.5}

test nearest-none {no traced contour gives no seed} -body {
    dogwatch::characterise::nearest D rise_fall {} 0.255 0.5 {0.01 0.255} {0.5} {}
} -result {}

# RESULTS KEPT BY DECK

set conventions [dogwatch::contour::conventions [dict get [dogwatch::liberty::read [dogwatch::characterise::header_path]] header] 10]
proc kept_pair {setup} {
    dict create cell dw_dfxtp_1 pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 \
        where data setup $setup hold 40.0 row [dict create load_pf 0.00131045 age none]
}
proc digest_of {setup} {
    set pair [kept_pair $setup]
    lassign [dogwatch::between::job $pair tt_025C_1v80 $::conventions] work
    dogwatch::between::digest $work [dogwatch::between::deck_name $pair]
}

test digest-same {the same pair gives the same digest} -body {
    expr {[digest_of 60.0] eq [digest_of 60.0]}
} -result 1

test digest-pair {a pair 0.001 ps away gives another digest} -body {
    expr {[digest_of 60.0] eq [digest_of 60.001]}
} -result 0

test digest-netlist {another netlist text under the same name gives another digest} -body {
    set pair [kept_pair 60.0]
    lassign [dogwatch::between::job $pair tt_025C_1v80 $::conventions] work
    set copy [file join $::scratch copy.spice]
    file copy -force [dict get $work netlist] $copy
    dict set work netlist $copy
    set first [dogwatch::between::digest $work x]
    set channel [open $copy a]
    puts $channel "* one more line"
    close $channel
    expr {$first eq [dogwatch::between::digest $work x]}
} -result 0

# A process keeps the digest of each model file it has read, so the test forgets them
# before each digest, as a later check in a new process would.
test digest-models {another model file text under the same name gives another digest} -body {
    set pair [kept_pair 60.0]
    lassign [dogwatch::between::job $pair tt_025C_1v80 $::conventions] work
    set models [file join $::scratch models.lib]
    dict set work model_lines ".include \"$models\"\n.temp 25"
    set digests {}
    foreach text {{* first models} {* second models}} {
        set channel [open $models w]
        puts $channel $text
        close $channel
        set dogwatch::between::models {}
        lappend digests [dogwatch::between::digest $work x]
    }
    expr {[lindex $digests 0] eq [lindex $digests 1]}
} -result 0

test kept-result {a kept result is judged without a run} -body {
    set dogwatch::between::cache [file join $::scratch cache]
    file mkdir $dogwatch::between::cache
    set pair [kept_pair 60.0]
    set digest [digest_of 60.0]
    file copy -force $::deck [file join $dogwatch::between::cache $digest.sp]
    file copy -force [file join [file dirname $::deck] .spiceinit] [file join $dogwatch::between::cache .spiceinit]
    dogwatch::characterise::write_dict [file join $dogwatch::between::cache $digest.result] \
        [dict replace [result [expr {150.0 * sqrt(2.0) + 1.0}] 1] deck [file join $dogwatch::between::cache $digest.sp]]
    set judged [lindex [dogwatch::between::run [list $pair] tt_025C_1v80 $::conventions 1 [file join $::scratch kept]] 0]
    list [dict get $judged verdict] [format %.3f [dict get $judged margin]] [file exists [file join $::scratch kept runs]]
} -result {optimistic -0.707 0}

test kept-garbled {a kept result that is not a record fails} -body {
    set digest [digest_of 60.0]
    set channel [open [file join $dogwatch::between::cache $digest.result] w]
    puts $channel "garbled record text"
    close $channel
    dogwatch::between::run [list [kept_pair 60.0]] tt_025C_1v80 $::conventions 1 [file join $::scratch kept]
} -returnCodes error -match glob -result {*is not a dictionary}

# REPORT

test report-between-row {a between-point row gives the pair, the time to add, the contour point and the run} -body {
    set pair [dict create cell c pin D related CLK edges rise_fall side none clock_slew 0.255 data_slew 0.5 \
        where data setup 60.0 hold 40.0 row {} clock_index {0.01 0.5} data_index {0.01 0.5 1.5}]
    set judged [dogwatch::between::judge $pair [result 220.0 1] 150.0 $::scratch point]
    set lines [dogwatch::report::between [list $judged]]
    list [lindex $lines 0 0] [lindex $lines 0 1] [regsub {\(build[^)]*\)} [lindex $lines end] {(deck)}]
} -result {1 of {| rise_fall | 0.255 | 0.5 | data | 60.0 | 40.0 | optimistic | 5.56 | (65.6, 45.6) | direct run: captured late, clock-to-Q 230.0 ps (+15.0% against 200.0 ps) (deck) |}}

test report-grids {each edge pair's grid is listed once} -body {
    set one [dict create pin D edges rise_fall side none clock_index {0.01 0.5} data_index {0.01 0.255 0.5}]
    set two [dict create pin D edges fall_rise side none clock_index {0.01 0.5} data_index {0.01 0.5}]
    lrange [dogwatch::report::grids [list $one $one $two]] 2 end
} -result {{| D | rise_fall | 0.01, 0.5 | 0.01, 0.255, 0.5 |} {| D | fall_rise | 0.01, 0.5 | 0.01, 0.5 |}}

# A SECOND SIMULATION
# The search through a pair 10 ps inside the knee of a committed contour of dw_dfxtp_1
# must find the margin that the traced contour's fit gives, within the 2 ps that the
# unseen rays allow.

set committed [dogwatch::contours::read [file join [file dirname $here] liberty tt_025C_1v80 dw_dfxtp_1.contour.csv]]

# The pair 10 ps inside the knee of the committed rise_fall contour at one slew pair,
# and the contour's fit
proc inside_knee {clock data} {
    set rows {}
    dict for {key contour} $::committed {
        set first [lindex $contour 0]
        if {[dict get $first edges] eq "rise_fall" && [dict get $first clock_slew_ns] == $clock && [dict get $first data_slew_ns] == $data} {
            set rows $contour
        }
    }
    if {[llength $rows] == 0} {
        error "no committed rise_fall contour at CLK $clock ns, D $data ns"
    }
    lassign [dogwatch::contours::model $rows] model
    lassign [dogwatch::fit::knee $model] setup hold
    set setup [expr {$setup - 10.0}]
    set hold [expr {$hold - 10.0}]
    set pair [dict create cell dw_dfxtp_1 pin D related CLK edges rise_fall side none clock_slew $clock data_slew $data \
        where data setup $setup hold $hold row [lindex $rows 0]]
    return [list $pair $model]
}

test search-against-trace {a between-point search at a traced slew pair agrees with the contour's fit} -body {
    set dogwatch::between::cache [file join $::scratch cache_trace]
    lassign [inside_knee 0.01 0.5] pair model
    set fitted [dogwatch::check::margin [dogwatch::fit::distance $model [dict get $pair setup] [dict get $pair hold]]]
    set judged [lindex [dogwatch::between::run [list $pair] tt_025C_1v80 $::conventions 1 [file join $::scratch trace]] 0]
    list [expr {$fitted < -9.0}] [expr {abs([dict get $judged margin] - $fitted) <= 2.0}] [dict get $judged verdict]
} -result {1 1 optimistic}

# SHARED DECKS
# Three pairs of one pin and edge pair share a deck with one worker and get a deck each
# with three. Each deck loads the full device models, so the tests below run four decks
# in all and the check from the kept results runs none.

set shared_pairs [lmap slews {{0.01 0.01} {0.01 0.255} {0.5 0.01}} {lindex [inside_knee {*}$slews] 0}]

proc logs_of {folder} {
    lsort [glob -nocomplain -directory [file join $::scratch $folder runs] */*.log]
}

proc shared_run {cache folder units} {
    set dogwatch::between::cache [file join $::scratch $cache]
    set kept $dogwatch::between::deck_units
    set dogwatch::between::deck_units $units
    try {
        dogwatch::between::run $::shared_pairs tt_025C_1v80 $::conventions 3 [file join $::scratch $folder]
    } finally {
        set dogwatch::between::deck_units $kept
    }
}

proc brief {judged} {
    lmap pair $judged {list [dict get $pair margin] [dict get $pair found] [dict get $pair class] [dict get $pair verdict]}
}

test shared-one-deck {with three slew pairs a deck the three pairs run as three units of one deck} -body {
    set one_deck [shared_run cache_shared shared_one 3]
    set logs [logs_of shared_one]
    set text [dogwatch::spice::readfile [lindex $logs 0]]
    list [llength $logs] [lsort -unique [lmap pair $one_deck {file tail [dict get $pair shared]}]] \
        [regexp -all -line {^Circuit: } $text] [regexp -all -inline -line {u=\d$} [join [regexp -all -inline -line {^DW result .*$} $text] \n]] \
        [regexp -all -line {^DW ref } $text]
} -result {1 dw_dfxtp_1.D.rise_fall.between.deck1.log 1 {u=0 u=1 u=2} 3}

test shared-dealt {with one slew pair a deck each pair gets a deck of its own and the same result} -body {
    set dealt [shared_run cache_dealt shared_dealt 1]
    set counts [lmap log [logs_of shared_dealt] {
        set text [dogwatch::spice::readfile $log]
        list [regexp -all -line {^Circuit: } $text] [regexp -all -line {^DW result } $text]
    }]
    list $counts [expr {[brief $dealt] eq [brief $one_deck]}]
} -result {{{1 1} {1 1} {1 1}} 1}

test shared-units-garbled {a deck size that is no positive count is refused} -body {
    shared_run cache_garbled shared_garbled 0
} -returnCodes error -result {slew pairs a between-point deck must be a positive count, got '0'}

test shared-kept {each pair's result is kept under its own digest beside its own small deck} -body {
    set dogwatch::between::cache [file join $::scratch cache_shared]
    set digests [lmap pair $shared_pairs {
        lassign [dogwatch::between::job $pair tt_025C_1v80 $::conventions] work
        dogwatch::between::digest $work [dogwatch::between::deck_name $pair]
    }]
    set kept [lmap digest $digests {
        set result [dogwatch::characterise::read_dict [file join $dogwatch::between::cache $digest.result]]
        set deck [file join $dogwatch::between::cache $digest.sp]
        list [file exists $deck] [expr {[dict get $result deck] eq $deck}] \
            [regexp -all -line {^let nunit = 1$} [dogwatch::spice::readfile $deck]] \
            [llength [dict get $result searches]] [llength [dict get $result direct]]
    }]
    list [llength [lsort -unique $digests]] $kept
} -result {3 {{1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1}}}

test shared-cached {a second check takes every result from the kept ones and runs no deck} -body {
    set again [shared_run cache_shared shared_again 3]
    list [file exists [file join $::scratch shared_again runs]] [expr {[brief $again] eq [brief $one_deck]}]
} -result {0 1}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
