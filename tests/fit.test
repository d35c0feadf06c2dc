package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch

proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > $tolerance} {
            return 0
        }
    }
    return 1
}
proc near {expected actual} {within 1e-6 $expected $actual}
proc hundredth {expected actual} {within 0.01 $expected $actual}
proc half {expected actual} {within 0.5 $expected $actual}
tcltest::customMatch near near
tcltest::customMatch hundredth hundredth
tcltest::customMatch half half

set pi [expr {acos(-1.0)}]
set traced {10 20 35 45 55 70 80}

proc radians {degrees} {
    return [expr {$degrees * $::pi / 180.0}]
}

# SHAPES
# Radius from the corner along a ray, for a rectangular hyperbola (s - s0)(h - h0) = c
# and for a straight line h - h0 = A - B (s - s0)
proc hyperbola_radius {c angle} {
    set a [radians $angle]
    return [expr {sqrt($c / (cos($a) * sin($a)))}]
}

proc line_radius {A B angle} {
    set a [radians $angle]
    return [expr {$A / (sin($a) + $B * cos($a))}]
}

proc hyperbola_rays {c {angles {}}} {
    if {$angles eq ""} {
        set angles $::traced
    }
    return [lmap angle $angles {list $angle [hyperbola_radius $c $angle]}]
}

# The hand-calculated contour (s - 70)(h + 30) = 900
set hand [dogwatch::fit::fit 70 -30 [hyperbola_rays 900]]

# A point moved along 45 degrees by DISTANCE ps
proc along {point distance} {
    lassign $point setup hold
    set step [expr {$distance * sqrt(0.5)}]
    return [list [expr {$setup + $step}] [expr {$hold + $step}]]
}

# HYPERBOLA

test hyperbola-form {a true hyperbola fits as one} -body {
    set model [dogwatch::fit::fit 50 -40 [hyperbola_rays 1600]]
    list [dict get $model form] [expr {abs([dict get $model c] - 1600) < 1e-9}]
} -result {hyperbola 1}

test hyperbola-unseen {the fit predicts 27 and 62 degrees} -body {
    set model [dogwatch::fit::fit 50 -40 [hyperbola_rays 1600]]
    list [dogwatch::fit::radius $model 27] [dogwatch::fit::radius $model 62]
} -match near -result [list [hyperbola_radius 1600 27] [hyperbola_radius 1600 62]]

test hyperbola-point {a point on the fit lies on the hyperbola} -body {
    lassign [dogwatch::fit::point $hand 27] setup hold
    expr {($setup - 70) * ($hold + 30)}
} -match near -result 900

# Ray 10 is pulled in by the miss and ray 80 pushed out by just enough to keep the mean
# product, so the worst ray misses the mean hyperbola by exactly the miss.
proc missed_rays {miss first last} {
    set rays {}
    set radius [hyperbola_radius 900 $first]
    foreach ray [hyperbola_rays 900] {
        lassign $ray angle
        if {$angle == $first} {
            set ray [list $angle [expr {$radius - $miss}]]
        } elseif {$angle == $last} {
            set ray [list $angle [expr {sqrt(2.0 * $radius * $radius - ($radius - $miss) ** 2)}]]
        }
        lappend rays $ray
    }
    return $rays
}

test tolerance-inside {rays missing by 0.49 ps stay a hyperbola} -body {
    dict get [dogwatch::fit::fit 70 -30 [missed_rays 0.49 10 80]] form
} -result hyperbola

test tolerance-outside {rays missing by 0.51 ps become a spline} -body {
    dict get [dogwatch::fit::fit 70 -30 [missed_rays 0.51 10 80]] form
} -result spline

test tolerance-inside-last {the worst ray may be the last one} -body {
    dict get [dogwatch::fit::fit 70 -30 [missed_rays 0.49 80 10]] form
} -result hyperbola

test tolerance-outside-last {a worst last ray past the limit makes a spline} -body {
    dict get [dogwatch::fit::fit 70 -30 [missed_rays 0.51 80 10]] form
} -result spline

# SPLINE

set line_model [dogwatch::fit::fit 50 -40 [lmap angle $traced {list $angle [line_radius 100 1.5 $angle]}]]

test line-form {a straight contour is no hyperbola} -body {
    dict get $line_model form
} -result spline

test line-unseen {the spline predicts 27 and 62 degrees within 0.5 ps} -body {
    list [dogwatch::fit::radius $line_model 27] [dogwatch::fit::radius $line_model 62]
} -match half -result [list [line_radius 100 1.5 27] [line_radius 100 1.5 62]]

test line-last-interval {the spline predicts 75 degrees, in its last interval, within 0.5 ps} -body {
    dogwatch::fit::radius $line_model 75
} -match half -result [line_radius 100 1.5 75]

