package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch


set scratch [file join [file dirname $here] build tests pool]
file delete -force $scratch
file mkdir $scratch

# A job is one tclsh process fed its script on standard input
proc job {id script {after {}}} {
    return [dict create id $id command [list [info nameofexecutable] << $script] after $after]
}

# Script that notes its start and end times in milliseconds in FILE
proc timed {file milliseconds} {
    return [format {
        set start [clock milliseconds]
        after %d
        set channel [open {%s} w]
        puts $channel "$start [clock milliseconds]"
        close $channel
    } $milliseconds $file]
}

proc readfile {path} {
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# Status of every job, by id
proc statuses {results} {
    lsort -stride 2 [dict map {id result} $results {dict get $result status}]
}

# ORDER

test after-order {a job starts only after the job it waits for has finished} -body {
    set results [dogwatch::pool::run [list \
        [job first [timed [file join $scratch first] 300]] \
        [job second "exit \[expr {!\[file exists [file join $scratch first]\]}\]" first]] 2]
    statuses $results
} -cleanup {
    file delete [file join $scratch first]
} -result {first ok second ok}

test after-listed-first {a job listed before its prerequisite still waits for it} -body {
    set second [file join $scratch second]
    set results [dogwatch::pool::run [list \
        [job second "set c \[open {$second} w\]; puts \$c \[file exists [file join $scratch first]\]; close \$c" first] \
        [job first [timed [file join $scratch first] 300]]] 2]
    list [statuses $results] [readfile $second]
} -cleanup {
    file delete [file join $scratch first] [file join $scratch second]
} -result {{first ok second ok} 1}

test after-failed {a job whose prerequisite failed is failed and never started} -body {
    set mark [file join $scratch started]
    set results [dogwatch::pool::run [list \
        [job first {exit 1}] \
        [job second "close \[open {$mark} w\]" first]] 2]
    list [statuses $results] [dict get $results second output] [file exists $mark]
} -result {{first failed second failed} {a job it waits for failed} 0}

test after-failed-chain {a job two steps behind a failure is failed too} -body {
    set mark [file join $scratch started]
    set results [dogwatch::pool::run [list \
        [job third "close \[open {$mark} w\]" second] \
        [job first {exit 1}] \
        [job second "close \[open {$mark} w\]" first]] 2]
    list [dict get $results third status] [dict get $results second status] [file exists $mark]
} -result {failed failed 0}

# A job that takes seeds from another waits for it to end, and runs whether it passed or
# failed.
proc seeded {id script seeds} {
    return [dict create id $id command [list [info nameofexecutable] << $script] seeds $seeds]
}

test seeds-failed {a job whose seed job failed still runs after it} -body {
    set mark [file join $scratch started]
    set results [dogwatch::pool::run [list \
        [seeded second "exit \[expr {!\[file exists [file join $scratch first]\]}\]" first] \
        [job first "close \[open {[file join $scratch first]} w\]; exit 1"]] 2]
    statuses $results
} -cleanup {
    file delete [file join $scratch first]
} -result {first failed second ok}

test seeds-order {a job waits for its seed job to end before it starts} -body {
    set results [dogwatch::pool::run [list \
        [seeded second "exit \[expr {!\[file exists [file join $scratch first]\]}\]" first] \
        [job first [timed [file join $scratch first] 300]]] 2]
    statuses $results
} -cleanup {
    file delete [file join $scratch first]
} -result {first ok second ok}

test seeds-unknown {a seed job that is not listed is refused} -body {
    dogwatch::pool::run [list [seeded second {exit 0} nothing]] 2
} -returnCodes error -result {job second waits for unknown job nothing}

# WORKERS

test workers-limit {no more than two jobs run at once with two workers} -body {
    set jobs {}
    foreach name {one two three four} {
        lappend jobs [job $name [timed [file join $scratch $name] 300]]
    }
    dogwatch::pool::run $jobs 2
    set edges {}
    foreach name {one two three four} {
        lassign [readfile [file join $scratch $name]] start end
        lappend edges [list $start 1] [list $end -1]
    }
    set running 0
    set most 0
    foreach edge [lsort -integer -index 0 [lsort -integer -index 1 $edges]] {
        incr running [lindex $edge 1]
        set most [expr {max($most, $running)}]
    }
    set most
} -cleanup {
    foreach name {one two three four} {
        file delete [file join $scratch $name]
    }
} -result 2

test worker-numbers {%worker% becomes a slot number from 1 to N} -body {
    set jobs {}
    foreach name {one two three four} {
        set path [file join $scratch $name]
        lappend jobs [job $name "after 200; set c \[open {$path} w\]; puts \$c %worker%; close \$c"]
    }
    dogwatch::pool::run $jobs 2
    lsort -unique [lmap name {one two three four} {readfile [file join $scratch $name]}]
} -cleanup {
    foreach name {one two three four} {
        file delete [file join $scratch $name]
    }
} -result {1 2}

test worker-single {one worker runs every job in slot 1} -body {
    set results [dogwatch::pool::run [list [job one {puts %worker%}] [job two {puts %worker%}]] 1]
    lmap id {one two} {string trim [dict get $results $id output]}
} -result {1 1}

test worker-report {the report command hears every job and its status} -body {
    set ::heard {}
    dogwatch::pool::run [list [job one {exit 0}] [job two {exit 3}]] 2 [list apply {{id status} {lappend ::heard $id $status}}]
    lsort -stride 2 $::heard
} -result {one ok two failed}

test workers-zero {a worker count of 0 is refused} -body {
    dogwatch::pool::run [list [job one {exit 0}]] 0
} -returnCodes error -match glob -result {*positive integer, got '0'}

test workers-word {a worker count of x is refused} -body {
    dogwatch::pool::run [list [job one {exit 0}]] x
} -returnCodes error -match glob -result {*positive integer, got 'x'}

# JOB LISTS

test unknown-prerequisite {a job waiting for an unknown id is refused} -body {
    dogwatch::pool::run [list [job one {exit 0}] [job two {exit 0} {one three}]] 2
} -returnCodes error -match glob -result {job two waits for unknown job three}

test duplicate-id {an id listed twice is refused} -body {
    dogwatch::pool::run [list [job one {exit 0}] [job one {exit 1}]] 2
} -returnCodes error -match glob -result {job one is listed twice}

# Jobs in a cycle can never start. The watchdog ends the wait after 5 s, so a pool
# that blocks shows up as a failed test and not as a hung run.
test after-cycle {jobs that wait for each other are failed at once} -body {
    set ::stuck 0
    set watchdog [after 5000 {set ::stuck 1; set dogwatch::pool::state(event) watchdog}]
    set results [dogwatch::pool::run [list [job one {exit 0} two] [job two {exit 0} one]] 2]
    after cancel $watchdog
    list [statuses $results] $::stuck
} -result {{one failed two failed} 0}

# tcltest resets its counters in cleanupTests, so the count is taken first
test cores-thread-count {a thread count of 1 for each simulator, as signoff sets it for its benches, is not the core count} -setup {
    set kept [array get ::env OMP_NUM_THREADS]
    unset -nocomplain ::env(OMP_NUM_THREADS)
    set plain [dogwatch::pool::cores]
} -body {
    set ::env(OMP_NUM_THREADS) 1
    expr {[dogwatch::pool::cores] == $plain}
} -cleanup {
    unset -nocomplain ::env(OMP_NUM_THREADS)
    array set ::env $kept
} -result 1

set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
