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
        puts $channel "DW result [join [lmap key {k angle s h xl xh probes role u} {string cat $key = [dict get $record $key]}]]"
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

# STAND-INS

# Runs a script with a proc replaced by a stand-in, and puts the proc back however the
# script ends
proc with_stand_in {name arguments body script} {
    rename $name ::real_stand_in
    proc $name $arguments $body
    set code [catch {uplevel 1 $script} result]
    rename $name {}
    rename ::real_stand_in $name
    return -code $code $result
}

# SEEDS FROM A NEIGHBOUR
# The trace itself is replaced by a stand-in that returns the plan it was given and the
# searches of the case, which need no added ray, so no deck is run.

set seed_scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests characterise]
file delete -force $seed_scratch
file mkdir [file join $seed_scratch results]

proc plan_given {neighbour} {
    set job [dict create key D.rise_fall.none.c0.5.d0.01 neighbour $neighbour turn 0]
    set result [with_stand_in dogwatch::characterise::retry_finer {job folder name} {
        return [dict create plan [dict get $job plan] searches $::searches cqref 279.4 relaxed 1016.67]
    } {
        dogwatch::characterise::run_contour $job $::seed_scratch [file join $::seed_scratch results]
    }]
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

# ADDED RAYS
# A first trace on the hyperbola (s - 70)(h + 30) = 900 ps^2 along the rays of a full
# plan, with each unseen ray moved out by its miss. The stand-in trace puts the new
# unseen rays on the hyperbola moved out by new_miss.

proc on_hyperbola {angle role {miss 0}} {
    set pi [expr {acos(-1.0)}]
    switch -- $angle {
        0 {return [dict create k 0 angle 0 s 70 h 1016.67 xl 69.8 xh 70 probes 12 role $role]}
        90 {return [dict create k 1 angle 90 s 1016.67 h -30 xl -30.2 xh -30 probes 12 role $role]}
    }
    set a [expr {$angle * $pi / 180.0}]
    set radius [expr {sqrt(900.0 / (cos($a) * sin($a))) + $miss}]
    dict create k 2 angle $angle s [expr {70 + $radius * cos($a)}] h [expr {-30 + $radius * sin($a)}] \
        xl [expr {$radius - 0.2}] xh $radius probes 6 role $role
}

proc first_trace {misses} {
    set searches [list [on_hyperbola 0 s0] [on_hyperbola 90 h0]]
    foreach angle {45 35 55 20 27.5 70 10 80 5 85} {
        lappend searches [on_hyperbola $angle traced]
    }
    foreach angle {4.5 85.5 7.5 82.5 15} {
        lappend searches [on_hyperbola $angle unseen [dogwatch::optional $misses $angle 0]]
    }
    dict create searches $searches cqref 279.4 relaxed 1016.67 probes 200 cpu_seconds 10.0 \
        direct {{s 80 h 20 class 0 margin -0.5} {s 79 h 19 class 1 margin 0.5}}
}

set adapt_key D.rise_fall.none.c0.01.d0.01
set adapt_job [dict create key $adapt_key pair 1 plan [dogwatch::contour::full_plan]]

proc adapted {misses new_miss} {
    set ::insertion_decks {}
    set ::new_miss $new_miss
    with_stand_in dogwatch::characterise::retry_finer {job folder name} {
        lappend ::insertion_decks [list $name $job]
        set searches [lmap search [dict get $job plan] {
            on_hyperbola [dict get $search angle] [dict get $search role] $::new_miss
        }]
        return [dict create searches $searches probes 12 cpu_seconds 1.5 log [file join $folder $name.log] \
            direct {{s 81 h 21 class 0 margin -0.5} {s 80 h 20 class 1 margin 0.5}}]
    } {
        dogwatch::characterise::adapt $::adapt_job [first_trace $misses] $::seed_scratch
    }
}

test adapt-insert {an unseen ray 1.6 ps off the fit joins, and one more deck traces its new unseen rays} -body {
    set result [adapted {15 1.6} 0]
    lassign [lindex $insertion_decks 0] name work
    list [llength $insertion_decks] [string range $name [string length $adapt_key] end] \
        [lmap search [dict get $work prior] {list [dict get $search angle] [dogwatch::contours::role_of $search]}] \
        [lmap search [dict get $work plan] {list [dict get $search angle] [dict get $search role] [dict get $search step]}] \
        [lmap key {s0 h0 cqref relaxed pair} {dict get $work $key}]
} -result {1 .insert1 {{0 s0} {90 h0} {45 traced} {35 traced} {55 traced} {20 traced} {27.5 traced} {70 traced} {10 traced} {80 traced} {5 traced} {85 traced} {4.5 unseen} {85.5 unseen} {7.5 unseen} {82.5 unseen} {15 traced}} {{12.5 unseen 1.0} {17.5 unseen 1.0}} {70 -30 279.4 1016.67 1}}

# The seeds are the products of the fit with 15 degrees traced, made here from the first
# trace itself.
test adapt-seeds {the new unseen rays are seeded at the product of the fit with the joined ray} -body {
    adapted {15 1.6} 0
    set work [lindex $insertion_decks 0 1]
    set searches [lmap search [dict get [first_trace {15 1.6}] searches] {
        expr {[dict get $search angle] == 15 ? [dict replace $search role traced] : $search}
    }]
    set model [dict get [dogwatch::characterise::summarise $searches] model]
    lmap search [dict get $work plan] {
        expr {abs([dict get $search seed] - [dogwatch::fit::product $model [dict get $search angle]]) < 1e-9}
    }
} -result {1 1}

test adapt-result {the result holds the searches of both decks and the insertion} -body {
    set result [adapted {15 1.6} 0]
    set insertion [lindex [dict get $result insertions] 0]
    list [expr {[lrange [dict get $result searches] 0 end-2] eq [dict get [lindex $insertion_decks 0 1] prior]}] \
        [lmap search [lrange [dict get $result searches] end-1 end] {list [dict get $search angle] [dogwatch::contours::role_of $search]}] \
        [llength [dict get $result searches]] [llength [dict get $result insertions]] \
        [dict get $insertion angle] [format %.2f [dict get $insertion miss]] [dict get $insertion unseen] \
        [dict get $result probes] [dict get $result cpu_seconds] [dict get [lindex [dict get $result direct] 0] s] \
        [dict exists $result refused]
} -result {1 {{12.5 unseen} {17.5 unseen}} 19 1 15.0 1.60 {12.5 17.5} 212 11.5 81 0}

test adapt-none {a first trace within the limit runs no more decks} -body {
    set result [adapted {15 1.4 82.5 1.0} 0]
    list [llength $insertion_decks] [dict get $result insertions] [dict exists $result refused] [llength [dict get $result searches]]
} -result {0 {} 0 17}

# Every new unseen ray lies 5 ps outside the hyperbola, so the fit never catches up.
test adapt-refused {a contour still past the limit after two insertions says why} -body {
    set result [adapted {15 1.6} 5]
    list [lmap deck $insertion_decks {string range [lindex $deck 0] [string length $adapt_key] end}] \
        [lmap insertion [dict get $result insertions] {dict get $insertion angle}] [dict get $result refused]
} -match glob -result {{.insert1 .insert2} {15.0 17.5} {the unseen ray at * degrees misses the fit by * ps after 2 insertions}}

# WRITTEN CONTOURS
# A first trace whose unseen ray at 15 degrees misses by a given amount, collected with
# no tightness pair

set record_conventions [dogwatch::contour::conventions [dict get [dogwatch::liberty::read [dogwatch::characterise::header_path]] header] 10]

proc collected {miss} {
    set results [file join $::seed_scratch collect]
    set result [dict merge [first_trace [list 15 $miss]] [dict create seconds 1.0 insertions {} \
        job [dict create cell dw_dfxtp_1 data D related CLK edges rise_fall side {} clock_slew 10 data_slew 10 \
            load 1.31045e-15 conventions $::record_conventions pair 0]]]
    dogwatch::characterise::write_dict [file join $results $::adapt_key.result] $result
    set state [dict create summaries {} failures {} rows {} probes 0 decks 0 seconds 0.0 cpu 0.0 traced {} joint {} inserted {}]
    set state [dogwatch::characterise::collect $state [list [dict create id $::adapt_key]] [dict create $::adapt_key {status ok}] \
        $results cells/dw_dfxtp_1.spice tt_025C_1v80]
    list [dict get $state failures] [llength [dogwatch::optional [dict get $state rows] $::adapt_key]]
}

test collect-past-limit {a contour whose unseen ray misses by 2.01 ps is a failure and is not written} -body {
    collected 2.01
} -result [list [list $adapt_key {the fit misses the unseen ray at 15.0 degrees by 2.01 ps, more than 2.0 ps, after 0 insertions}] 0]

test collect-within-limit {a contour whose unseen ray misses by 1.99 ps is written} -body {
    collected 1.99
} -result {{} 17}

test worst-unseen-orders {the larger miss is taken in either order} -body {
    list [dogwatch::characterise::worst_unseen {15.0 1.2 82.5 1.7}] [dogwatch::characterise::worst_unseen {82.5 1.7 15.0 1.2}]
} -result {{82.5 1.7} {82.5 1.7}}

test worst-unseen-tie {of two equal misses the lower angle is taken, in either order} -body {
    list [dogwatch::characterise::worst_unseen {85.5 1.7 7.5 1.7}] [dogwatch::characterise::worst_unseen {7.5 1.7 85.5 1.7}]
} -result {{7.5 1.7} {7.5 1.7}}

test worst-unseen-empty {no unseen ray has no worst} -body {
    dogwatch::characterise::worst_unseen {}
} -returnCodes error -result {contour has no unseen ray}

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

test config-kit-load-grid {the kit enable flop takes the load grid of its own Liberty tables, the team's the shared one} -body {
    list [lindex [dict get [dogwatch::characterise::cell_config sky130_fd_sc_hd__edfxtp_1] delay_index_2] end] \
        [lindex [dict get [dogwatch::characterise::cell_config dw_edfxtp_1] delay_index_2] end] \
        [lindex [dict get [dogwatch::characterise::cell_config sky130_fd_sc_hd__dfxtp_1] delay_index_2] end]
} -result {0.171214 0.162058 0.162058}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
