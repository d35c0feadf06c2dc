
namespace eval dogwatch::commands {
    variable exit_status 0
    variable usage {usage: dogwatch COMMAND ...
  characterise CELL [-corner NAME] [-j N] [-pushout PCT]
  trace CELL -pin PIN -edges EDGES -clock NS -data NS [-side STATE] [-age AGE] [-corner NAME] [-pushout PCT] [-out FOLDER]
  write CELL [-corner NAME] [-out FOLDER]
  check LIBRARY -contours FILE [-contours FILE ...] [-record FILE ...] [-measured WRITTEN ...] [-between FILE ...] [-report FILE] [-own] [-pushout PCT] [-j N]
  validate -cell CELL [-cell CELL ...] [-corner NAME] [-contours FILE ...] [-j N]
  ages LIBRARY -contours FILE -cases FILE [-report FILE] [-j N]
  path -liberty FILE [-liberty FILE ...] [-corner NAME] [-out FOLDER] [-case FILE]
  verilog CELL [-corner NAME] [-out FOLDER]
  release record CONFIG [CONFIG ...] | release verify [RECORD]
  job FILE WORKER
  pair SEARCHES RAWFILE}
}

proc dogwatch::commands::status {} {
    variable exit_status
    return $exit_status
}

proc dogwatch::commands::usage {{message {}}} {
    variable usage
    set text $usage
    if {$message ne ""} {
        set text "dogwatch: $message\n$usage"
    }
    return -code error -errorcode {DOGWATCH USAGE} $text
}

proc dogwatch::commands::options {arguments spec} {
    set values [dict create]
    set positional {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match -* $word] && ![string is double -strict $word]} {
            set name [string range $word 1 end]
            if {![dict exists $spec $name]} {
                usage "unknown option $word"
            }
            if {[dict get $spec $name] eq "flag"} {
                dict set values $name 1
                continue
            }
            if {[llength $arguments] == 0} {
                usage "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            if {[dict get $spec $name] eq "list"} {
                dict lappend values $name $value
            } else {
                dict set values $name $value
            }
        } else {
            lappend positional $word
        }
    }
    return [list $values $positional]
}

proc dogwatch::commands::option {values name default} {
    if {[dict exists $values $name]} {
        return [dict get $values $name]
    }
    return $default
}

proc dogwatch::commands::workers {values} {
    set workers [option $values j [dogwatch::pool::cores]]
    if {![string is integer -strict $workers] || $workers < 1} {
        usage "-j takes a positive whole number"
    }
    return $workers
}

proc dogwatch::commands::main {argv} {
    set arguments [lassign $argv command]
    switch -- $command {
        characterise {characterise $arguments}
        trace {trace $arguments}
        write {write $arguments}
        check {check $arguments}
        validate {validate $arguments}
        ages {ages $arguments}
        job {job $arguments}
        path {path $arguments}
        verilog {verilog $arguments}
        release {release $arguments}
        pair {pair $arguments}
        default {usage}
    }
}

proc dogwatch::commands::say {text} {
    puts $text
    flush stdout
}

# JOBS

proc dogwatch::commands::run_jobs {jobs workers folder} {
    set script [file join $dogwatch::root bin dogwatch]
    set pool {}
    foreach job $jobs {
        set path [file join $folder jobs [dict get $job id].job]
        dogwatch::characterise::write_dict $path $job
        lappend pool [dict create id [dict get $job id] \
            after [dogwatch::optional $job after] seeds [dogwatch::optional $job seeds] \
            command [list [info nameofexecutable] $script job $path %worker%]]
    }
    return [dogwatch::pool::run $pool $workers dogwatch::commands::progress]
}

proc dogwatch::commands::progress {id status} {
    say "  $id $status"
}

