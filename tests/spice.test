package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch


# One probe record parsed from a log line, as contour::run sees it
proc probe {fields} {
    return [lindex [dogwatch::spice::records "DW probe $fields" probe run.log] 0]
}

# TEMPLATES

test fill-complete {every placeholder is replaced} -body {
    dogwatch::spice::fill "vdd @VDD@ step @T_STEP@" {VDD 1.8 T_STEP 10}
} -result {vdd 1.8 step 10}

test fill-leftover {a placeholder without a value is refused by name} -body {
    dogwatch::spice::fill "vdd @VDD@ load @LOAD@" {VDD 1.8}
} -returnCodes error -match glob -result {*placeholder @LOAD@ has no value*}

test fill-misspelt {a misspelt key leaves its placeholder, which is refused} -body {
    dogwatch::spice::fill "step @T_STEP@" {TSTEP 10}
} -returnCodes error -match glob -result {*@T_STEP@*}

test number-format {numbers keep twelve significant digits} -body {
    list [dogwatch::spice::number 1.31045e-15] [dogwatch::spice::number 8333.333333333333] [dogwatch::spice::number -185.8]
} -result {1.31045e-15 8333.33333333 -185.8}

test number-unit {a number with a unit is refused} -body {
    dogwatch::spice::number 10ps
} -returnCodes error -match glob -result {*not a number: '10ps'*}

test number-empty {an empty value is refused} -body {
    dogwatch::spice::number ""
} -returnCodes error -match glob -result {*not a number: ''*}

# LOG CHECK

test log-clean {a log of tagged lines and plain output passes} -body {
    dogwatch::spice::check_log "Circuit: * dog-watch contour\nDW probe k=0 s=1\nNo. of Data Rows : 546" run.log
} -result {}

test log-warning {a warning fails with the file and line} -body {
    dogwatch::spice::check_log "Circuit: x\n\nWarning: vdata: no DC value, transient time 0 value used" run.log
} -returnCodes error -match glob -result {run.log:3: Warning: vdata*}

test log-warning-lower {the match ignores case} -body {
    dogwatch::spice::check_log "warning: pwl times are not increasing" run.log
} -returnCodes error -match glob -result {run.log:1: warning: pwl*}

test log-error {an error line fails} -body {
    dogwatch::spice::check_log "Circuit: x\nError: no such vector tq" run.log
} -returnCodes error -match glob -result {run.log:2: Error: no such vector tq}

test log-timestep {timestep too small fails} -body {
    dogwatch::spice::check_log "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09" run.log
} -returnCodes error -match glob -result {run.log:1: *Timestep too small*}

test log-tagged {a tagged line that names a failure is left to the records} -body {
    dogwatch::spice::check_log "DW fail k=0 angle=0 reason=no-failing-point\nDW end status=2 probes=13" run.log
} -result {}

test log-tag-inside {the tag must start the line} -body {
    dogwatch::spice::check_log " DW fail k=0 error" run.log
} -returnCodes error -match glob -result {run.log:1: DW fail k=0 error}

# RECORDS

test records-parse {key=value fields, the line number and text keys} -body {
    set text "Circuit: x\nDW probe k=0 s=72.25 h=-1e3\nDW fail k=1 reason=limit\nDW probes=3"
    list [dogwatch::spice::records $text probe run.log] [dogwatch::spice::records $text fail run.log]
} -result {{{line 2 k 0 s 72.25 h -1e3}} {{line 3 k 1 reason limit}}}

test records-bare {a bare tag gives a record with only its line} -body {
    dogwatch::spice::records "DW end" end run.log
} -result {{line 1}}

test records-empty {an empty value fails with the file and line} -body {
    dogwatch::spice::records "Circuit: x\nDW probe k=0 class=0 cq= margin=0" probe run.log
} -returnCodes error -match glob -result {run.log:2: cq is not a number: ''}

test records-failed {the word failed as a value fails} -body {
    dogwatch::spice::records "DW probe k=0 tq=failed" probe run.log
} -returnCodes error -match glob -result {run.log:1: tq is not a number: 'failed'}

test records-no-equals {a field without '=' fails} -body {
    dogwatch::spice::records "DW probe k=0 class=0 margin" probe run.log
} -returnCodes error -match glob -result {run.log:1: unparsed field 'margin'}

