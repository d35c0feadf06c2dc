package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
set checkout [file dirname $here]
lappend auto_path [file join $checkout lib]
package require dogwatch

set scratch [file join $checkout build tests models]
file delete -force $scratch
file mkdir $scratch

# Other test files trim the same netlists at the same time, so this one keeps its own
set dogwatch::models::folder [file join $scratch trimmed]

proc case {name} {
    return [file join $::here cases models_$name.spice]
}

proc take {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Kind and name of each kept subckt and model, in order
proc kept {statements} {
    set names {}
    foreach statement $statements {
        if {[dict get $statement kind] ne "other"} {
            lappend names [dict get $statement kind] [dict get $statement name]
        }
    }
    return $names
}

proc trimmed {netlist {section tt}} {
    set models [dogwatch::models::flatten [case top] $section]
    dogwatch::models::trim [dict get $models statements] $netlist netlist "section $section of models_top.spice"
}

proc measurements {a b} {
    return [list [dict create q1_20 $a charge1 -1.5e-14] [dict create q1_20 $b charge1 -1.5e-14]]
}

# The header that signoff writes for a section: its .param lines, its includes with
# whole paths, then the seed, temperature and supply
proc signoff_header {section} {
    set combined [dogwatch::models::combined]
    set folder [file dirname $combined]
    set lines {}
    set inside 0
    foreach line [split [take $combined] \n] {
        if {[regexp "^\\.lib $section\\s*$" $line]} {
            set inside 1
        } elseif {$inside && [string match .endl* $line]} {
            break
        } elseif {$inside && [regexp {^\.include\s+(\S+)} $line -> path]} {
            lappend lines ".include [file join $folder [string trim $path {"}]]"
        } elseif {$inside && [string match .* $line]} {
            lappend lines $line
        }
    }
    lappend lines ".option seed=1 " ".temp 25" ".param vdd=1.8"
    return "[join $lines \n]\n"
}

set cell [dogwatch::characterise::cell_config dw_dfxtp_1]
set corner [dogwatch::characterise::corner_config tt_025C_1v80]
set job [dict create ports [dict get $cell ports] supplies [dict get $cell supplies] clock [dict get $cell clock] \
    output [dict get $cell output] vdd [dict get $corner vdd] load 1e-14]

# READING

test flatten-files {a section follows its includes and .lib calls, and lists every file read} -body {
    lmap path [dict get [dogwatch::models::flatten [case top] tt] files] {file tail $path}
} -result {models_top.spice models_devices.spice models_corner.spice}

test flatten-verbatim {a statement keeps its lines, with the comment between its continuations} -body {
    set statements [dict get [dogwatch::models::flatten [case top] tt] statements]
    dict get [lindex $statements 1] lines
} -result {.param {+ nokit_vto=0.4} {* between continuation lines} {+ nokit_kp=100u}}

test flatten-called-section {a .lib call reads only its section} -body {
    set statements [dict get [dogwatch::models::flatten [case top] tt] statements]
    dict get [lindex $statements end] lines
} -result {{.param nokit_extra=1}}

test flatten-missing-include {a missing include fails, naming the file and the line that includes it} -body {
    dogwatch::models::flatten [case top] ss
} -returnCodes error -match glob -result {*models_top.spice:15: included file *models_absent.spice is missing or unreadable}

test flatten-no-section {a section that is not there fails by name} -body {
    dogwatch::models::flatten [case top] ff
} -returnCodes error -match glob -result {*models_top.spice has no section ff}

test flatten-no-endl {a section without .endl fails by name} -body {
    dogwatch::models::flatten [case no_endl] tt
} -returnCodes error -match glob -result {section tt of *models_no_endl.spice has no .endl}

test flatten-no-ends {a subckt without .ends fails by name} -body {
    dogwatch::models::flatten [case no_ends] tt
} -returnCodes error -match glob -result {*models_no_ends.spice:3: .subckt nokit_nfet has no .ends}

test flatten-stray-ends {an .ends without .subckt fails by name} -body {
    dogwatch::models::flatten [case stray_ends] tt
} -returnCodes error -match glob -result {*models_stray_ends.spice:4: .ends without .subckt}

test flatten-orphan {a continuation with no statement before it fails by name} -body {
    dogwatch::models::flatten [case orphan] tt
} -returnCodes error -match glob -result {*models_orphan.spice:3: a continuation line with no statement before it}

