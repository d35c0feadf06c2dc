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

# TIGHTNESS PAIR OF A RUNNING DECK
set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests characterise]
file delete -force $scratch
file mkdir $scratch
set searches_case [file join $here cases pair_searches.txt]
set searches [dogwatch::spice::records [dogwatch::spice::readfile $searches_case] result $searches_case]

# Values of an ngspice ASCII raw file, by vector name
proc raw_values {path} {
    set lines [split [dogwatch::spice::readfile $path] \n]
    set names {}
    set values [dict create]
    set section head
    set column 0
    foreach line $lines {
        switch -- $section {
            head {
                if {$line eq "Variables:"} {
                    set section variables
                }
            }
            variables {
                if {$line eq "Values:"} {
                    set section values
                } else {
                    lappend names [lindex $line 1]
                }
            }
            values {
                if {[string trim $line] eq ""} {
                    continue
                }
                set fields [split [string trim $line] \t]
                if {[llength $fields] == 2} {
                    set column 0
                    set value [lindex $fields 1]
                } else {
                    set value [lindex $fields 0]
                }
                dict lappend values [lindex $names $column] $value
                incr column
            }
        }
    }
    return $values
}

test pair-file {the raw file carries the written pair and the inward pair of the fit} -body {
    dogwatch::commands::pair [list $searches_case [file join $scratch good.raw]]
    set values [raw_values [file join $scratch good.raw]]
    set summary [dogwatch::characterise::summarise $searches]
    lassign [dogwatch::characterise::tight_points [dict get $summary setup] [dict get $summary hold] [dict get $summary guard]] at inside
    list [dict get $values pairok] \
        [expr {abs([lindex [dict get $values pairs] 0] - [lindex $at 0]) < 1e-9}] \
        [expr {abs([lindex [dict get $values pairh] 0] - [lindex $at 1]) < 1e-9}] \
        [expr {abs([lindex [dict get $values pairs] 1] - [lindex $inside 0]) < 1e-9}] \
        [expr {abs([lindex [dict get $values pairh] 1] - [lindex $inside 1]) < 1e-9}]
} -result {{1 1} 1 1 1 1}

# The knee's window s + h is no wider than that of any traced point and within 0.5 ps
# of the narrowest (at 45 degrees, 109.71 ps), and the written pair is the knee moved
# out along 45 degrees by the guard.
test pair-file-knee {the written pair is the knee of the case moved out by the guard} -body {
    set summary [dogwatch::characterise::summarise $searches]
    lassign [dict get $summary knee] setup hold
    set narrowest [tcl::mathfunc::min {*}[lmap search $searches {expr {[dict get $search s] + [dict get $search h]}}]]
    set shift [expr {[dict get $summary guard] * sqrt(0.5)}]
    list [expr {$setup + $hold <= $narrowest}] [expr {$narrowest - ($setup + $hold) < 0.5}] \
        [expr {abs([dict get $summary setup] - $setup - $shift) < 1e-9}] \
        [expr {abs([dict get $summary hold] - $hold - $shift) < 1e-9}]
} -result {1 1 1 1}

test pair-file-missing {a missing search file gives no pair} -body {
    dogwatch::commands::pair [list [file join $scratch none.txt] [file join $scratch missing.raw]]
    dict get [raw_values [file join $scratch missing.raw]] pairok
} -result {0 0}

test pair-file-garbled {a garbled search line gives no pair} -body {
    set channel [open [file join $scratch garbled.txt] w]
    puts $channel [string map {xh=60.4634 xh=60.46ps} [dogwatch::spice::readfile $searches_case]]
    close $channel
    dogwatch::commands::pair [list [file join $scratch garbled.txt] [file join $scratch garbled.raw]]
    dict get [raw_values [file join $scratch garbled.raw]] pairok
} -result {0 0}

test pair-file-no-fit {searches with two rays give no pair} -body {
    set channel [open [file join $scratch short.txt] w]
    foreach record [lrange $searches 0 3] {
        puts $channel "DW result [join [lmap key {k angle s h xl xh probes} {string cat $key = [dict get $record $key]}]]"
    }
    close $channel
    dogwatch::commands::pair [list [file join $scratch short.txt] [file join $scratch short.raw]]
    dict get [raw_values [file join $scratch short.raw]] pairok
} -result {0 0}

test pair-usage {the command takes two files} -body {
    dogwatch::commands::pair [list $searches_case]
} -returnCodes error -match glob -result {*pair takes a search file and a raw file*}

# The deck ran its pair from its own fit, and Tcl checks it against the summary.
proc ran {setup hold class} {
    return [dict create s $setup h $hold class $class margin 0]
}
set summary [dogwatch::characterise::summarise $searches]
set wanted [dogwatch::characterise::tight_points [dict get $summary setup] [dict get $summary hold] [dict get $summary guard]]

