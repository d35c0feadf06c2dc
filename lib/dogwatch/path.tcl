namespace eval dogwatch::path {
    variable limit_pct 10.0         ;# OpenSTA arrival against ngspice, either sign
    variable sdf_agreement 0.001    ;# ns between the arrival before and after reading the SDF
    variable supplies {VPWR vdd VPB vdd VGND 0 VNB 0}
    variable max_step 10e-12        ;# s, transient step limit of the path deck
    variable case_keys {design top sdc clock launch capture edge inputs}
    # Ports and values of each SDF timing check
    variable check_shapes {
        SETUP {2 1} HOLD {2 1} SETUPHOLD {2 2} RECOVERY {2 1} REMOVAL {2 1} RECREM {2 2}
        SKEW {2 1} NOCHANGE {2 2} WIDTH {1 1} PERIOD {1 1}
    }
}

# CASE AND CONSTRAINTS

proc dogwatch::path::load_case {path} {
    variable case_keys
    if {![file readable $path]} {
        error "path case $path not found"
    }
    set interp [interp create -safe]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "$path: $message"
    }
    if {![$interp eval {info exists path}]} {
        interp delete $interp
        error "$path: sets no 'path'"
    }
    set case [$interp eval {set path}]
    interp delete $interp
    if {[catch {dict size $case}]} {
        error "$path: 'path' is not a dictionary"
    }
    foreach key $case_keys {
        if {![dict exists $case $key]} {
            error "$path: no '$key'"
        }
    }
    foreach key [dict keys $case] {
        if {$key ni $case_keys} {
            error "$path: unknown key '$key'"
        }
    }
    foreach end {launch capture} {
        set point [dict get $case $end]
        if {[catch {dict get $point net} net] || [catch {dict get $point sense} sense]
                || [dict size $point] != 2} {
            error "$path: $end needs a net and a sense, and nothing else"
        }
        if {$sense ni {rise fall}} {
            error "$path: $end sense '$sense' is neither rise nor fall"
        }
    }
    set edge [dict get $case edge]
    if {![string is integer -strict $edge] || $edge < 2} {
        error "$path: edge '$edge' is not a clock edge after the first"
    }
    if {[catch {dict size [dict get $case inputs]}]} {
        error "$path: inputs is not a list of ports and values"
    }
    dict for {port values} [dict get $case inputs] {
        if {[llength $values] == 0} {
            error "$path: input $port has no values"
        }
        foreach value $values {
            if {$value ni {0 1}} {
                error "$path: input $port has the value '$value'"
            }
        }
    }
    return $case
}

# The SDC is evaluated with stand-ins for the few commands it may use, so that the
# deck takes its clock, transitions and loads from the very file OpenSTA reads.
proc dogwatch::path::read_sdc {path} {
    if {![file readable $path]} {
        error "SDC $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set interp [interp create -safe]
    $interp eval {
        set constraints [dict create clocks {} ports {}]
        proc positional {rest count command} {
            if {[llength $rest] != $count} {
                error "$command takes $count positional arguments, found [llength $rest]"
            }
            return $rest
        }
        proc get_ports {patterns} {return [list ports $patterns]}
        proc get_clocks {names} {return [list clocks $names]}
        proc sdc_options {arguments flags valued} {
            set options {}
            set rest {}
            while {[llength $arguments] > 0} {
                set arguments [lassign $arguments word]
                if {$word in $flags} {
                    dict set options $word 1
                } elseif {$word in $valued} {
                    if {[llength $arguments] == 0} {
                        error "$word needs a value"
                    }
                    set arguments [lassign $arguments value]
                    dict set options $word $value
                } elseif {[string match -* $word] && ![string is double -strict $word]} {
                    error "unknown option $word"
                } else {
                    lappend rest $word
                }
            }
            return [list $options $rest]
        }
        proc number {value what} {
            if {![string is double -strict $value]} {
                error "$what is not a number: '$value'"
            }
            return $value
        }
        proc objects {value kind} {
            if {[lindex $value 0] ne $kind} {
                error "expected \[get_$kind ...\], found '$value'"
            }
            return [lindex $value 1]
        }
        proc create_clock {args} {
            global constraints
            lassign [sdc_options $args {} {-name -period}] options rest
            if {![dict exists $options -period]} {
                error "create_clock has no -period"
            }
            set ports [objects [lindex [positional $rest 1 create_clock] 0] ports]
            set name [expr {[dict exists $options -name] ? [dict get $options -name] : [lindex $ports 0]}]
            set period [number [dict get $options -period] period]
            if {$period <= 0} {
                error "create_clock has a period of $period"
            }
            dict set constraints clocks $name [dict create period $period ports $ports]
        }
        proc set_clock_transition {args} {
            global constraints
            lassign [sdc_options $args {} {}] options rest
            lassign [positional $rest 2 set_clock_transition] value clocks
            foreach name [objects $clocks clocks] {
                if {![dict exists $constraints clocks $name]} {
                    error "set_clock_transition names unknown clock $name"
                }
                if {[number $value transition] < 0} {
                    error "set_clock_transition is negative: $value"
                }
                dict set constraints clocks $name transition $value
            }
        }
        proc port_value {key args} {
            global constraints
            lassign [sdc_options $args {} {-clock}] options rest
            lassign [positional $rest 2 $key] value ports
            if {[dict exists $options -clock]} {
                set clock [dict get $options -clock]
                if {[lindex $clock 0] eq "clocks"} {
                    set clock [lindex $clock 1 0]
                }
                if {![dict exists $constraints clocks $clock]} {
                    error "$key names unknown clock $clock"
                }
            }
            if {$key in {input_transition load} && [number $value $key] < 0} {
                error "$key is negative: $value"
            }
            foreach pattern [objects $ports ports] {
                dict lappend constraints ports [list $pattern $key [number $value $key]]
            }
        }
        proc set_input_delay {args} {port_value input_delay {*}$args}
        proc set_input_transition {args} {port_value input_transition {*}$args}
        proc set_output_delay {args} {port_value output_delay {*}$args}
        proc set_load {args} {port_value load {*}$args}
    }
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "$path: $message"
    }
    set constraints [$interp eval {set constraints}]
    interp delete $interp
    return $constraints
}

