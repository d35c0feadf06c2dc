package require math::interpolate

namespace eval dogwatch::fit {
    variable pi [expr {acos(-1.0)}]
    variable hyperbola_ps 0.5   ;# largest ray miss that still counts as a hyperbola
}

# A contour is held as its corner (s0, h0) and its radius r along each traced ray.
# Where one product c = (s - s0)(h - h0) fits every ray the contour is a rectangular
# hyperbola. Otherwise r is interpolated by a natural cubic spline in x = ln tan a. The
# rays at 10, 20, 35, 45 and their mirror angles are nearly evenly spaced in x, and
# towards either asymptote a contour whose hold (or setup) need dies away grows about
# linearly in x, where a hyperbola would grow as the square root of cosh x.
proc dogwatch::fit::fit {s0 h0 rays} {
    variable pi
    variable hyperbola_ps
    if {[llength $rays] < 3} {
        error "a contour fit needs at least three rays, got [llength $rays]"
    }
    foreach value [list $s0 $h0] {
        if {![string is double -strict $value]} {
            error "contour corner is not a number: '$value'"
        }
    }
    set points {}
    foreach ray $rays {
        lassign $ray angle radius
        if {![string is double -strict $angle] || ![string is double -strict $radius]} {
            error "ray is not a pair of numbers: '$ray'"
        }
        if {$angle <= 0 || $angle >= 90} {
            error "ray angle $angle is outside 0 to 90 degrees"
        }
        if {$radius <= 0} {
            error "ray at $angle degrees has no positive radius ($radius)"
        }
        set angle [expr {double($angle)}]
        set radians [expr {$angle * $pi / 180.0}]
        lappend points [list $angle $radius [expr {$radius * $radius * cos($radians) * sin($radians)}]]
    }
    set points [lsort -real -index 0 $points]
    set angles {}
    set radii {}
    set products {}
    foreach point $points {
        lassign $point angle radius product
        if {$angle in $angles} {
            error "ray angle $angle is traced twice"
        }
        lappend angles $angle
        lappend radii $radius
        lappend products $product
    }
    set model [dict create s0 $s0 h0 $h0 angles $angles radii $radii products $products]

    # hyperbola test
    set mean [expr {[tcl::mathop::+ {*}$products] / [llength $products]}]
    set worst 0.0
    foreach angle $angles radius $radii {
        set miss [expr {abs([hyperbola $mean $angle] - $radius)}]
        if {$miss > $worst} {
            set worst $miss
        }
    }
    if {$worst <= $hyperbola_ps} {
        dict set model form hyperbola
        dict set model c $mean
    } else {
        dict set model form spline
        set abscissae [lmap angle $angles {abscissa $angle}]
        set spline [math::interpolate::prepare-cubic-splines $abscissae $radii]
        dict set model spline $spline

        # end slopes, never turning inwards
        set step 1e-4
        set first [lindex $abscissae 0]
        set last [lindex $abscissae end]
        set low [expr {([math::interpolate::interp-cubic-splines $spline [expr {$first + $step}]] - [lindex $radii 0]) / $step}]
        set high [expr {([lindex $radii end] - [math::interpolate::interp-cubic-splines $spline [expr {$last - $step}]]) / $step}]
        dict set model slopes [list [expr {min($low, 0.0)}] [expr {max($high, 0.0)}]]
    }
    return $model
}

proc dogwatch::fit::abscissa {angle} {
    variable pi
    return [expr {log(tan($angle * $pi / 180.0))}]
}

proc dogwatch::fit::hyperbola {product angle} {
    variable pi
    set radians [expr {$angle * $pi / 180.0}]
    return [expr {sqrt(max($product, 0.0) / (cos($radians) * sin($radians)))}]
}

# Distance from (s0, h0) to the fitted contour along a ray. Past the outer rays the
# spline goes on straight in x with its end slope.
proc dogwatch::fit::radius {model angle} {
    if {![string is double -strict $angle] || $angle <= 0 || $angle >= 90} {
        error "no finite contour radius at '$angle' degrees"
    }
    if {[dict get $model form] eq "hyperbola"} {
        return [hyperbola [dict get $model c] $angle]
    }
    set angles [dict get $model angles]
    set radii [dict get $model radii]
    lassign [dict get $model slopes] low high
    set x [abscissa $angle]
    if {$angle < [lindex $angles 0]} {
        set radius [expr {[lindex $radii 0] + $low * ($x - [abscissa [lindex $angles 0]])}]
    } elseif {$angle > [lindex $angles end]} {
        set radius [expr {[lindex $radii end] + $high * ($x - [abscissa [lindex $angles end]])}]
    } else {
        set radius [math::interpolate::interp-cubic-splines [dict get $model spline] $x]
    }
    if {$radius <= 0} {
        error "contour fit has no positive radius at $angle degrees"
    }
    return $radius
}

proc dogwatch::fit::product {model angle} {
    variable pi
    set radius [radius $model $angle]
    set radians [expr {$angle * $pi / 180.0}]
    return [expr {$radius * $radius * cos($radians) * sin($radians)}]
}