test tight-direct-same {the pair that the deck ran is the fit's} -body {
    lassign $wanted at inside
    dogwatch::characterise::tight_direct [list [ran {*}$at 0] [ran {*}$inside 1]] $summary
} -result {}

test tight-direct-setup-off {a setup 0.01 ps off the fit's is refused} -body {
    lassign $wanted at inside
    dogwatch::characterise::tight_direct [list [ran [expr {[lindex $at 0] + 0.01}] [lindex $at 1] 0] [ran {*}$inside 1]] $summary
} -returnCodes error -match glob -result {deck ran s = * ps, the fit gives * ps}

test tight-direct-hold-off {an inward hold 0.01 ps off the fit's is refused} -body {
    lassign $wanted at inside
    dogwatch::characterise::tight_direct [list [ran {*}$at 0] [ran [lindex $inside 0] [expr {[lindex $inside 1] - 0.01}] 1]] $summary
} -returnCodes error -match glob -result {deck ran h = * ps, the fit gives * ps}

test tight-direct-none {a deck that ran no pair is refused} -body {
    dogwatch::characterise::tight_direct {} $summary
} -returnCodes error -result {deck ran 0 tightness points, expected 2}

test tight-direct-verdict {a pair that passes inside is reported} -body {
    lassign $wanted at inside
    dogwatch::characterise::tight_direct [list [ran {*}$at 0] [ran {*}$inside 0]] $summary
} -match glob -result {passes * ps inside its written pair, so the pair is not tight}

# SEEDS FROM A NEIGHBOUR
# The trace itself is replaced by a stand-in that returns the plan it was given, so no
# deck is run.

set seed_scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests characterise]
file delete -force $seed_scratch
file mkdir [file join $seed_scratch results]

proc plan_given {neighbour} {
    rename dogwatch::characterise::retry_finer real_retry_finer
    proc dogwatch::characterise::retry_finer {job folder name} {
        return [dict create plan [dict get $job plan]]
    }
    set job [dict create key D.rise_fall.none.c0.5.d0.01 neighbour $neighbour turn 0]
    set code [catch {dogwatch::characterise::run_contour $job $::seed_scratch [file join $::seed_scratch results]} result]
    rename dogwatch::characterise::retry_finer {}
    rename real_retry_finer dogwatch::characterise::retry_finer
    if {$code} {
        error $result
    }
    set first [lrange [dict get $result plan] 0 2]
    return [list [lmap search $first {dict get $search seed}] [dict get $result unseeded]]
}

test seed-neighbour {a contour is seeded with s0, h0 and the 45 degree product of its neighbour} -body {
    dogwatch::characterise::write_dict [file join $seed_scratch results D.rise_fall.none.c0.255.d0.01.result] \
        [dict create searches {{angle 0 s 72.5 h 1016.67 xh 72.5} {angle 90 s 1016.67 h 9.5 xh 9.5} {angle 45 s 85 h 22 xh 18}}]
    plan_given D.rise_fall.none.c0.255.d0.01
} -result {{72.5 9.5 162.0} {}}

test seed-neighbour-failed {a contour whose neighbour left no result is traced from the full brackets} -body {
    plan_given D.rise_fall.none.c0.01.d0.01
} -result {{{} {} {}} {seed contour D.rise_fall.none.c0.01.d0.01 has no result}}

test seed-none {a contour without a neighbour is traced from the full brackets} -body {
    plan_given {}
} -result {{{} {} {}} {}}

# OPTIONAL KEYS

test optional-present {a key that is there gives its value, even when empty} -body {
    list [dogwatch::optional {side {D 1} plan {}} side] [dogwatch::optional {side {D 1} plan {}} plan none]
} -result {{D 1} {}}

test optional-absent {a key that is not there gives the default} -body {
    list [dogwatch::optional {side {D 1}} gap 50] [dogwatch::optional {side {D 1}} seeds]
} -result {50 {}}

# REASON OF A FAILED JOB

test reason-own-line {the job's own error line is the reason, not the note that the child exited} -body {
    dogwatch::characterise::last_line "  probe 3\ndogwatch: x.log: DE fall_rise: limit at search 5\nchild process exited abnormally\n"
} -result {x.log: DE fall_rise: limit at search 5}

test reason-last-of-two {of two error lines the last is the reason} -body {
    dogwatch::characterise::last_line "dogwatch: first\ndogwatch: second\nchild process exited abnormally"
} -result second

test reason-plain {output without an error line gives its last line} -body {
    dogwatch::characterise::last_line "a job it waits for failed\n\n"
} -result {a job it waits for failed}

test reason-empty {empty output is named as such} -body {
    dogwatch::characterise::last_line ""
} -result {the job printed nothing}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