# The constraint on one port bit from the last command that matches it, as in
# OpenSTA. Brackets in an SDC pattern are bus bits, not character sets, and a bus
# name stands for all of its bits.
proc dogwatch::path::port_constraint {constraints port key} {
    set found {}
    set bus [regsub {\[[0-9]+\]$} $port {}]
    foreach setting [dict get $constraints ports] {
        lassign $setting pattern name value
        if {$name ne $key} {
            continue
        }
        set glob [string map {[ \\[ ] \\]} $pattern]
        if {[string match $glob $port] || ($bus ne $port && [string match $glob $bus])} {
            set found $value
        }
    }
    return $found
}

# TOOL LOGS

# Any warning or error from Yosys, ABC or OpenSTA fails the step with its line.
proc dogwatch::path::clean_log {text source} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "DW *" $line]} {
            continue
        }
        if {[regexp -nocase {warning|error} $line]} {
            error "$source:$number: [string trim $line]"
        }
    }
}

proc dogwatch::path::tool {folder name environment command} {
    set log [file join $folder $name.log]

    # ABC hangs where TMPDIR is long and TERM is unset, so both are set for the run.
    lappend environment TMPDIR /tmp
    if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} {
        lappend environment TERM xterm
    }
    set saved {}
    foreach {key value} $environment {
        if {[info exists ::env($key)]} {
            lappend saved $key $::env($key)
        } else {
            lappend saved $key {}
        }
        set ::env($key) $value
    }
    set status [catch {exec {*}$command > $log 2>@1} result]
    foreach {key value} $saved {
        if {$value eq ""} {
            unset -nocomplain ::env($key)
        } else {
            set ::env($key) $value
        }
    }
    if {![file exists $log]} {
        error "$name left no log"
    }
    set text [dogwatch::spice::readfile $log]
    clean_log $text $log
    if {$status} {
        error "$log: $name failed: [lindex [split $result \n] 0]"
    }
    return $text
}

# MAPPING

proc dogwatch::path::map {case libraries kit folder} {
    set mapped [file join $folder mapped.v]
    file delete $mapped
    tool $folder yosys [list \
        DOGWATCH_DESIGN [file join $dogwatch::root [dict get $case design]] \
        DOGWATCH_TOP [dict get $case top] \
        DOGWATCH_LIBERTY $libraries \
        DOGWATCH_KIT_LIB $kit \
        DOGWATCH_MAPPED $mapped] \
        [list yosys -q -l [file join $folder yosys_full.log] -c [file join $dogwatch::root sta map.tcl]]
    set full [file join $folder yosys_full.log]
    if {![file readable $full]} {
        error "Yosys left no log at $full"
    }
    clean_log [dogwatch::spice::readfile $full] $full
    if {![file readable $mapped]} {
        error "Yosys wrote no netlist at $mapped"
    }
    return $mapped
}

# Every instance is a written cell or a kit cell without storage, and written flops are used.
proc dogwatch::path::check_mapping {design written kit_library} {
    set counts [dict create]
    foreach instance [dict get $design instances] {
        dict incr counts [dict get $instance cell]
    }
    set flops 0
    set others {}
    dict for {cell count} $counts {
        if {[string match {$*} $cell]} {
            error "cell $cell is left unmapped ($count instances)"
        }
        if {[dict exists $written $cell]} {
            incr flops $count
        } else {
            lappend others $cell
        }
    }
    if {$flops == 0} {
        error "the mapped netlist uses no written cell ([join [dict keys $written] {, }])"
    }
    foreach cell $others {
        if {![dict exists $kit_library cells $cell]} {
            error "cell $cell is neither written nor in the kit's library"
        }
        foreach storage {ff latch} {
            if {[dict exists $kit_library cells $cell $storage]} {
                error "kit cell $cell with [expr {$storage eq {ff} ? {an} : {a}}] $storage group is used where a written flop exists"
            }
        }
    }
    return [dict create counts $counts written $flops]
}

# TIMING