proc dogwatch::commands::job {arguments} {
    if {[llength $arguments] != 2} {
        usage "job takes a job file and a worker number"
    }
    lassign $arguments path worker
    set job [dogwatch::characterise::read_dict $path]
    set folder [file join [dict get $job runs] w$worker]
    switch -- [dict get $job kind] {
        contour {
            dogwatch::characterise::run_contour [dict get $job work] $folder [dict get $job results]
        }
        direct {
            set result [dogwatch::characterise::retry_finer [dict get $job work] $folder [dict get $job id]]
            dogwatch::characterise::write_dict [file join [dict get $job results] [dict get $job id].result] $result
        }
        delay {
            set result [dogwatch::delay::characterise [dict get $job work] $folder]
            dogwatch::characterise::write_dict [file join [dict get $job results] [dict get $job id].result] $result
        }
        default {
            error "$path: unknown job kind '[dict get $job kind]'"
        }
    }
}

# TIGHTNESS PAIR FOR A RUNNING DECK

# Called by a contour deck's shell once its searches are done. It writes the written
# pair and the inward pair as an ngspice raw file, with pairok 0 where the contour has
# no fit, and prints nothing, because its output lands in the deck's log.
proc dogwatch::commands::pair {arguments} {
    if {[llength $arguments] != 2} {
        usage "pair takes a search file and a raw file"
    }
    lassign $arguments source target
    set ok 1
    set points {{0 0} {0 0}}
    if {[catch {
        set searches [dogwatch::spice::records [dogwatch::spice::readfile $source] result $source]
        set summary [dogwatch::characterise::summarise $searches]
        set points [dogwatch::characterise::tight_points [dict get $summary setup] [dict get $summary hold] \
            [dict get $summary guard]]
    }]} {
        set ok 0
        set points {{0 0} {0 0}}
    }
    set lines [list "Title: tightness pair" "Date: none" "Plotname: pair" "Flags: real" \
        "No. Variables: 4" "No. Points: 2" "Variables:" "\t0\tindex\tnotype" "\t1\tpairok\tnotype" \
        "\t2\tpairs\tnotype" "\t3\tpairh\tnotype" "Values:"]
    set index 0
    foreach point $points {
        lassign $point setup hold
        lappend lines " $index\t$index" "\t$ok" "\t[format %.15e $setup]" "\t[format %.15e $hold]" ""
        incr index
    }
    dogwatch::characterise::write_dict $target [join $lines \n]
}

# CHARACTERISE

proc dogwatch::commands::characterise {arguments} {
    lassign [options $arguments {corner value j value pushout value}] values positional
    if {[llength $positional] != 1} {
        usage "characterise takes one cell"
    }
    set name [lindex $positional 0]
    set corner_name [option $values corner tt_025C_1v80]
    set record [dogwatch::characterise::run $name $corner_name [workers $values] [option $values pushout 10]]
    say "record [dict get $record path]"
    set netlist [file rootname [file tail [dict get $record netlist]]]
    set check [dogwatch::characterise::read_dict [file join $dogwatch::models::folder $corner_name $netlist.check]]
    say [format "%s: trimmed models build/models/%s/%s.lib, largest relative difference %.3g, model load %.3f s full and %.3f s trimmed" \
        $name $corner_name $netlist [dict get $check largest_difference] {*}[dict get $check load_seconds]]
    dict with record statistics {
        say [format "%s: %d contour decks, %d probes, %.1f CPU seconds a contour, %.3f a probe, %.0f s wall with %d workers" \
            $name $decks $probes [expr {$contour_cpu_seconds / max(1, $decks)}] \
            [expr {$contour_cpu_seconds / max(1, $probes)}] $wall_seconds $workers]
        say [format "%s: %d searches between grid points in %d decks, %.1f CPU seconds a search" \
            $name $between_searches $between_decks [expr {$between_cpu_seconds / max(1, $between_searches)}]]
        say [format "%s: %d contours took an inserted ray" $name $inserted_contours]
    }
    foreach entry [dict get $record insertions] {
        lassign $entry key angle miss
        say "inserted: $key, the unseen ray at $angle degrees missed the fit by [format %.3f $miss] ps"
    }
    foreach step [dict get $record refinement] {
        set added [dict get $step added]
        say "refinement round [dict get $step round]: [dict get $step searched] pairs between grid points, [dict get $step optimistic] optimistic, added [expr {[llength $added] ? [join [lmap entry $added {join $entry { }}] {, }] : {none}}]"
    }
    foreach step [dict get $record carry_rounds] {
        say "carry round [dict get $step round] of [join [lmap arc [dict get $step arcs] {join $arc { }}] {, }]: [dict get $step searched] pairs between grid points, [dict get $step optimistic] optimistic"
    }
    dict for {group grid} [dict get $record grids] {
        lassign $grid clocks datas
        say "grid of [join $group { }]: [dict get $record clock] slews [join $clocks {, }] ns, [lindex $group 0] slews [join $datas {, }] ns"
    }
    foreach arc [dict get $record constraints] {
        if {[dict get $arc status] ne "written"} {
            say "left out: $name [dict get $arc pin] [dict get $arc timing_type] [dict get $arc kind]: [dict get $arc reason]"
        }
    }
}