test flatten-missing-file {a model file that is not there fails by name} -body {
    dogwatch::models::flatten [file join $scratch absent.spice] tt
} -returnCodes error -match glob -result {can't read *absent.spice*}

# TRIMMING

test trim-reached {a reached device is kept with its model and one not reached is dropped} -body {
    kept [trimmed "Xone d g s b nokit_nfet w=1\n"]
} -result {subckt nokit_nfet model nokit_n__model.0 model nokit_n__model.1}

test trim-bins {every bin of a reached model is kept, and a model that only shares its prefix is not} -body {
    set names [kept [trimmed "m1 d g s b nokit_n__model w=1 l=1\n"]]
    list [lsearch -all -inline $names nokit_n__model*] [expr {"nokit_n__model_other" in $names}]
} -result {{nokit_n__model.0 nokit_n__model.1} 0}

test trim-params {param and option lines are kept verbatim, whatever the netlist reaches} -body {
    set text [dogwatch::models::text_of [trimmed "* nothing\n"]]
} -result ".param corner_factor=1\n.param\n+ nokit_vto=0.4\n* between continuation lines\n+ nokit_kp=100u\n.option scale=1.0u\n.param nokit_extra=1\n"

test trim-transitive {subckts reached through a kept subckt are kept, names in any case, in the file's order} -body {
    kept [trimmed [take [case cell]]]
} -result {subckt nokit_nfet subckt nokit_pfet subckt nokit_inverter model nokit_n__model.0 model nokit_n__model.1 model nokit_p__model.0}

test trim-local-model {a model defined inside a kept subckt needs no model of the section} -body {
    kept [trimmed "xu d g s b nokit_nfet_unused\n"]
} -result {subckt nokit_nfet_unused}

test trim-own-subckt {a subckt that the netlist defines is not looked for in the models} -body {
    kept [trimmed ".subckt inner a b\nxn a b a b nokit_nfet\n.ends inner\n.subckt outer a b\nxi a b inner\n.ends outer\n"]
} -result {subckt nokit_nfet model nokit_n__model.0 model nokit_n__model.1}

test trim-undefined {a netlist that reaches a device the section lacks fails by name} -body {
    trimmed "xa d g s b nokit_xyz w=1\n"
} -returnCodes error -result {netlist reaches nokit_xyz, which section tt of models_top.spice does not define}

test trim-undefined-inside {a kept subckt that reaches a missing model fails, naming the subckt} -body {
    trimmed "xa d g s b nokit_broken\n"
} -returnCodes error -match glob -result {subckt nokit_broken at *models_devices.spice:21 reaches nokit_absent, which section tt of models_top.spice does not define}

test trim-garbled-netlist {a netlist with an .ends and no .subckt fails by name} -body {
    trimmed "xa d g s b nokit_nfet\n.ends cell\n"
} -returnCodes error -result {netlist:2: .ends without .subckt}

# COMPARISON

test compare-inside {just inside 1e-6 relative passes, the larger value first or second} -body {
    lassign [measurements 1.0 1.00000099] full trimmed
    list [expr {[dogwatch::models::compare $full $trimmed] < 1e-6}] [expr {[dogwatch::models::compare $trimmed $full] < 1e-6}]
} -result {1 1}

test compare-past-larger-first {just past 1e-6 relative fails by name, the larger value first} -body {
    lassign [measurements 1.00000101 1.0] full trimmed
    dogwatch::models::compare $full $trimmed
} -returnCodes error -match glob -result {measurement q1_20 is 1.00000101 with the full models and 1.0 with the trimmed, 1.01e-06 apart*}

test compare-past-larger-second {just past 1e-6 relative fails by name, the larger value second} -body {
    lassign [measurements 1.0 1.00000101] full trimmed
    dogwatch::models::compare $full $trimmed
} -returnCodes error -match glob -result {measurement q1_20 is 1.0 with the full models and 1.00000101 with the trimmed, 1.01e-06 apart*}

test compare-negative {the difference is relative to the larger magnitude, for negative values too} -body {
    lassign [measurements -2.0 -2.0000021] full trimmed
    dogwatch::models::compare $full $trimmed
} -returnCodes error -match glob -result {measurement q1_20 is -2.0 *}

test compare-zero {two zeros are no difference} -body {
    lassign [measurements 0.0 0] full trimmed
    dogwatch::models::compare $full $trimmed
} -result 0.0

test compare-missing-trimmed {a measurement missing from the trimmed run fails} -body {
    lassign [measurements 1.0 1.0] full trimmed
    dogwatch::models::compare $full [dict remove $trimmed charge1]
} -returnCodes error -result {measurement charge1 is missing from the trimmed run}

test compare-missing-full {a measurement missing from the full run fails} -body {
    lassign [measurements 1.0 1.0] full trimmed
    dogwatch::models::compare [dict remove $full q1_20] $trimmed
} -returnCodes error -result {measurement q1_20 is missing from the full run}

test compare-garbled {a measurement that is not a number fails} -body {
    lassign [measurements 1.0 abc] full trimmed
    dogwatch::models::compare $full $trimmed
} -returnCodes error -result {measurement q1_20 is not a number: 'abc'}

# LOGS

test measured-values {the printed values after the DW values line are read} -body {
    dogwatch::models::measured "q1_20 = 1.8\nDW values\nq1_20 = 1.800339301744670e+00\ncharge1 = -1.5e-14\n" {q1_20 charge1} log
} -result {q1_20 1.800339301744670e+00 charge1 -1.5e-14}

test measured-missing {a value missing from the log fails by name} -body {
    dogwatch::models::measured "DW values\nq1_20 = 1.8\n" {q1_20 charge1} log
} -returnCodes error -result {log: no value of charge1}

test measured-garbled {a value that is not a number fails by name} -body {
    dogwatch::models::measured "DW values\nq1_20 = nan\ncharge1 = 1\n" {q1_20 charge1} log
} -returnCodes error -result {log: q1_20 is not a number: 'nan'}

test measured-no-marker {a log without the values line fails} -body {
    dogwatch::models::measured "q1_20 = 1.8\n" {q1_20} log
} -returnCodes error -result {log: no 'DW values' line}

test load-time {the netlist loading time is read, and its absence fails} -body {
    list [dogwatch::models::load_time "Netlist loading time= 3.77483\n" log] \
        [catch {dogwatch::models::load_time "Total analysis time = 1\n" log} message] $message
} -result {3.77483 1 {log: no netlist loading time}}

# DECK

test deck-inputs {each other input falls 2 ns after the one before, at the contour bench's nodes} -body {
    set enable [dogwatch::characterise::cell_config dw_edfxtp_1]
    set deck [dogwatch::models::deck title "* models" [case cell] dw_edfxtp_1 [dict merge $job [dict create ports [dict get $enable ports]]]]
    regexp -all -inline -line {^(?:vd |vside_|xdut).*$} $deck
} -result {{vd d 0 pwl(0 0 0.3n 0 0.35n 1.8 4.3n 1.8 4.35n 0)} {vside_de side_de 0 pwl(0 0 0.3n 0 0.35n 1.8 6.3n 1.8 6.35n 0)} {xdut clk d side_de 0 0 vpwr vpwr q dw_edfxtp_1}}

test deck-no-input {a cell with no input besides its clock fails} -body {
    dogwatch::models::deck title "* models" [case cell] dw_dfxtp_1 [dict merge $job [dict create ports {CLK VGND VNB VPB VPWR Q}]]
} -returnCodes error -result {dw_dfxtp_1 has no input besides its clock}

# KIT MODELS

test sources-kit {the sources of the kit's tt section start at the combined file and reach into libs.ref} -body {
    set files [dogwatch::models::sources tt]
    list [expr {[lindex $files 0] eq [dogwatch::models::combined]}] \
        [llength [lsearch -all $files */libs.tech/combined/continuous/models_fet.spice]] \
        [llength [lsearch -all $files */libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice]]
} -result {1 1 1}

test lines-team {the team's flop is trimmed from the kit's tt section, keeps its devices and passes its check} -body {
    set lines [dogwatch::models::lines dw_dfxtp_1 [file join $checkout cells dw_dfxtp_1.spice] tt_025C_1v80 $corner $job]
    set path [file join $dogwatch::models::folder tt_025C_1v80 dw_dfxtp_1.lib]
    set text [take $path]
    set subckts [lmap name [regexp -all -inline -line {^\.subckt\s+\S+} $text] {lindex $name 1}]
    set check [take [file join $dogwatch::models::folder tt_025C_1v80 dw_dfxtp_1.check]]
    list [expr {$lines eq ".include \"$path\"\n.temp 25"}] \
        [string match "* Generated by dogwatch::models from section tt of *" $text] \
        $subckts [regexp -line {^\.options parser scale=1\.0u} $text] \
        [regexp -line {^\.subckt\s+sky130_fd_pr__nfet_g5v0d10v5\s} $text] \
        [expr {[dict get $check largest_difference] <= 1e-6}] [dict size [dict get $check measurements]] \
        [expr {[lindex [dict get $check load_seconds] 1] < [lindex [dict get $check load_seconds] 0]}]
} -result {1 1 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} 1 0 1 20 1}