proc dogwatch::path::timing {case libraries kit mapped folder name sdf mode} {
    set launch [dict get $case launch]
    set capture [dict get $case capture]
    set text [tool $folder $name [list \
        DOGWATCH_LIBERTY $libraries \
        DOGWATCH_KIT_LIB $kit \
        DOGWATCH_MAPPED $mapped \
        DOGWATCH_TOP [dict get $case top] \
        DOGWATCH_SDC [file join $dogwatch::root [dict get $case sdc]] \
        DOGWATCH_LAUNCH [dict get $launch net] \
        DOGWATCH_LAUNCH_SENSE [dict get $launch sense] \
        DOGWATCH_CAPTURE [dict get $capture net] \
        DOGWATCH_CAPTURE_SENSE [dict get $capture sense] \
        DOGWATCH_SDF $sdf \
        DOGWATCH_SDF_MODE $mode] \
        [list sta -no_init -exit [file join $dogwatch::root sta time.tcl]]]
    set source [file join $folder $name.log]
    set checks [capture_checks $text $source]
    return [dict merge [sta_result $text $source] [dict create checks $checks]]
}

# Setup and hold of the fixed path at the capture D, from the DW check lines
proc dogwatch::path::capture_checks {text source} {
    set checks [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "DW check*" $line]} {
            continue
        }
        if {[regexp {^DW check kind=(setup|hold) pin=(\S+) paths=0$} $line -> kind pin]} {
            set entry [dict create pin $pin line $number]
        } elseif {[regexp {^DW check kind=(setup|hold) pin=(\S+) role=(\S+) margin=(\S+) slack=(\S+)$} $line \
                -> kind pin role margin slack]} {
            foreach {name value} [list margin $margin slack $slack] {
                if {![dogwatch::spice::is_number $value]} {
                    error "$source:$number: $kind $name is not a number: '$value'"
                }
            }
            if {$role ne $kind} {
                error "$source:$number: the $kind path to $pin ends at a $role check"
            }
            set entry [dict create pin $pin margin $margin slack $slack \
                verdict [expr {$slack < 0 ? {VIOLATED} : {MET}}] line $number]
        } else {
            error "$source:$number: unparsed check line"
        }
        if {[dict exists $checks $kind]} {
            error "$source:$number: a second $kind check line"
        }
        dict set checks $kind $entry
    }
    foreach kind {setup hold} {
        if {![dict exists $checks $kind]} {
            error "$source: no $kind check line for the capture D pin"
        }
        if {![dict exists $checks $kind slack]} {
            error "$source: the capture D pin [dict get $checks $kind pin] has no $kind check (unconstrained endpoint)"
        }
    }
    return $checks
}

proc dogwatch::path::sta_result {text source} {
    set points {}
    set instances [dict create]
    foreach record [dogwatch::spice::records $text point $source] {
        foreach key {pin cell arrival} {
            if {![dict exists $record $key]} {
                error "$source:[dict get $record line]: path point has no $key"
            }
        }
        lappend points [dict create pin [dict get $record pin] cell [dict get $record cell] \
            arrival [dict get $record arrival]]
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^DW instance name=(\S+) cell=(\S+)/(\S+)$} $line -> name library cell]} {
            dict set instances $name [dict create library $library cell $cell]
        } elseif {[string match "DW instance*" $line]} {
            error "$source:$number: unparsed instance line"
        }
    }
    if {[llength $points] < 2} {
        error "$source: the fixed path has [llength $points] point[expr {[llength $points] == 1 ? {} : {s}}]"
    }
    if {[dict size $instances] == 0} {
        error "$source: no linked instances"
    }
    # OpenSTA reports the worst path of each path group, so the least slack of each
    # kind is taken over all groups.
    set slacks {}
    set kind {}
    foreach line [split $text \n] {
        if {[regexp {^Path Type: (max|min)} $line -> kind]} {
            continue
        }
        if {$kind ne "" && [regexp {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $line -> slack verdict]} {
            if {![dict exists $slacks $kind] || $slack < [dict get $slacks $kind slack]} {
                dict set slacks $kind [dict create slack $slack verdict $verdict]
            }
            set kind {}
        }
    }
    foreach kind {max min} {
        if {![dict exists $slacks $kind]} {
            error "$source: no worst $kind path"
        }
    }
    return [dict create points $points arrival [dict get [lindex $points end] arrival] \
        instances $instances slacks $slacks]
}

# Written cells must link to the written libraries, not to the kit's cells of the same name.
proc dogwatch::path::check_links {timed written} {
    dict for {name instance} [dict get $timed instances] {
        set cell [dict get $instance cell]
        if {[dict exists $written $cell] && [dict get $instance library] ne [dict get $written $cell]} {
            error "instance $name links $cell from [dict get $instance library], not from [dict get $written $cell]"
        }
    }
}

# Kit gates between the launch and the capture flop
proc dogwatch::path::gates {timed written} {
    set seen {}
    foreach point [lrange [dict get $timed points] 1 end-1] {
        set instance [lindex [split [dict get $point pin] /] 0]
        if {[dict exists $written [dict get $point cell]]} {
            error "the fixed path passes through the written cell [dict get $point cell] at $instance"
        }
        if {$instance ni $seen} {
            lappend seen $instance
        }
    }
    return [llength $seen]
}

# SDF TIMING CHECKS