# ONE CONTOUR

proc dogwatch::commands::trace {arguments} {
    lassign [options $arguments {corner value pin value edges value side value age value clock value data value pushout value out value}] values positional
    if {[llength $positional] != 1} {
        usage "trace takes one cell"
    }
    foreach key {pin edges clock data} {
        if {![dict exists $values $key]} {
            usage "trace needs -$key"
        }
    }
    foreach key {clock data} {
        if {![string is double -strict [dict get $values $key]] || [dict get $values $key] <= 0} {
            usage "-$key takes a slew in ns"
        }
    }
    set name [lindex $positional 0]
    set corner [option $values corner tt_025C_1v80]
    set side [option $values side none]
    set key [dogwatch::characterise::contour_key [dict get $values pin] [dict get $values edges] \
        [dogwatch::contours::side_dict $side] [dict get $values clock] [dict get $values data]]
    set folder [option $values out [file join $dogwatch::root build trace $corner $name $key]]
    lassign [dogwatch::characterise::trace $name $corner [dict get $values pin] [dict get $values edges] $side \
        [dict get $values clock] [dict get $values data] [option $values pushout 10] $folder [option $values age {}]] key result summary
    say "contour $key: [dict get $result probes] probes, [format %.1f [dict get $result cpu_seconds]] CPU seconds"
    foreach step [dict get $result insertions] {
        say "  ray at [dict get $step angle] degrees joined the traced rays (missed by [format %.3f [dict get $step miss]] ps), new unseen rays at [join [dict get $step unseen] { and }] degrees"
    }
    if {[dict exists $result refused]} {
        say "  no further insertion: [dict get $result refused]"
    }
    foreach {angle miss} [dict get $summary unseen_errors] {
        say "  unseen ray at $angle degrees: [format %.3f $miss] ps from the fit"
    }
    say "worst unseen error [format %.3f [dict get $summary worst_error]] ps, written pair ([format %.2f [dict get $summary setup]], [format %.2f [dict get $summary hold]]) ps"
    say "wrote [file join $folder $key.contour.csv]"
}

# WRITE

proc dogwatch::commands::write {arguments} {
    lassign [options $arguments {corner value out value}] values positional
    if {[llength $positional] != 1} {
        usage "write takes one cell"
    }
    set name [lindex $positional 0]
    set corner [option $values corner tt_025C_1v80]
    set out [option $values out [file join build liberty]]
    set record [dogwatch::characterise::read_dict [dogwatch::characterise::record_path $name $corner]]
    set folder [file join $out $corner]
    set library [dogwatch::writer::library $record [dogwatch::characterise::header_path] [file join $folder $name.lib]]
    dogwatch::contours::write [file join $folder $name.contour.csv] "dogwatch write $name -corner $corner" \
        [dict get $record contour_rows]
    set written [lmap arc [dict get $record constraints] {
        expr {[dict get $arc status] eq "written" ? [list [dict get $arc pin] [dict get $arc edges]] : [continue]}
    }]
    dogwatch::between::write_results [file join $folder $name.between.csv] "dogwatch write $name -corner $corner" \
        [lmap pair [dogwatch::optional $record between] {
            expr {[list [dict get $pair pin] [dict get $pair edges]] in $written ? $pair : [continue]}
        }]
    say "wrote $library"
    set contours [dogwatch::contours::read [file join $folder $name.contour.csv]]
    foreach entry [dogwatch::contours::unseen_by_angle $contours] {
        lassign $entry angle worst count where
        say "unseen error at $angle degrees: worst [format %.3f $worst] ps over $count contours ($where)"
    }
    foreach arc [dict get $record constraints] {
        if {[dict get $arc status] ne "written"} {
            say "left out: $name [dict get $arc pin] [dict get $arc timing_type] [dict get $arc kind]: [dict get $arc reason]"
        }
    }
}

