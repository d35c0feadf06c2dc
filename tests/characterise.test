package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwatch

proc along45 {first second} {
    lassign $first s1 h1
    lassign $second s2 h2
    return [list [expr {hypot($s1 - $s2, $h1 - $h2)}] [expr {abs(($s1 - $s2) - ($h1 - $h2))}]]
}

# TIGHTNESS POINTS
test tight-distance {the inward pair lies guard plus 2 ps inside along 45 degrees} -body {
    lassign [dogwatch::characterise::tight_points 80.0 14.0 1.3] at inside
    lassign [along45 $at $inside] distance skew
    list $at [format %.6f $distance] [expr {$skew < 1e-9}]
} -result {{80.0 14.0} 3.300000 1}

test tight-inward-direction {the inward pair has both setup and hold smaller} -body {
    lassign [dogwatch::characterise::tight_points -20.0 5.0 0.5] at inside
    list [expr {[lindex $inside 0] < -20.0}] [expr {[lindex $inside 1] < 5.0}]
} -result {1 1}

test tight-garbled {a pair that is not a number is refused} -body {
    dogwatch::characterise::tight_points 80 x 1
} -returnCodes error -match glob -result {*not a number*}

# TIGHTNESS VERDICT
proc run {class margin} {
    return [dict create class $class margin $margin]
}

test tight-verdict-ok {pass at the pair and fail inside is tight} -body {
    dogwatch::characterise::tight_verdict [list [run 0 -0.01] [run 1 0.01]] 1.0
} -result {}

test tight-verdict-late-at-pair {a pair that is late by 0.01 ps is not written} -body {
    dogwatch::characterise::tight_verdict [list [run 1 0.01] [run 1 4.0]] 1.0
} -match glob -result {fails at its written pair*}

test tight-verdict-pessimistic {a pair that still passes inside is not tight} -body {
    dogwatch::characterise::tight_verdict [list [run 0 -5.0] [run 0 -0.01]] 1.0
} -match glob -result {passes 3.00 ps inside*}

test tight-verdict-wrong-inside {a wrong capture inside is a failing point} -body {
    dogwatch::characterise::tight_verdict [list [run 0 -1.0] [run 2 0]] 1.0
} -result {}

test tight-verdict-missing {a run with one point is refused} -body {
    dogwatch::characterise::tight_verdict [list [run 0 -1.0]] 1.0
} -returnCodes error -match glob -result {*1 points, expected 2*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