test lines-once {a second call with the same netlist and corner returns without running ngspice} -body {
    set check [file join $dogwatch::models::folder tt_025C_1v80 dw_dfxtp_1.check]
    set before [file mtime $check]
    file mtime $check [expr {$before - 100}]
    dogwatch::models::lines dw_dfxtp_1 [file join $checkout cells dw_dfxtp_1.spice] tt_025C_1v80 $corner $job
    expr {[file mtime $check] == $before - 100}
} -result 1

# Two processes that need the same trimmed file at once both get it whole, and its
# check record stays.
test lines-together {two processes trimming one netlist at once both pass their check} -body {
    set folder [file join $::scratch together]
    set script [file join $::scratch together.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $::checkout lib]]
    puts $channel {package require dogwatch}
    puts $channel [list set dogwatch::models::folder $folder]
    puts $channel [list dogwatch::models::lines dw_dfxtp_1 [file join $::checkout cells dw_dfxtp_1.spice] tt_025C_1v80 $::corner $::job]
    close $channel
    set jobs [lmap id {first second} {dict create id $id command [list [info nameofexecutable] $script]}]
    set outcome [dogwatch::pool::run $jobs 2]
    set check [take [file join $folder tt_025C_1v80 dw_dfxtp_1.check]]
    list [dict get $outcome first status] [dict get $outcome second status] [dict get $check largest_difference] \
        [llength [glob -nocomplain -directory [file join $folder tt_025C_1v80] *.new]]
} -result {ok ok 0.0 0}