# The SDF as nested nodes, {group children line} or {word text line}
proc dogwatch::path::sdf_tree {text source} {
    set pattern {\(|\)|"(?:[^"\\]|\\.)*"|(?:[^\s()"\\]|\\.)+}
    set stack [list {}]
    set opened {}
    set line 1
    set last 0
    foreach span [regexp -all -inline -indices -- $pattern $text] {
        lassign $span start end
        set gap [string range $text $last [expr {$start - 1}]]
        if {[string trim $gap] ne ""} {
            error "$source:$line: unreadable text '[string range [string trim $gap] 0 19]'"
        }
        incr line [regexp -all {\n} $gap]
        set token [string range $text $start $end]
        if {$token eq "("} {
            lappend stack {}
            lappend opened $line
        } elseif {$token eq ")"} {
            if {[llength $stack] == 1} {
                error "$source:$line: unbalanced ')'"
            }
            set node [list group [lindex $stack end] [lindex $opened end]]
            set stack [lrange $stack 0 end-1]
            set opened [lrange $opened 0 end-1]
            lset stack end end+1 $node
        } else {
            lset stack end end+1 [list word $token $line]
        }
        incr line [regexp -all {\n} $token]
        set last [expr {$end + 1}]
    }
    set tail [string trim [string range $text $last end]]
    if {$tail ne ""} {
        error "$source:$line: unreadable text '[string range $tail 0 19]'"
    }
    if {[llength $stack] > 1} {
        error "$source:[lindex $opened end]: unclosed '('"
    }
    return [lindex $stack 0]
}

proc dogwatch::path::sdf_text {node} {
    lassign $node type content
    if {$type eq "word"} {
        return $content
    }
    return "([join [lmap child $content {sdf_text $child}] { }])"
}

# First word of a group, upper case, or empty
proc dogwatch::path::sdf_head {node} {
    lassign $node type content
    if {$type ne "group" || [llength $content] == 0 || [lindex $content 0 0] ne "word"} {
        return {}
    }
    return [string toupper [lindex $content 0 1]]
}

# Port of a check as a bare name, an edge and a name, or either under COND
proc dogwatch::path::sdf_port {node {conditional 1}} {
    lassign $node type content
    if {$type eq "word"} {
        return [lindex $node 1]
    }
    set head [sdf_head $node]
    if {$head in {POSEDGE NEGEDGE 01 10 0Z Z1 1Z Z0} && [llength $content] == 2
            && [lindex $content 1 0] eq "word"} {
        return [lindex $content 1 1]
    }
    if {$head eq "COND" && $conditional && [llength $content] >= 3} {
        return [sdf_port [lindex $content end] 0]
    }
    return -code error "not a port"
}

# The numbers of a value, a single one or a triple with empty parts allowed
proc dogwatch::path::sdf_value {node} {
    lassign $node type content
    if {$type ne "group" || [llength $content] > 1} {
        return -code error "not a value"
    }
    if {[llength $content] == 0} {
        return {}
    }
    lassign [lindex $content 0] kind text
    set parts [split $text :]
    if {$kind ne "word" || [llength $parts] ni {1 3}} {
        return -code error "not a value"
    }
    set numbers {}
    foreach part $parts {
        if {$part eq "" && [llength $parts] == 3} {
            continue
        }
        if {![dogwatch::spice::is_number $part]} {
            return -code error "not a value"
        }
        lappend numbers $part
    }
    if {[llength $numbers] == 0} {
        return -code error "not a value"
    }
    return $numbers
}

proc dogwatch::path::sdf_entry {node instance source} {
    variable check_shapes
    lassign $node type content line
    if {$type ne "group"} {
        error "$source:$line: TIMINGCHECK of $instance holds the bare word '$content'"
    }
    set check [sdf_head $node]
    if {![dict exists $check_shapes $check]} {
        error "$source:$line: unknown timing check '[sdf_text [lindex $content 0]]' in $instance"
    }
    lassign [dict get $check_shapes $check] port_count value_count
    set fields [lrange $content 1 end]
    if {[llength $fields] < $port_count + $value_count} {
        error "$source:$line: $check entry of $instance has [llength $fields] fields, fewer than its ports and values"
    }
    set ports {}
    set pins {}
    foreach field [lrange $fields 0 [expr {$port_count - 1}]] {
        if {[catch {sdf_port $field} pin]} {
            error "$source:$line: $check entry of $instance: '[sdf_text $field]' is not a port"
        }
        lappend ports [sdf_text $field]
        lappend pins $pin
    }
    set values {}
    set numbers {}
    foreach field [lrange $fields $port_count [expr {$port_count + $value_count - 1}]] {
        if {[catch {sdf_value $field} found]} {
            error "$source:$line: $check entry of $instance: '[sdf_text $field]' is not a value"
        }
        lappend values [sdf_text $field]
        lappend numbers $found
    }
    foreach field [lrange $fields [expr {$port_count + $value_count}] end] {
        if {!($check in {SETUPHOLD RECREM} && [sdf_head $field] in {SCOND CCOND})} {
            error "$source:$line: $check entry of $instance: unexpected '[sdf_text $field]'"
        }
    }
    return [dict create instance $instance check $check ports $ports pins $pins \
        values $values numbers $numbers line $line]
}