test records-nan {a value of nan is not a number} -body {
    dogwatch::spice::records "DW probe k=0 class=0 cq=nan" probe run.log
} -returnCodes error -match glob -result {run.log:1: cq is not a number: 'nan'}

test record-one {exactly one line is returned as a dict} -body {
    dogwatch::spice::record "DW probe k=0\nDW ref cq=292.1 relaxed=3500 doublings=1" ref run.log
} -result {line 2 cq 292.1 relaxed 3500 doublings 1}

test record-missing {a missing line fails} -body {
    dogwatch::spice::record "DW probe k=0\nDW end status=1" ref run.log
} -returnCodes error -match glob -result {run.log: expected one 'DW ref' line, found 0}

test record-twice {a duplicated line fails} -body {
    dogwatch::spice::record "DW ref cq=1\nDW ref cq=1" ref run.log
} -returnCodes error -match glob -result {run.log: expected one 'DW ref' line, found 2}

# PROBE LINES (DR-2)

test probe-pass {a captured point with a clock-to-Q passes} -body {
    dogwatch::contour::check_probe [probe "k=0 s=80 h=1000 sim=1 class=0 cq=292.1 margin=-29 pulse=1 sx=80 hx=1000 dsx=0 dhx=0"] run.log
} -result {}

test probe-placeholder {class 0 with the placeholder clock-to-Q -1 is refused} -body {
    dogwatch::contour::check_probe [probe "k=0 s=20 h=1000 sim=1 class=0 cq=-1 margin=0 pulse=0"] run.log
} -returnCodes error -match glob -result {run.log:1: point captured with no clock-to-Q (-1)}

test probe-zero {class 1 with a zero clock-to-Q is refused} -body {
    dogwatch::contour::check_probe [probe "k=0 s=20 h=1000 sim=1 class=1 cq=0 margin=0 pulse=0"] run.log
} -returnCodes error -match glob -result {*no clock-to-Q (0)}

test probe-wrong {class 2 needs no clock-to-Q} -body {
    dogwatch::contour::check_probe [probe "k=0 s=20 h=1000 sim=1 class=2 cq=0 margin=0 pulse=0"] run.log
} -result {}

test probe-class {class 5 is refused} -body {
    dogwatch::contour::check_probe [probe "k=0 s=20 h=1000 sim=1 class=5 cq=290 margin=0 pulse=0"] run.log
} -returnCodes error -match glob -result {run.log:1: unknown point class '5'}

test probe-unsimulated {a point that was not simulated cannot pass} -body {
    dogwatch::contour::check_probe [probe "k=0 s=243.5 h=-517.8 sim=0 class=0 cq=290 margin=0 pulse=0"] run.log
} -returnCodes error -match glob -result {*not simulated cannot pass*}

test probe-unsimulated-fails {a point that was not simulated is class 2} -body {
    dogwatch::contour::check_probe [probe "k=0 s=243.5 h=-517.8 sim=0 class=2 cq=0 margin=0 pulse=0"] run.log
} -result {}

test probe-missing-key {a probe line without its class fails} -body {
    dogwatch::contour::check_probe [probe "k=0 s=20 h=1000 sim=1 cq=290 margin=0 pulse=0"] run.log
} -returnCodes error -match glob -result {run.log:1: probe line has no class}

test pulse-setup-late {a setup crossing 0.011 ps off fails} -body {
    dogwatch::contour::check_probe [probe "k=0 s=100 h=50 sim=1 class=2 cq=0 margin=0 pulse=1 sx=100.011 hx=50 dsx=0.011 dhx=0"] run.log
} -returnCodes error -match glob -result {*crosses at sx 100.011 ps, 0.011 ps off 100 ps}

test pulse-setup-early {a setup crossing 0.011 ps early fails} -body {
    dogwatch::contour::check_probe [probe "k=0 s=100 h=50 sim=1 class=2 cq=0 margin=0 pulse=1 sx=99.989 hx=50 dsx=-0.011 dhx=0"] run.log
} -returnCodes error -match glob -result {*crosses at sx 99.989 ps*}