test check-differs {runs that differ past 1e-6 relative fail, naming a measurement} -body {
    set path [file join $dogwatch::models::folder tt_025C_1v80 dw_dfxtp_1.lib]
    dogwatch::models::check "warmer by 0.01 C" ".include \"$path\"\n.temp 25" ".include \"$path\"\n.temp 25.01" \
        [file join $checkout cells dw_dfxtp_1.spice] dw_dfxtp_1 $job $scratch warmer
} -returnCodes error -match regexp -result {^measurement (q[1-4]_[0-9]+|charge[1-4]) is \S+ with the full models and \S+ with the trimmed, \S+ apart relative, more than 1e-6$}

test lines-undefined {a netlist whose devices the kit's section lacks fails by name before any run} -body {
    dogwatch::models::lines nokit_buffer [case cell] tt_025C_1v80 $corner $job
} -returnCodes error -match glob -result {*models_cell.spice reaches nokit_inverter, which section tt of *sky130.lib.spice does not define}

test lines-missing-netlist {a netlist that is not there fails by name} -body {
    dogwatch::models::lines dw_dfxtp_1 [file join $scratch absent.spice] tt_025C_1v80 $corner $job
} -returnCodes error -match glob -result {can't read *absent.spice*}

test bench-header {the contour bench cuts its file from a signoff header, keeping the header's own lines} -body {
    set header [file join $scratch header.spice]
    put $header [signoff_header tt]
    set folder [file join $scratch bench]
    set line [dogwatch::models::bench_lines $header [file join $checkout cells dw_dfxtp_1.spice] dw_dfxtp_1 $job $folder]
    set text [take [file join $folder dw_dfxtp_1.lib]]
    set check [take [file join $folder dw_dfxtp_1.check]]
    list [expr {$line eq ".include \"[file join $folder dw_dfxtp_1.lib]\""}] \
        [regexp -all -line {^(\.option seed=1 |\.temp 25|\.param vdd=1\.8)$} $text] \
        [regexp -line {^\.subckt\s+sky130_fd_pr__nfet_01v8\s} $text] [regexp -line {^\.subckt\s+sky130_fd_pr__nfet_g5v0d10v5\s} $text] \
        [expr {[dict get $check largest_difference] <= 1e-6}]
} -result {1 3 1 0 1}

test bench-missing-header {a header that is not there fails by name} -body {
    dogwatch::models::bench_lines [file join $scratch absent.spice] [file join $checkout cells dw_dfxtp_1.spice] dw_dfxtp_1 $job $scratch
} -returnCodes error -match glob -result {no readable model header at *absent.spice}

file delete -force $scratch
tcltest::cleanupTests