# CHECK

proc dogwatch::commands::check {arguments} {
    variable exit_status
    lassign [options $arguments {contours list report value own flag record list measured list between list pushout value j value}] values positional
    if {[llength $positional] != 1} {
        usage "check takes one Liberty file"
    }
    if {![dict exists $values contours]} {
        usage "check needs -contours"
    }
    set path [lindex $positional 0]

    # a library that dog-watch wrote gives its measurement as a record
    set records [option $values record {}]
    foreach written [option $values measured {}] {
        set record [dogwatch::check::written_record $written [option $values pushout 10]]
        set record_path [file join $dogwatch::root build check measured [dict get $record corner] [dict get $record cell].tcl]
        dogwatch::characterise::write_dict $record_path $record
        lappend records $record_path
    }
    set findings [dogwatch::findings::run $path [dict get $values contours] \
        [option $values pushout 10] [workers $values] $records \
        [option $values report {}] [option $values own 0] [option $values between {}]]
    set count [llength $findings]
    say "$count finding[expr {$count == 1 ? {} : {s}}] in $path"
    foreach finding $findings {
        say "  [dict get $finding rule]: [dict get $finding cell] [dict get $finding text]"
    }
    if {([option $values own 0] && $count > 0) || [llength [dogwatch::findings::uncovered $findings]] > 0} {
        set exit_status 1
    }
}

# VALIDATE

proc dogwatch::commands::validate {arguments} {
    variable exit_status
    lassign [options $arguments {cell list corner value contours list j value}] values positional
    if {![dict exists $values cell] || [llength $positional] > 0} {
        usage "validate takes -cell, once for each cell"
    }
    set cells [dict get $values cell]
    set corner [option $values corner [option [array get ::env] SIGNOFF_CORNER tt_025C_1v80]]
    set paths [option $values contours [lmap cell $cells {file join $dogwatch::root liberty $corner $cell.contour.csv}]]
    if {[llength $paths] != [llength $cells]} {
        usage "validate takes one -contours for each -cell, or none"
    }
    set pairs {}
    foreach cell $cells path $paths {
        lappend pairs $cell $path
    }
    lassign [dogwatch::validate::run_cells $pairs $corner [workers $values]] worst count
    say "worst_error_ps = [format %.3f $worst]"
    say "unseen_points = $count"
}

# WRITTEN PAIRS AT EVERY SIDE-STATE AGE

proc dogwatch::commands::ages {arguments} {
    variable exit_status
    lassign [options $arguments {contours value cases value report value j value}] values positional
    if {[llength $positional] != 1 || ![dict exists $values contours] || ![dict exists $values cases]} {
        usage "ages takes one Liberty file, -contours and -cases"
    }
    set path [lindex $positional 0]
    set bench [dogwatch::ages::bench $path [dict get $values contours] [dict get $values cases] [workers $values] \
        [file join $dogwatch::root build ages bench [file rootname [file tail $path]]]]
    set optimistic 0
    foreach row [dict get $bench rows] {
        say "[dict get $row pin] [dict get $row edges] [dict get $row side] CLK [format %g [dict get $row clock_slew]] ns, [dict get $row pin] [format %g [dict get $row data_slew]] ns, age [dict get $row age]: margin [format %.2f [dict get $row margin]] ps, [dict get $row verdict]"
        if {[dict get $row verdict] ne "safe"} {
            incr optimistic
        }
    }
    if {[dict exists $values report]} {
        dogwatch::between::write_text [dict get $values report] \
            [dogwatch::ages::report $bench "dogwatch ages [file tail $path]"]
    }
    say "$optimistic of [llength [dict get $bench rows]] runs optimistic in $path"
    if {$optimistic > 0} {
        set exit_status 1
    }
}