proc dogwatch::fit::point {model angle} {
    variable pi
    set r [radius $model $angle]
    set radians [expr {$angle * $pi / 180.0}]
    return [list [expr {[dict get $model s0] + $r * cos($radians)}] [expr {[dict get $model h0] + $r * sin($radians)}]]
}

# PASS REGION

proc dogwatch::fit::inside {model setup hold} {
    variable pi
    set ds [expr {$setup - [dict get $model s0]}]
    set dh [expr {$hold - [dict get $model h0]}]
    if {$ds <= 0 || $dh <= 0} {
        return 0
    }
    set angle [expr {atan2($dh, $ds) * 180.0 / $pi}]
    return [expr {hypot($ds, $dh) >= [radius $model $angle]}]
}

# Signed distance along 45 degrees from a pair to the contour: positive outside the pass region
proc dogwatch::fit::distance {model setup hold} {
    set step [expr {sqrt(0.5)}]
    set low -5000.0
    set high 5000.0
    if {[inside $model [expr {$setup + $high * $step}] [expr {$hold + $high * $step}]] == 0} {
        error "contour not reached within 5 ns along 45 degrees from ($setup, $hold)"
    }
    if {[inside $model [expr {$setup + $low * $step}] [expr {$hold + $low * $step}]]} {
        return $low
    }
    while {$high - $low > 0.001} {
        set middle [expr {($low + $high) / 2.0}]
        if {[inside $model [expr {$setup + $middle * $step}] [expr {$hold + $middle * $step}]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# Point of the contour where one coordinate (0 setup, 1 hold) reaches a value. Returns
# the other coordinate, or empty where the value lies at or below the corner.
proc dogwatch::fit::along {model coordinate value} {
    if {$value <= [dict get $model [lindex {s0 h0} $coordinate]]} {
        return {}
    }
    set low 1e-6
    set high [expr {90 - 1e-6}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set reached [lindex [point $model $middle] $coordinate]
        if {$coordinate == 0 ? $reached > $value : $reached < $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [lindex [point $model [expr {($low + $high) / 2.0}]] [expr {1 - $coordinate}]]
}

proc dogwatch::fit::hold_at {model setup} {
    return [along $model 0 $setup]
}

proc dogwatch::fit::setup_at {model hold} {
    return [along $model 1 $hold]
}

# The contour pair with the least setup plus hold
proc dogwatch::fit::knee {model} {
    set best {}
    for {set tenth 5} {$tenth <= 895} {incr tenth} {
        set angle [expr {$tenth / 10.0}]
        lassign [point $model $angle] setup hold
        set window [expr {$setup + $hold}]
        if {$best eq "" || $window < [lindex $best 0]} {
            set best [list $window $setup $hold $angle]
        }
    }
    return [lrange $best 1 3]
}

# The pair with the least setup plus hold inside every contour of a list: the knee of
# the intersection of their pass regions. Setups of every contour's own points are
# scanned, and the best is narrowed by golden section between its neighbours, because
# the least often lies where two contours cross.
proc dogwatch::fit::joint_hold {models setup} {
    set worst {}
    foreach model $models {
        set hold [hold_at $model $setup]
        if {$hold eq ""} {
            return {}
        }
        if {$worst eq "" || $hold > $worst} {
            set worst $hold
        }
    }
    return $worst
}

proc dogwatch::fit::joint_knee {models} {
    if {[llength $models] == 0} {
        error "no contour to take a joint knee of"
    }
    set setups {}
    foreach model $models {
        for {set half 1} {$half <= 179} {incr half} {
            lappend setups [lindex [point $model [expr {$half / 2.0}]] 0]
        }
    }
    set setups [lsort -real -unique $setups]
    set best {}
    set index 0
    foreach setup $setups {
        set hold [joint_hold $models $setup]
        if {$hold ne "" && ($best eq "" || $setup + $hold < [lindex $best 0])} {
            set best [list [expr {$setup + $hold}] $index]
        }
        incr index
    }
    if {$best eq ""} {
        error "contours have no common pass region within their traced angles"
    }
    set index [lindex $best 1]
    set low [lindex $setups [expr {max(0, $index - 1)}]]
    set high [lindex $setups [expr {min([llength $setups] - 1, $index + 1)}]]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set step 0} {$step < 60 && $high - $low > 1e-4} {incr step} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        set hleft [joint_hold $models $left]
        set hright [joint_hold $models $right]
        if {$hleft eq "" || ($hright ne "" && $right + $hright < $left + $hleft)} {
            set low $left
        } else {
            set high $right
        }
    }
    set candidates [list [lindex $setups $index] [expr {($low + $high) / 2.0}]]
    set result {}
    foreach setup $candidates {
        set hold [joint_hold $models $setup]
        if {$hold ne "" && ($result eq "" || $setup + $hold < [lindex $result 0] + [lindex $result 1])} {
            set result [list $setup $hold]
        }
    }
    return $result
}