test line-traced {the spline passes through every traced ray} -body {
    lmap angle $traced {dogwatch::fit::radius $line_model $angle}
} -match near -result [lmap angle $traced {line_radius 100 1.5 $angle}]

# Contours whose radius is linear in x = ln tan a, growing towards the setup axis on
# one and towards the hold axis on the other: the natural spline holds them exactly,
# inside the rays and past the outer ray.
proc ramp_radius {angle {sense -1}} {
    return [expr {300.0 + $sense * 40.0 * log(tan([radians $angle]))}]
}
set ramp_model [dogwatch::fit::fit 50 -40 [lmap angle $traced {list $angle [ramp_radius $angle]}]]
set mirror_model [dogwatch::fit::fit 50 -40 [lmap angle $traced {list $angle [ramp_radius $angle 1]}]]

test outer-ramp-low {below the first ray the fit goes on straight in ln tan a} -body {
    lmap angle {3 7.5 15} {dogwatch::fit::radius $ramp_model $angle}
} -match near -result [lmap angle {3 7.5 15} {ramp_radius $angle}]

test outer-ramp-high {above the last ray the fit goes on straight in ln tan a} -body {
    lmap angle {75 82.5 87} {dogwatch::fit::radius $mirror_model $angle}
} -match near -result [lmap angle {75 82.5 87} {ramp_radius $angle 1}]

test outer-hand {5 degrees on the ramp, by hand} -body {
    dogwatch::fit::radius $ramp_model 5
} -match hundredth -result 397.45

# Radii that shrink towards both axes would turn the contour inwards, so the fit holds
# the outer radius there instead.
proc turning_radius {angle} {
    set x [expr {log(tan([radians $angle]))}]
    return [expr {300.0 + 40.0 * abs($x) - 60.0 * $x * $x}]
}
set turning_model [dogwatch::fit::fit 50 -40 [lmap angle $traced {list $angle [turning_radius $angle]}]]

test outer-turning {an inward end slope is held flat at both ends} -body {
    list [expr {[dogwatch::fit::radius $turning_model 5] - [dogwatch::fit::radius $turning_model 10]}] \
        [expr {[dogwatch::fit::radius $turning_model 85] - [dogwatch::fit::radius $turning_model 80]}]
} -match near -result {0 0}

# A straight contour reaches each axis at a finite radius, so the straight continuation
# in x overshoots it, on the safe side and within the 2 ps of the contour bench.
test outer-line {past the outer rays a straight contour is overshot by less than 2 ps} -body {
    lmap angle {7.5 82.5} {
        set over [expr {[dogwatch::fit::radius $line_model $angle] - [line_radius 100 1.5 $angle]}]
        expr {$over >= 0 && $over < 2.0}
    }
} -result {1 1}

test radius-axis {no radius on an axis} -body {
    dogwatch::fit::radius $line_model 90
} -returnCodes error -match glob -result {no finite contour radius at '90' degrees}

# DISTANCE

test distance-on {a pair on the contour is at distance zero} -body {
    list [dogwatch::fit::distance $hand 100 0] [dogwatch::fit::distance $hand {*}[dogwatch::fit::point $hand 20]]
} -match hundredth -result {0 0}

test distance-outside {a pair 0.02 ps outside along 45 degrees is positive} -body {
    list [dogwatch::fit::distance $hand {*}[along {100 0} -0.02]] \
        [dogwatch::fit::distance $hand {*}[along [dogwatch::fit::point $hand 20] -0.02]]
} -match hundredth -result {0.02 0.02}

test distance-inside {a pair 0.02 ps inside along 45 degrees is negative} -body {
    list [dogwatch::fit::distance $hand {*}[along {100 0} 0.02]] \
        [dogwatch::fit::distance $hand {*}[along [dogwatch::fit::point $hand 20] 0.02]]
} -match hundredth -result {-0.02 -0.02}

# (60 + u - 70)(-40 + u + 30) = (u - 10)^2 = 900 gives u = 40, so t = 40 sqrt(2) = 56.5685 ps
test distance-hand {the distance from (60, -40) matches the hand calculation} -body {
    dogwatch::fit::distance $hand 60 -40
} -match hundredth -result 56.5685

test inside-sides {inside holds on and past the contour, not short of it} -body {
    list [dogwatch::fit::inside $hand 100.001 0.001] [dogwatch::fit::inside $hand 99.999 -0.001] \
        [dogwatch::fit::inside $hand 70 500] [dogwatch::fit::inside $hand 500 -30]
} -result {1 0 0 0}

# HOLD AND SETUP NEEDED