# Every entry in the TIMINGCHECK groups of the SDF. None at all fails, and a failure
# says how many entries were read before it.
proc dogwatch::path::sdf_checks {path} {
    if {![file readable $path]} {
        error "SDF $path not found"
    }
    set entries {}
    if {[catch {sdf_entries $path} message]} {
        set count [llength $entries]
        error "$message ($count TIMINGCHECK entr[expr {$count == 1 ? {y} : {ies}}] read before it)"
    }
    if {[llength $entries] == 0} {
        error "$path: no TIMINGCHECK entries"
    }
    return $entries
}

# Appends to the caller's entries, so that a failure leaves the count read
proc dogwatch::path::sdf_entries {path} {
    upvar 1 entries entries
    set tree [sdf_tree [dogwatch::spice::readfile $path] $path]
    if {[llength $tree] != 1 || [sdf_head [lindex $tree 0]] ne "DELAYFILE"} {
        error "$path: not one DELAYFILE group"
    }
    foreach cell [lindex $tree 0 1] {
        if {[sdf_head $cell] ne "CELL"} {
            continue
        }
        set instance {}
        foreach part [lindex $cell 1] {
            switch -- [sdf_head $part] {
                INSTANCE {
                    set names [lmap child [lrange [lindex $part 1] 1 end] {sdf_text $child}]
                    set instance [expr {[llength $names] == 0 ? {top} : [join $names { }]}]
                }
                TIMINGCHECK {
                    if {$instance eq ""} {
                        error "$path:[lindex $part 2]: TIMINGCHECK before the cell's INSTANCE"
                    }
                    foreach entry [lrange [lindex $part 1] 1 end] {
                        lappend entries [sdf_entry $entry $instance $path]
                    }
                }
            }
        }
    }
}

# SETUP and HOLD entries with a negative number in any value. The SDF standard
# (IEEE 1497) allows a negative limit in SETUPHOLD but not in SETUP or HOLD, and some
# simulators refuse one there.
proc dogwatch::path::negative_limits {entries} {
    set found {}
    foreach entry $entries {
        if {[dict get $entry check] ni {SETUP HOLD}} {
            continue
        }
        foreach number [concat {*}[dict get $entry numbers]] {
            if {$number < 0} {
                lappend found $entry
                break
            }
        }
    }
    return $found
}

# Entry counts by check, in name order
proc dogwatch::path::check_counts {entries} {
    set counts [dict create]
    foreach entry $entries {
        dict incr counts [dict get $entry check]
    }
    return [lsort -stride 2 -index 0 $counts]
}

# The SDF must check the capture D for setup and hold, as OpenSTA did.
proc dogwatch::path::sdf_capture {entries pin source} {
    set instance [file dirname $pin]
    set port [file tail $pin]
    foreach check {SETUP HOLD} {
        set found 0
        foreach entry $entries {
            if {[string map {\\ {}} [dict get $entry instance]] eq $instance
                    && [dict get $entry check] in [list $check SETUPHOLD]
                    && [string map {\\ {}} [lindex [dict get $entry pins] 0]] eq $port} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "$source: no $check entry for the capture D pin $pin"
        }
    }
}

# COMPARISON

proc dogwatch::path::compare {sta spice {limit {}}} {
    variable limit_pct
    if {$limit eq ""} {
        set limit $limit_pct
    }
    foreach {name value} [list OpenSTA $sta ngspice $spice] {
        if {![dogwatch::spice::is_number $value]} {
            error "$name arrival is not a number: '$value'"
        }
    }
    if {$spice <= 0} {
        error "ngspice arrival $spice ns is not after the clock edge"
    }
    set error_pct [expr {100.0 * ($sta - $spice) / $spice}]

    # The error is judged at 1e-9 % so that a ratio printed as exactly 10% is not
    # failed by the last bit of a binary fraction.
    set judged [expr {round(abs($error_pct) * 1e9) / 1e9}]
    return [dict create error_pct $error_pct limit_pct $limit pass [expr {$judged <= $limit}]]
}

# DECK

# Full swing time of an SDC transition, by the contour decks' own rule
proc dogwatch::path::ramp {transition conventions sense} {
    set thresholds [dict create \
        lower_$sense [dict get $conventions slew_lower_threshold_pct_$sense] \
        upper_$sense [dict get $conventions slew_upper_threshold_pct_$sense] \
        derate [dict get $conventions slew_derate_from_library]]
    return [dogwatch::contour::ramp $thresholds $transition $sense]
}

# Piecewise-linear points of a port that takes values[k] in cycle k, moving at
# the input delay after each clock edge; times in ns
proc dogwatch::path::input_points {values period delay ramps vdd cycles} {
    set level [lindex $values 0]
    set points [list 0 [expr {$level * $vdd}]]
    for {set cycle 1} {$cycle < $cycles} {incr cycle} {
        set next [lindex $values [expr {min($cycle, [llength $values] - 1)}]]
        if {$next != $level} {
            set ramp [lindex $ramps [expr {$next > $level ? 0 : 1}]]
            set middle [expr {$cycle * $period + $delay}]
            lappend points [expr {$middle - $ramp / 2.0}] [expr {$level * $vdd}] \
                [expr {$middle + $ramp / 2.0}] [expr {$next * $vdd}]
            set level $next
        }
    }
    return $points
}

