lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require dogwatch

namespace eval rays {}

proc rays::usage {} {
    error "usage: rays.tcl add CONTOURS OUT ANGLE...\n       rays.tcl errors -contours FILE -validate LOG\
        \[-contours FILE -validate LOG ...\] \[-traced ANGLE...\]"
}

proc rays::angle {text} {
    if {![string is double -strict $text] || $text <= 0 || $text >= 90} {
        error "angle '$text' is not between 0 and 90 degrees"
    }
    return [dogwatch::contours::fmt $text]
}

proc rays::values {row} {
    return [lmap column $dogwatch::contours::columns {dict get $row $column}]
}

# Rows that the fit is made from
proc rays::traced {rows} {
    return [lmap row $rows {
        if {[dict get $row role] ni {s0 h0 traced}} {
            continue
        }
        set row
    }]
}

# ADD

# The unseen rows copy the first traced row of their contour, so their point fields
# hold that row's values and only the angle means anything to validate.
proc rays::add {source target angles generator} {
    set angles [lmap text $angles {angle $text}]
    if {[llength [lsort -unique $angles]] != [llength $angles]} {
        error "an angle is given twice: $angles"
    }
    set rows {}
    dict for {key contour} [dogwatch::contours::read $source] {
        set traced [traced $contour]
        if {[llength $traced] == 0} {
            error "$source:[dict get [lindex $contour 0] line]: contour $key has no traced row"
        }
        set first [lindex $traced 0]
        foreach row $traced {
            if {[dogwatch::contours::fmt [dict get $row angle]] in $angles} {
                error "$source:[dict get $row line]: [dict get $row angle] degrees is a traced angle of $key"
            }
            lappend rows [values $row]
        }
        foreach angle $angles {
            lappend rows [values [dict replace $first angle $angle role unseen]]
        }
    }
    dogwatch::contours::write $target $generator $rows
}

# ERRORS

# Adds the direct points of one validate log to points, a dict from contour key to
# angle to {radius log line}. Every unseen row of the paired contour file must have
# exactly one point and every point its unseen row.
proc rays::direct {log path contours points} {
    if {![file readable $log]} {
        error "validate log $log not found"
    }
    set unseen [dict create]
    dict for {key rows} $contours {
        foreach row $rows {
            if {[dict get $row role] eq "unseen"} {
                dict set unseen $key [dogwatch::contours::fmt [dict get $row angle]] [dict get $row line]
            }
        }
    }

    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    set found 0
    foreach line $lines {
        incr number
        if {![string match "  *" $line] || [string first " at " $line] < 0} {
            continue
        }
        if {![regexp {^  (\S+) at (\S+) degrees: direct (\S+) ps, fit (\S+) ps$} $line -> key text radius fit]
            || ![string is double -strict $radius] || ![string is double -strict $fit] || [catch {angle $text} angle]} {
            error "$log:$number: unreadable point line"
        }
        if {![dict exists $contours $key]} {
            error "$log:$number: contour $key is not in $path"
        }
        if {![dict exists $unseen $key $angle]} {
            error "$log:$number: $key has no unseen row at $angle degrees in $path"
        }
        if {[dict exists $points $key $angle]} {
            lassign [lrange [dict get $points $key $angle] 1 2] other line
            error "$log:$number: $key at $angle degrees was searched already ($other:$line)"
        }
        dict set points $key $angle [list $radius $log $number]
        incr found
    }
    if {$found == 0} {
        error "$log: no direct points"
    }

    # every unseen row searched
    dict for {key angles} $unseen {
        dict for {angle line} $angles {
            if {![dict exists $points $key $angle]} {
                error "$path:$line: no direct point of $key at $angle degrees in $log"
            }
        }
    }
    return $points
}

# Worst |fit - direct| by angle over every contour, each contour fitted from its traced
# rows plus its direct points at the promoted angles. A list of {angle worst count key}.
proc rays::errors {pairs promoted} {
    set fitted [dict create]
    set points [dict create]
    foreach {path log} $pairs {
        set contours [dogwatch::contours::read $path]
        set points [direct $log $path $contours $points]
        dict for {key rows} $contours {
            set rows [traced $rows]
            set shape [lmap row $rows {lmap column {angle setup_ps hold_ps high_ps} {dict get $row $column}}]
            if {![dict exists $fitted $key]} {
                dict set fitted $key [list $path $rows $shape]
            } elseif {[lindex [dict get $fitted $key] 2] ne $shape} {
                error "$path:[dict get [lindex $rows 0] line]: contour $key is traced differently in [lindex [dict get $fitted $key] 0]"
            }
        }
    }

    set compared [dict create]
    dict for {key entry} $fitted {
        lassign $entry path rows
        set where "$path:[dict get [lindex $rows 0] line]"

        # promoted points as traced rows, the others as unseen rows
        foreach angle $promoted {
            if {![dict exists $points $key $angle]} {
                error "$where: contour $key has no direct point at $angle degrees to promote"
            }
            lappend rows [dict replace [lindex $rows 0] angle $angle role traced high_ps [lindex [dict get $points $key $angle] 0]]
        }
        if {![dict exists $points $key]} {
            continue
        }
        dict for {angle point} [dict get $points $key] {
            if {$angle ni $promoted} {
                lappend rows [dict replace [lindex $rows 0] angle $angle role unseen high_ps [lindex $point 0]]
            }
        }
        dict set compared $key $rows
    }
    set result [dogwatch::contours::unseen_by_angle $compared]
    if {[llength $result] == 0} {
        error "no direct point is left to compare after promotion"
    }
    return $result
}

# COMMAND LINE

proc rays::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        add {
            if {[llength $arguments] < 3} {
                usage
            }
            lassign $arguments source target
            add $source $target [lrange $arguments 2 end] "rays.tcl add [join $arguments]"
        }
        errors {
            set pairs {}
            set promoted {}
            while {[llength $arguments] > 0} {
                set arguments [lassign $arguments option]
                if {$option eq "-contours" && [llength $arguments] >= 3 && [lindex $arguments 1] eq "-validate"} {
                    lappend pairs [lindex $arguments 0] [lindex $arguments 2]
                    set arguments [lrange $arguments 3 end]
                } elseif {$option eq "-traced" && [llength $arguments] > 0} {
                    set promoted [lsort -unique [lmap text $arguments {angle $text}]]
                    set arguments {}
                } else {
                    usage
                }
            }
            if {[llength $pairs] == 0} {
                usage
            }
            foreach entry [errors $pairs $promoted] {
                lassign $entry angle worst count key
                set noun [expr {$count == 1 ? "contour" : "contours"}]
                puts [format "%s degrees: worst %.2f ps over %d %s at %s" $angle $worst $count $noun $key]
            }
        }
        default {
            usage
        }
    }
}

if {[catch {rays::main $argv} message]} {
    puts stderr $message
    exit 1
}