test pulse-far-printed {a crossing several ns out is judged by its printed offset, not by its rounded time} -body {
    dogwatch::contour::check_probe [probe "k=0 s=5333.33 h=5333.33 sim=1 class=0 cq=472 margin=0 pulse=1 sx=5333.33 hx=5333.34 dsx=0.0003 dhx=0.0004"] run.log
} -result {}

test pulse-offset-missing {a pulse without its printed offset fails} -body {
    dogwatch::contour::check_probe [probe "k=0 s=100 h=50 sim=1 class=2 cq=0 margin=0 pulse=1 sx=100 hx=50 dsx=0"] run.log
} -returnCodes error -match glob -result {run.log:1: probe line has no dhx}

test pulse-setup-close {setup crossings 0.009 ps off either way pass} -body {
    dogwatch::contour::check_probe [probe "k=0 s=100 h=50 sim=1 class=2 cq=0 margin=0 pulse=1 sx=100.009 hx=50 dsx=0.009 dhx=0"] run.log
    dogwatch::contour::check_probe [probe "k=0 s=100 h=50 sim=1 class=2 cq=0 margin=0 pulse=1 sx=99.991 hx=50 dsx=-0.009 dhx=0"] run.log
} -result {}

test pulse-hold-late {a hold crossing 0.011 ps off fails} -body {
    dogwatch::contour::check_probe [probe "k=0 s=100 h=-185.8 sim=1 class=2 cq=0 margin=0 pulse=1 sx=100 hx=-185.789 dsx=0 dhx=0.011"] run.log
} -returnCodes error -match glob -result {*crosses at hx -185.789 ps, 0.011 ps off -185.8 ps}

test pulse-hold-close {a hold crossing 0.009 ps off passes} -body {
    dogwatch::contour::check_probe [probe "k=0 s=100 h=-185.8 sim=1 class=2 cq=0 margin=0 pulse=1 sx=100 hx=-185.791 dsx=0 dhx=-0.009"] run.log
} -result {}

# CPU TIME OF A RUN
# A child spins until the kernel has counted 30 ticks of its own CPU time, reads its count
# and ends; the parent's count of ended children must repeat it within 2 ticks. Both
# counts are compared as whole ticks, because a difference of exactly 2 ticks read
# through floating-point seconds can land just past 2. The child counts CPU time, not
# wall time, so a loaded machine slows it down but does not change the count.
test cpu-child {the CPU time of an ended child is the time the child counted itself} -body {
    set ticks [exec getconf CLK_TCK]
    set before [dogwatch::spice::children_cpu]
    set own [exec [info nameofexecutable] << {
        proc own {} {
            set channel [open /proc/self/stat r]
            set text [read $channel]
            close $channel
            set fields [split [string trim [string range $text [string last ")" $text]+1 end]]]
            expr {[lindex $fields 11] + [lindex $fields 12]}
        }
        while {[own] < 30} {
            for {set i 0} {$i < 10000} {incr i} {}
        }
        puts [own]
    }]
    set counted [expr {round(([dogwatch::spice::children_cpu] - $before) * $ticks)}]
    list [expr {$own >= 30}] [expr {abs($counted - $own) <= 2}]
} -result {1 1}

test cpu-idle {a child that sleeps uses almost no CPU time} -body {
    set before [dogwatch::spice::children_cpu]
    exec [info nameofexecutable] << {after 400}
    expr {[dogwatch::spice::children_cpu] - $before < 0.1}
} -result 1

# SIMULATOR OPTIONS
test options-none {no options leave the simulator defaults} -body {
    dogwatch::contour::option_line {}
} -result {* simulator defaults}

test options-line {options become one .options line} -body {
    dogwatch::contour::option_line {reltol 1e-4 trtol 1 method gear}
} -result {.options reltol=1e-4 trtol=1 method=gear}

test options-blank {a value with a blank is refused} -body {
    dogwatch::contour::option_line {reltol {1e-4 trtol=7}}
} -returnCodes error -result {simulator option 'reltol=1e-4 trtol=7' is not a plain word}

test options-key {a key that is no plain word is refused} -body {
    dogwatch::contour::option_line {reltol=1 1}
} -returnCodes error -match glob -result {simulator option * is not a plain word}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