test hold-hand {hold at setup 100 is -30 + 900 / 30 = 0} -body {
    dogwatch::fit::hold_at $hand 100
} -match near -result 0

test hold-near-corner {just past s0 the hold is large} -body {
    dogwatch::fit::hold_at $hand 70.5
} -match near -result 1770

test hold-at-corner {no hold is enough at or before s0} -body {
    list [dogwatch::fit::hold_at $hand 70] [dogwatch::fit::hold_at $hand 69.99]
} -result {{} {}}

test setup-hand {setup at hold 0 is 70 + 900 / 30 = 100} -body {
    dogwatch::fit::setup_at $hand 0
} -match near -result 100

test setup-near-corner {just past h0 the setup is large} -body {
    dogwatch::fit::setup_at $hand -29.5
} -match near -result 1870

test setup-at-corner {no setup is enough at or before h0} -body {
    list [dogwatch::fit::setup_at $hand -30] [dogwatch::fit::setup_at $hand -30.01]
} -result {{} {}}

test hold-spline {hold on the spline lies on its own contour} -body {
    set hold [dogwatch::fit::hold_at $line_model 90]
    dogwatch::fit::distance $line_model 90 $hold
} -match hundredth -result 0

# KNEE

test knee-symmetric {the knee of a symmetric hyperbola is at 45 degrees} -body {
    dogwatch::fit::knee $hand
} -match near -result {100 0 45}

# Setup plus hold of 95 ps near 20 degrees and 98 ps near 70 degrees, then the same
# contour mirrored, so the least of the two comes first in one and last in the other
set windows {10 120 20 95 35 105 45 110 55 105 70 98 80 120}
set lopsided {}
foreach {angle window} $windows {
    set a [radians $angle]
    lappend lopsided [list $angle [expr {$window / (cos($a) + sin($a))}]]
}
set mirrored [lmap ray $lopsided {list [expr {90 - [lindex $ray 0]}] [lindex $ray 1]}]

test knee-least-first {the knee picks the lower of two dips when it comes first} -body {
    lassign [dogwatch::fit::knee [dogwatch::fit::fit 10 -5 $lopsided]] setup hold angle
    list [expr {$angle < 45}] [expr {$setup + $hold < 10 - 5 + 95}]
} -result {1 1}

test knee-least-last {the knee picks the lower of two dips when it comes last} -body {
    lassign [dogwatch::fit::knee [dogwatch::fit::fit -5 10 $mirrored]] setup hold angle
    list [expr {$angle > 45}] [expr {$setup + $hold < 10 - 5 + 95}]
} -result {1 1}

test knee-mirror {the mirrored knee swaps setup and hold} -body {
    lassign [dogwatch::fit::knee [dogwatch::fit::fit 10 -5 $lopsided]] setup hold angle
    list $hold $setup [expr {90 - $angle}]
} -match near -result [dogwatch::fit::knee [dogwatch::fit::fit -5 10 $mirrored]]

# BAD INPUTS

test bad-few {two rays are too few} -body {
    dogwatch::fit::fit 70 -30 [hyperbola_rays 900 {20 45}]
} -returnCodes error -match glob -result {*at least three rays, got 2}

test bad-angle-zero {a ray at 0 degrees is refused} -body {
    dogwatch::fit::fit 70 -30 [concat {{0 30}} [hyperbola_rays 900]]
} -returnCodes error -match glob -result {ray angle 0 is outside 0 to 90 degrees}

test bad-angle-ninety {a ray at 90 degrees is refused} -body {
    dogwatch::fit::fit 70 -30 [concat [hyperbola_rays 900] {{90 30}}]
} -returnCodes error -match glob -result {ray angle 90 is outside 0 to 90 degrees}

test bad-radius {a negative radius is refused} -body {
    dogwatch::fit::fit 70 -30 [concat [hyperbola_rays 900 {10 20 35}] {{45 -42.4}}]
} -returnCodes error -match glob -result {ray at 45 degrees has no positive radius (-42.4)}

test bad-duplicate {an angle traced twice is refused} -body {
    dogwatch::fit::fit 70 -30 [concat [hyperbola_rays 900] {{45.0 42.4}}]
} -returnCodes error -match glob -result {ray angle 45.0 is traced twice}

test bad-corner {a corner that is no number is refused} -body {
    dogwatch::fit::fit 70ps -30 [hyperbola_rays 900]
} -returnCodes error -match glob -result {contour corner is not a number: '70ps'}

test bad-ray {a ray that is no pair of numbers is refused} -body {
    dogwatch::fit::fit 70 -30 [concat [hyperbola_rays 900] {{62 x}}]
} -returnCodes error -match glob -result {ray is not a pair of numbers: '62 x'}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