# Rising edges at whole periods, each crossing the middle of the swing on time
proc dogwatch::path::clock_points {period ramp vdd cycles} {
    set points [list 0 0]
    for {set edge 1} {$edge < $cycles} {incr edge} {
        set rise [expr {$edge * $period}]
        set fall [expr {$rise + $period / 2.0}]
        lappend points [expr {$rise - $ramp / 2.0}] 0 [expr {$rise + $ramp / 2.0}] $vdd \
            [expr {$fall - $ramp / 2.0}] $vdd [expr {$fall + $ramp / 2.0}] 0
    }
    return $points
}

proc dogwatch::path::pwl {name node points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs "[dogwatch::spice::number $time]n [dogwatch::spice::number $value]"
    }
    return "v$name $node 0 pwl([join $pairs { }])"
}

proc dogwatch::path::node {nodes net} {
    if {![dict exists $nodes $net]} {
        error "net $net is not in the netlist"
    }
    return [dict get $nodes $net]
}

proc dogwatch::path::deck {case constraints conventions corner design netlist includes written} {
    variable max_step
    set vdd [dict get $corner vdd]
    set nodes [dict get $netlist nodes]
    set clock [dict get $case clock]
    if {![dict exists $constraints clocks $clock]} {
        error "the SDC has no clock $clock"
    }
    set clock_info [dict get $constraints clocks $clock]
    if {![dict exists $clock_info transition]} {
        error "the SDC sets no transition on clock $clock"
    }
    set scale [expr {[dict get $conventions time_unit] / 1e-9}]
    set period [expr {[dict get $clock_info period] * $scale}]
    set edge [dict get $case edge]
    set cycles [expr {$edge + 1}]

    # Sources
    set sources {}
    # The clock falls with its rising ramp too, because only its rising edges matter.
    set ramp [expr {[ramp [dict get $clock_info transition] $conventions rise] * $scale}]
    lappend sources [pwl clock [node $nodes $clock] [clock_points $period $ramp $vdd $cycles]]
    dict for {port direction} [dict get $design ports] {
        if {$direction ne "input" || $port eq $clock} {
            continue
        }
        if {![dict exists $case inputs $port]} {
            error "the path case gives no values for input $port"
        }
        set delay [port_constraint $constraints $port input_delay]
        set transition [port_constraint $constraints $port input_transition]
        if {$delay eq "" || $transition eq ""} {
            error "the SDC sets no input delay or transition on $port"
        }
        set ramps [list [ramp $transition $conventions rise] [ramp $transition $conventions fall]]
        set points [input_points [dict get $case inputs $port] $period \
            [expr {$delay * $scale}] [lmap value $ramps {expr {$value * $scale}}] $vdd $cycles]
        lappend sources [pwl [dict get $nodes $port] [node $nodes $port] $points]
    }

    # Loads
    set loads {}
    dict for {port direction} [dict get $design ports] {
        if {$direction ne "output"} {
            continue
        }
        set load [port_constraint $constraints $port load]
        if {$load eq ""} {
            error "the SDC sets no load on output $port"
        }
        set unit [dict get $conventions capacitive_load_unit]
        lappend loads "cload_[node $nodes $port] [node $nodes $port] 0 [dogwatch::spice::number [expr {$load * $unit}]]"
    }

    # Measurement window from the start of the launching clock ramp to the next edge
    set launch_time [expr {$edge * $period}]
    set from [expr {($launch_time - $ramp / 2.0) * 1e-9}]
    set to [expr {($launch_time + $period - $ramp / 2.0) * 1e-9}]
    set launch [dict get $case launch]
    set capture [dict get $case capture]
    set capture_d [capture_pin $design [dict get $capture net] $written]
    set fill [dict create \
        TITLE "[dict get $case top], [dict get $launch net] to [dict get $capture net]" \
        MODEL_LINES [dogwatch::characterise::model_lines $corner] \
        INCLUDES [join [lmap path $includes {format {.include "%s"} $path}] \n] \
        VDD [dogwatch::spice::number $vdd] \
        SOURCES [join $sources \n] \
        INSTANCES [join [dict get $netlist lines] \n] \
        LOADS [join $loads \n] \
        STOP [dogwatch::spice::number [expr {$cycles * $period * 1e-9}]] \
        MAX_STEP [dogwatch::spice::number $max_step] \
        FROM [dogwatch::spice::number $from] \
        TO [dogwatch::spice::number $to] \
        CLOCK [node $nodes $clock] \
        LAUNCH [node $nodes [dict get $launch net]] \
        CAPTURE [node $nodes $capture_d] \
        LAUNCH_SENSE [dict get $launch sense] \
        CAPTURE_SENSE [dict get $capture sense] \
        V_CLOCK [threshold $conventions input rise $vdd] \
        V_LAUNCH [threshold $conventions output [dict get $launch sense] $vdd] \
        V_CAPTURE [threshold $conventions input [dict get $capture sense] $vdd]]
    return [dogwatch::spice::fill [dogwatch::spice::template path] $fill]
}