# TIMED PATH

proc dogwatch::commands::path {arguments} {
    variable exit_status
    lassign [options $arguments {liberty list corner value out value case value}] values positional
    if {![dict exists $values liberty] || [llength $positional] > 0} {
        usage "path takes -liberty"
    }
    set libraries [dict get $values liberty]
    set corner [option $values corner tt_025C_1v80]
    set name [join [lmap library $libraries {file rootname [file tail $library]}] +]
    set folder [option $values out [file join build path $corner $name]]
    set result [dogwatch::path::run $libraries $corner $folder [option $values case {}]]
    set counts [dict get $result mapping counts]
    say "mapped: [join [lmap {cell count} $counts {format {%d %s} $count $cell}] {, }]"
    dict for {kind entry} [dict get $result slacks] {
        say "worst [expr {$kind eq {max} ? {setup} : {hold}}] slack: [dict get $entry slack] ns ([dict get $entry verdict])"
    }
    say "fixed path: [join [lmap point [dict get $result points] {dict get $point pin}] { -> }] ([dict get $result gates] kit gates)"
    say "step times: [join [lmap {stage seconds} [dict get $result stages] {format {%s %.1f s} $stage $seconds}] {, }]"
    set line [format "path %s: OpenSTA %.4f ns, ngspice %.4f ns, error %+.2f%% (limit %.0f%%), %.1f CPU seconds in ngspice" \
        $name [dict get $result sta] [dict get $result spice] [dict get $result error_pct] \
        [dict get $result limit_pct] [dict get $result cpu_seconds]]
    if {[dict get $result pass]} {
        say $line
    } else {
        say "$line FAILED"
        set exit_status 1
    }
}

# VERILOG MODEL

proc dogwatch::commands::verilog {arguments} {
    lassign [options $arguments {corner value out value}] values positional
    if {[llength $positional] != 1} {
        usage "verilog takes one cell"
    }
    set cell [lindex $positional 0]
    set corner [option $values corner tt_025C_1v80]
    set source [file join liberty $corner $cell.lib]
    set text [dogwatch::verilog::model [file join $dogwatch::root $source] $cell $source]
    set folder [option $values out cells]
    file mkdir $folder
    set target [file join $folder $cell.v]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    say "wrote $target"
}

# RELEASE SIGN-OFF

proc dogwatch::commands::release {arguments} {
    variable exit_status
    set arguments [lassign $arguments action]
    set root $dogwatch::root
    switch -- $action {
        record {
            if {[llength $arguments] == 0} {
                usage "release record takes the release configurations"
            }
            set configs [lmap path $arguments {dogwatch::release::project_path $root $path}]
            lassign [dogwatch::release::record $root $configs [file join $root reports signoff.md]] summary ok
            foreach line $summary {
                say $line
            }
            say "wrote reports/signoff.md"
            if {!$ok} {
                say "release record: a verdict other than SIGNOFF PASS or SIGNOFF OPEN was recorded"
                set exit_status 1
            }
        }
        verify {
            if {[llength $arguments] > 1} {
                usage "release verify takes at most one record"
            }
            set path [file join $root reports signoff.md]
            if {[llength $arguments] == 1} {
                set path [file normalize [lindex $arguments 0]]
            }
            lassign [dogwatch::release::verify $root $path] failures passes
            foreach line [expr {[llength $failures] ? $failures : $passes}] {
                say $line
            }
            if {[llength $failures]} {
                say "release verify: FAILED, [llength $failures] line[expr {[llength $failures] == 1 ? {} : {s}}] above"
                set exit_status 1
            }
        }
        default {
            usage "release takes record or verify"
        }
    }
}
