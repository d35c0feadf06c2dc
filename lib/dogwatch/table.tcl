package require Tcl 8.6

namespace eval dogwatch::table {}

# PUBLIC COMMANDS

proc dogwatch::table::make {index1 index2 values {template {}}} {
    set table [dict create template $template index_1 $index1]
    if {[llength $index2] > 0} {
        dict set table index_2 $index2
    }
    dict set table values $values
    check $table
    return $table
}

proc dogwatch::table::middles {index} {
    axis index $index
    set result {}
    foreach lower [lrange $index 0 end-1] upper [lrange $index 1 end] {
        lappend result [expr {($lower + $upper) / 2.0}]
    }
    return $result
}

# Middles of every interval of each axis on every grid line of the other, and the centre
# of every cell, as {x1 x2 label} with the label of the axis whose middle it is, or of
# the centre. Middles are rounded to 12 digits, so that a slew reads the same in a deck.
proc dogwatch::table::interval_points {index1 index2 labels} {
    lassign $labels first second centre
    set middles1 [lmap middle [middles $index1] {format %.12g $middle}]
    set middles2 [lmap middle [middles $index2] {format %.12g $middle}]
    set result {}
    foreach x1 $middles1 {
        foreach x2 $index2 {
            lappend result [list $x1 $x2 $first]
        }
    }
    foreach x1 $index1 {
        foreach x2 $middles2 {
            lappend result [list $x1 $x2 $second]
        }
    }
    foreach x1 $middles1 {
        foreach x2 $middles2 {
            lappend result [list $x1 $x2 $centre]
        }
    }
    return $result
}

# Bilinear inside the grid. Outside it the end interval of each axis is
# extended, as OpenSTA does, and a slew past the last index point is not
# clamped.
proc dogwatch::table::lookup {table x1 args} {
    check $table
    set two_axes [dict exists $table index_2]
    if {$two_axes && [llength $args] != 1} {
        error "lookup in a two-dimensional table takes two coordinates"
    }
    if {!$two_axes && [llength $args] != 0} {
        error "lookup in a one-dimensional table takes one coordinate"
    }
    set values [dict get $table values]
    if {![dict exists $table index_1]} {
        return [expr {double([lindex $values 0 0])}]
    }

    coordinate $x1
    if {$two_axes} {
        set x2 [lindex $args 0]
        coordinate $x2
        lassign [position [dict get $table index_1] $x1] row next_row t1
        lassign [position [dict get $table index_2] $x2] column next_column t2
    } else {
        lassign {0 0 0.0} row next_row t1
        lassign [position [dict get $table index_1] $x1] column next_column t2
    }

    set v00 [lindex $values $row $column]
    set v01 [lindex $values $row $next_column]
    set v10 [lindex $values $next_row $column]
    set v11 [lindex $values $next_row $next_column]
    return [expr {(1.0 - $t1) * (1.0 - $t2) * $v00 + $t1 * (1.0 - $t2) * $v10
        + $t1 * $t2 * $v11 + (1.0 - $t1) * $t2 * $v01}]
}

# Raises an error unless the table is a well formed scalar, 1-D or 2-D table
proc dogwatch::table::check {table} {
    if {[catch {dict size $table}] || ![dict exists $table values]} {
        error "malformed table, no values"
    }
    if {[dict exists $table index_3]} {
        error "three-dimensional tables are not supported"
    }
    if {[dict exists $table index_2] && ![dict exists $table index_1]} {
        error "malformed table, index_2 without index_1"
    }
    set values [dict get $table values]

    # Expected shape
    if {[dict exists $table index_2]} {
        axis index_1 [dict get $table index_1]
        axis index_2 [dict get $table index_2]
        set rows [llength [dict get $table index_1]]
        set columns [llength [dict get $table index_2]]
    } elseif {[dict exists $table index_1]} {
        axis index_1 [dict get $table index_1]
        set rows 1
        set columns [llength [dict get $table index_1]]
    } else {
        set rows 1
        set columns 1
    }

    if {[llength $values] != $rows} {
        error "malformed table, [llength $values] rows of values, expected $rows"
    }
    foreach row $values {
        if {[llength $row] != $columns} {
            error "malformed table, row of [llength $row] values, expected $columns"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "malformed table, value '$value' is not a number"
            }
        }
    }
}

# HELPERS

proc dogwatch::table::axis {name index} {
    if {[llength $index] == 0} {
        error "malformed table, $name is empty"
    }
    set previous {}
    foreach point $index {
        if {![string is double -strict $point]} {
            error "malformed table, $name point '$point' is not a number"
        }
        if {$previous ne "" && $point <= $previous} {
            error "malformed table, $name is not strictly increasing at '$point'"
        }
        set previous $point
    }
}

proc dogwatch::table::coordinate {value} {
    if {![string is double -strict $value]} {
        error "table coordinate '$value' is not a number"
    }
}

# Lower and upper points of the interval used for X, and the fraction of
# the way from one to the other (below 0 or above 1 when extrapolating)
proc dogwatch::table::position {index x} {
    set count [llength $index]
    if {$count == 1} {
        return {0 0 0.0}
    }
    set lower 0
    for {set point 1} {$point < $count - 1} {incr point} {
        if {$x < [lindex $index $point]} {
            break
        }
        set lower $point
    }
    set upper [expr {$lower + 1}]
    set x0 [lindex $index $lower]
    set x1 [lindex $index $upper]
    return [list $lower $upper [expr {($x - $x0) / double($x1 - $x0)}]]
}
