package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch

proc nearly {expected actual} {
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($expected - $actual) <= 1e-9 * max(1.0, abs($expected))}]
}
tcltest::customMatch near nearly

# GRID
# Every entry differs, so a wrong corner shows up in the result.
set grid [dogwatch::table::make {0.1 0.3 0.7} {0.01 0.02 0.05} {
    {1.0 1.5 2.7}
    {1.2 1.9 3.4}
    {1.7 2.3 4.1}
}]

# INTERPOLATION
# Hand formula: (1-t1)(1-t2)v00 + t1(1-t2)v10 + t1*t2*v11 + (1-t1)t2*v01,
# with t = (x - lower) / (upper - lower) on the interval used for each axis.

# t1 = (0.2-0.1)/0.2 = 0.5, t2 = (0.014-0.01)/0.01 = 0.4, corners 1.0 1.5 1.2 1.9
test lookup-inside {off the grid on both axes at once} -body {
    dogwatch::table::lookup $grid 0.2 0.014
} -match near -result [expr {0.5*0.6*1.0 + 0.5*0.6*1.2 + 0.5*0.4*1.9 + 0.5*0.4*1.5}]

# t1 = (0.5-0.3)/0.4 = 0.5, t2 = (0.035-0.02)/0.03 = 0.5, corners 1.9 3.4 2.3 4.1
test lookup-last-interval {last interval of both axes} -body {
    dogwatch::table::lookup $grid 0.5 0.035
} -match near -result [expr {0.25*1.9 + 0.25*2.3 + 0.25*4.1 + 0.25*3.4}]

# t1 = (0.9-0.3)/0.4 = 1.5, t2 = (0.08-0.02)/0.03 = 2, corners 1.9 3.4 2.3 4.1
test lookup-above {extrapolation above the grid on both axes} -body {
    dogwatch::table::lookup $grid 0.9 0.08
} -match near -result [expr {(-0.5)*(-1)*1.9 + 1.5*(-1)*2.3 + 1.5*2*4.1 + (-0.5)*2*3.4}]

# t1 = (0.05-0.1)/0.2 = -0.25, t2 = (0.005-0.01)/0.01 = -0.5, corners 1.0 1.5 1.2 1.9
test lookup-below {extrapolation below the grid on both axes} -body {
    dogwatch::table::lookup $grid 0.05 0.005
} -match near -result [expr {1.25*1.5*1.0 + (-0.25)*1.5*1.2 + (-0.25)*(-0.5)*1.9 + 1.25*(-0.5)*1.5}]

# t1 = (0.9-0.3)/0.4 = 1.5, t2 = (0.015-0.01)/0.01 = 0.5, corners 1.2 1.9 1.7 2.3
test lookup-mixed {extrapolation on the first axis only} -body {
    dogwatch::table::lookup $grid 0.9 0.015
} -match near -result [expr {(-0.5)*0.5*1.2 + 1.5*0.5*1.7 + 1.5*0.5*2.3 + (-0.5)*0.5*1.9}]

test lookup-grid-inner {inner grid point returns its entry} -body {
    dogwatch::table::lookup $grid 0.3 0.02
} -match near -result 1.9

test lookup-grid-corner {far corner returns its entry} -body {
    dogwatch::table::lookup $grid 0.7 0.05
} -match near -result 4.1

test lookup-grid-edge {edge point returns its entry} -body {
    dogwatch::table::lookup $grid 0.1 0.05
} -match near -result 2.7

# ONE DIMENSION
set line [dogwatch::table::make {0.01 0.5 1.5} {} {{0.2 0.8 2.5}}]

# 0.2 + (0.25-0.01)/(0.5-0.01) * (0.8-0.2)
test lookup-1d-inside {1-D table inside the index} -body {
    dogwatch::table::lookup $line 0.25
} -match near -result [expr {0.2 + 0.24/0.49*0.6}]

# 0.8 + (2.0-0.5)/(1.5-0.5) * (2.5-0.8)
test lookup-1d-above {1-D table extrapolates with the last interval} -body {
    dogwatch::table::lookup $line 2.0
} -match near -result [expr {0.8 + 1.5*1.7}]

test lookup-1d-grid {1-D table at an index point} -body {
    dogwatch::table::lookup $line 0.5
} -match near -result 0.8

test lookup-single-point {an axis with one point is constant along it} -body {
    set table [dogwatch::table::make {0.5} {0.01 0.02} {{1.0 3.0}}]
    dogwatch::table::lookup $table 7.0 0.015
} -match near -result 2.0

# ERRORS
test lookup-text-argument {non-numeric coordinate} -body {
    dogwatch::table::lookup $grid 0.2 slow
} -returnCodes error -match glob -result {*not a number*}

test lookup-missing-coordinate {2-D table with one coordinate} -body {
    dogwatch::table::lookup $grid 0.2
} -returnCodes error -match glob -result {*two coordinates*}

test lookup-extra-coordinate {1-D table with two coordinates} -body {
    dogwatch::table::lookup $line 0.2 0.3
} -returnCodes error -match glob -result {*one coordinate*}

test lookup-unsorted-index {index not strictly increasing} -body {
    dogwatch::table::lookup {index_1 {0.1 0.1 0.7} values {{1 2 3}}} 0.2
} -returnCodes error -match glob -result {*not strictly increasing*}

test lookup-short-row {row shorter than index_2} -body {
    dogwatch::table::lookup {index_1 {0.1 0.3} index_2 {1 2} values {{1 2} {3}}} 0.2 1.5
} -returnCodes error -match glob -result {*expected 2*}

test make-row-count {more rows than index_1 points} -body {
    dogwatch::table::make {0.1 0.3} {1 2} {{1 2} {3 4} {5 6}}
} -returnCodes error -match glob -result {*3 rows*expected 2*}

test make-template {template name is kept} -body {
    dict get [dogwatch::table::make {0.1 0.3} {} {{1 2}} vio_3_3_1] template
} -result vio_3_3_1

# MIDDLES
test middles-all {midpoint of every interval, last included} -body {
    dogwatch::table::middles {0.01 0.5 1.5}
} -result {0.255 1.0}

test middles-unsorted {index out of order} -body {
    dogwatch::table::middles {0.5 0.01}
} -returnCodes error -match glob -result {*not strictly increasing*}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