proc dogwatch::path::threshold {conventions kind sense vdd} {
    return [dogwatch::spice::number [expr {[dict get $conventions ${kind}_threshold_pct_$sense] / 100.0 * $vdd}]]
}

# The D net of the flop whose Q drives the capture net
proc dogwatch::path::capture_pin {design net {written {}}} {
    foreach instance [dict get $design instances] {
        set pins [dict get $instance pins]
        if {$written ne "" && ![dict exists $written [dict get $instance cell]]} {
            continue
        }
        if {[dict exists $pins Q] && [dict get $pins Q] eq $net} {
            if {![dict exists $pins D]} {
                error "the flop [dict get $instance name] driving $net has no D pin"
            }
            return [dict get $pins D]
        }
    }
    error "no flop Q drives $net"
}

proc dogwatch::path::spice_result {text source case vdd conventions} {
    set record [dogwatch::spice::record $text path $source]
    foreach key {clock launch delay before after} {
        if {![dict exists $record $key]} {
            error "$source: path record has no $key"
        }
    }
    set sense [dict get $case capture sense]
    set middle [expr {[dict get $conventions input_threshold_pct_$sense] / 100.0 * $vdd}]
    set before [dict get $record before]
    set after [dict get $record after]
    if {($sense eq "rise") != ($before < $middle) || ($sense eq "rise") != ($after > $middle)} {
        error "$source: the capture D pin does not $sense in the launching cycle (from $before V to $after V)"
    }
    if {[dict get $record launch] <= [dict get $record clock]} {
        error "$source: the launch flop switched before its clock edge"
    }
    return [expr {[dict get $record delay] * 1e9}]
}

# RUN

# Wall seconds since the mark, which moves to now
proc dogwatch::path::lap {name} {
    upvar 1 $name mark
    set now [clock milliseconds]
    set seconds [expr {($now - $mark) / 1000.0}]
    set mark $now
    return $seconds
}

proc dogwatch::path::kit_liberty {corner_name} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner_name.lib]
    if {![file readable $path]} {
        error "kit Liberty not found at $path"
    }
    return $path
}

# The kit's Liberty without the cells that the written libraries define. OpenSTA
# merges cells of one name across libraries and warns about every group the written
# cell lacks, so the kit's own flop must not be read beside its written model.
proc dogwatch::path::kit_without {kit cells target} {
    set text [dogwatch::spice::readfile $kit]
    set spans {}
    foreach cell $cells {
        set pattern "^\[ \\t\]*cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\x7b"
        if {![regexp -indices -lineanchor -- $pattern $text where]} {
            continue
        }
        set start [lindex $where 0]
        set end [group_end $text [lindex $where 1] $kit]
        lappend spans [list $start $end]
    }
    foreach span [lsort -integer -decreasing -index 0 $spans] {
        lassign $span start end
        set text [string replace $text $start $end]
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

# Index of the brace that closes the group opened at index open, skipping
# comments and strings
proc dogwatch::path::group_end {text open source} {
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        set character [string index $text $index]
        if {$character eq "\""} {
            set close [string first "\"" $text [expr {$index + 1}]]
            if {$close < 0} {
                error "$source: unterminated string"
            }
            set index $close
        } elseif {$character eq "/" && [string index $text [expr {$index + 1}]] eq "*"} {
            set close [string first "*/" $text [expr {$index + 2}]]
            if {$close < 0} {
                error "$source: unterminated comment"
            }
            set index [expr {$close + 1}]
        } elseif {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return $index
            }
        }
    }
    error "$source: unbalanced group"
}

# Netlists of the written cells from their configuration, the kit gates extracted afresh
proc dogwatch::path::cell_sources {design written folder} {
    set sources [dict create]
    set kit_cells {}
    foreach instance [dict get $design instances] {
        set cell [dict get $instance cell]
        if {[dict exists $sources $cell] || $cell in $kit_cells} {
            continue
        }
        if {[dict exists $written $cell]} {
            dict set sources $cell [dogwatch::characterise::netlist_path [dogwatch::characterise::cell_config $cell]]
        } else {
            lappend kit_cells $cell
        }
    }
    set extracted [file join $folder extracted]
    file delete -force $extracted
    file mkdir $extracted
    # Each run extracts in its own work folder, because signoff refuses a second
    # extraction in the shared one while another runs.
    set work [file join $folder extract_work]
    file delete -force $work
    if {[catch {exec signoff extract [file join $dogwatch::root signoff kit.toml] {*}[lsort $kit_cells] \
            --to $extracted --out $work 2>@1} result]} {
        error "signoff extract failed: [string trim $result]"
    }
    foreach cell $kit_cells {
        set path [file join $extracted $cell.spice]
        if {![file readable $path]} {
            error "signoff extract wrote no netlist for $cell"
        }
        dict set sources $cell $path
    }
    return $sources
}

proc dogwatch::path::run {libraries corner_name folder {case_path {}}} {
    if {$case_path eq ""} {
        set case_path [file join $dogwatch::root tests cases counter_path.tcl]
    }
    set case [load_case $case_path]
    set corner [dogwatch::characterise::corner_config $corner_name]
    set kit [kit_liberty $corner_name]
    set folder [file normalize $folder]
    file mkdir $folder

    # Written cells and their conventions
    set written [dict create]
    set conventions {}
    set normalised {}
    foreach path $libraries {
        set path [file normalize $path]
        lappend normalised $path
        set library [dogwatch::liberty::read $path]
        foreach cell [dict keys [dict get $library cells]] {
            dict set written $cell [dict get $library name]
        }
        if {$conventions eq ""} {
            set conventions [dogwatch::liberty::header_conventions $library]
            dict set conventions capacitive_load_unit [dict get $library header capacitive_load_unit]
            dict set conventions time_unit [dict get $library header time_unit]
        }
    }

    set stages {}
    set started [clock milliseconds]
    set kit_gates [kit_without $kit [dict keys $written] [file join $folder kit_gates.lib]]
    set mapped [map $case $normalised $kit_gates $folder]
    set design [dogwatch::netlist::read_verilog $mapped]
    set others [lsort -unique [lmap instance [dict get $design instances] {
        set cell [dict get $instance cell]
        if {[dict exists $written $cell]} continue
        set cell
    }]]
    set kit_library [dogwatch::liberty::read_cells $kit $others]
    set mapping [check_mapping $design $written $kit_library]
    lappend stages mapping [lap started]

    set sdf [file join $folder [dict get $case top].sdf]
    file delete $sdf
    set timed [timing $case $normalised $kit_gates $mapped $folder sta $sdf write]
    check_links $timed $written
    if {![file readable $sdf]} {
        error "OpenSTA wrote no SDF at $sdf"
    }
    set checks [dict get $timed checks]
    set entries [sdf_checks $sdf]
    sdf_capture $entries [dict get $checks setup pin] $sdf
    set negatives [negative_limits $entries]
    print_checks $checks $conventions $sdf $entries $negatives
    lappend stages timing [lap started]
    set readback [timing $case $normalised $kit_gates $mapped $folder sta_sdf $sdf read]
    variable sdf_agreement
    if {abs([dict get $readback arrival] - [dict get $timed arrival]) > $sdf_agreement} {
        error "the arrival with the SDF, [dict get $readback arrival] ns, is not the one without it, [dict get $timed arrival] ns"
    }
    lappend stages "SDF read-back" [lap started]
    set gate_count [gates $timed $written]
    if {$gate_count < 2} {
        error "the fixed path passes through $gate_count kit gates, fewer than two"
    }

    # Transistor-level run of the whole mapped netlist
    set sources [cell_sources $design $written $folder]
    set outputs [dict create]
    dict for {cell path} $sources {
        if {[dict exists $written $cell]} {
            set pins [dict get [dogwatch::characterise::cell_config $cell] output]
        } else {
            set pins {}
            dict for {pin description} [dict get $kit_library cells $cell pins] {
                if {[dict get $description direction] eq "output"} {
                    lappend pins $pin
                }
            }
        }
        dict set outputs $cell $pins
    }
    variable supplies
    set netlist [dogwatch::netlist::spice $design $sources $supplies $outputs]
    set constraints [read_sdc [file join $dogwatch::root [dict get $case sdc]]]
    set deck [deck $case $constraints $conventions $corner $design $netlist [lsort -unique [dict values $sources]] $written]
    lappend stages "SPICE netlist" [lap started]
    set text [dogwatch::spice::run $deck $folder path]
    set spice [spice_result $text [file join $folder path.log] $case [dict get $corner vdd] $conventions]

    lappend stages ngspice [lap started]
    set sta [expr {[dict get $timed arrival] * [dict get $conventions time_unit] / 1e-9}]
    set verdict [compare $sta $spice]
    return [dict merge $verdict [dict create sta $sta spice $spice \
        gates $gate_count mapping $mapping slacks [dict get $timed slacks] points [dict get $timed points] \
        checks $checks sdf_checks [dict create entries [llength $entries] counts [check_counts $entries] \
        negatives $negatives] cpu_seconds $dogwatch::spice::cpu_seconds stages $stages]]
}

# Printed as soon as they are known, because the command prints the rest of the result
# only after the ngspice run.
proc dogwatch::path::print_checks {checks conventions sdf entries negatives} {
    set scale [expr {[dict get $conventions time_unit] / 1e-9}]
    foreach kind {setup hold} {
        set check [dict get $checks $kind]
        say [format "capture %s check at %s: library %s time %.4f ns, slack %.4f ns (%s)" $kind \
            [dict get $check pin] $kind [expr {[dict get $check margin] * $scale}] \
            [expr {[dict get $check slack] * $scale}] [dict get $check verdict]]
    }
    set counts [lmap {check count} [check_counts $entries] {format {%d %s} $count $check}]
    say "SDF [file tail $sdf]: [llength $entries] TIMINGCHECK entries read ([join $counts {, }]),\
        [llength $negatives] with a negative limit in SETUP or HOLD"
    foreach entry $negatives {
        say "negative [dict get $entry check] limit: [dict get $entry instance] [join [dict get $entry ports] { }]\
            [join [dict get $entry values] { }]"
    }
}

proc dogwatch::path::say {text} {
    puts $text
    flush stdout
}
