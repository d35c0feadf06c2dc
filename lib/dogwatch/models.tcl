namespace eval dogwatch::models {
    variable tolerance 1e-6     ;# relative, full models against trimmed
    variable deepest 50         ;# include levels, to stop a file that includes itself
    variable sections {}        ;# statements and files by path and section, this process
    variable made {}            ;# deck lines by netlist and corner, this process
    variable folder [file join $dogwatch::root build models]
}

proc dogwatch::models::combined {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the device models can't be read"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# READING

# Logical statements of physical lines, each as {first last text}: the indexes of its
# first and last line and its words joined over continuations. Comment and blank lines
# may stand between continuations, so they end no statement.
proc dogwatch::models::statements {lines offset source} {
    set found {}
    set first -1
    set last -1
    set text {}
    set index -1
    foreach line $lines {
        incr index
        set trimmed [string trimleft $line]
        set lead [string index $trimmed 0]
        if {$lead eq "" || $lead eq "*"} {
            continue
        }
        if {$lead eq "+"} {
            if {$first < 0} {
                error "$source:[expr {$offset + $index + 1}]: a continuation line with no statement before it"
            }
            append text " " [uncomment [string range $trimmed 1 end]]
            set last $index
            continue
        }
        if {$first >= 0} {
            lappend found [list $first $last $text]
        }
        set first $index
        set last $index
        set text [uncomment $trimmed]
    }
    if {$first >= 0} {
        lappend found [list $first $last $text]
    }
    return $found
}

# ngspice ends a line at a $ or ; that follows a blank
proc dogwatch::models::uncomment {text} {
    if {[regexp -indices {\s[$;]} $text where]} {
        set text [string range $text 0 [lindex $where 0]]
    }
    return [string trim $text]
}

proc dogwatch::models::words {text} {
    return [regexp -all -inline {\S+} $text]
}

proc dogwatch::models::unquote {word} {
    return [string trim $word "\"'"]
}

# The subckt or model that an X or M statement names: the last word before its
# parameters. Returns {} for any other statement.
proc dogwatch::models::reference {text} {
    set kind [string tolower [string index $text 0]]
    if {$kind ni {x m}} {
        return {}
    }
    set positional {}
    foreach word [words [regsub -all {\s*=\s*} $text =]] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        lappend positional $word
    }
    if {[llength $positional] < 2} {
        return {}
    }
    return [string tolower [lindex $positional end]]
}

proc dogwatch::models::readfile {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The flattened statements of a file, or of one .lib section of it, and every file read.
# Each statement is a dict of kind (subckt, model or other), name, lines (verbatim),
# refs (the names that a subckt's X and M lines reach and that it does not define
# itself), source and line. Include paths are taken from the including file's folder.
proc dogwatch::models::flatten {path {section {}}} {
    variable sections
    set key [list [file normalize $path] [string tolower $section]]
    if {![dict exists $sections $key]} {
        set found {}
        set files {}
        collect $path $section found files 0
        dict set sections $key [dict create statements $found files $files]
    }
    return [dict get $sections $key]
}

proc dogwatch::models::collect {path section foundVar filesVar depth} {
    variable deepest
    upvar 1 $foundVar found $filesVar files
    if {$depth > $deepest} {
        error "$path: includes nest deeper than $deepest levels"
    }
    set path [file normalize $path]
    set lines [split [readfile $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {$path ni $files} {
        lappend files $path
    }
    set offset 0
    if {$section ne ""} {
        lassign [section_range $lines $path $section] start end
        set lines [lrange $lines $start $end]
        set offset $start
    }
    set folder [file dirname $path]
    set parsed [statements $lines $offset $path]
    set count [llength $parsed]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $parsed $i] first last text
        set where "$path:[expr {$offset + $first + 1}]"
        set statement [words $text]
        set command [string tolower [lindex $statement 0]]
        switch -- $command {
            .include - .inc {
                if {[llength $statement] < 2} {
                    error "$where: $command names no file"
                }
                set included [file join $folder [unquote [lindex $statement 1]]]
                if {![file isfile $included] || ![file readable $included]} {
                    error "$where: included file $included is missing or unreadable"
                }
                collect $included {} found files [expr {$depth + 1}]
            }
            .lib {
                if {[llength $statement] >= 3} {
                    set called [file join $folder [unquote [lindex $statement 1]]]
                    if {![file isfile $called] || ![file readable $called]} {
                        error "$where: library file $called is missing or unreadable"
                    }
                    collect $called [lindex $statement 2] found files [expr {$depth + 1}]
                } elseif {$section ne ""} {
                    error "$where: section [lindex $statement 1] opens inside section $section"
                } else {
                    # a section of a whole file is read only where a .lib call names it
                    set i [skip_section $parsed $i $path $offset]
                }
            }
            .endl {
                error "$where: .endl without .lib"
            }
            .ends {
                error "$where: .ends without .subckt"
            }
            .end {
                error "$where: .end inside device models"
            }
            .subckt {
                lassign [block $parsed $i $path $offset] close refs
                lassign [lindex $parsed $close] - end
                lappend found [dict create kind subckt name [string tolower [lindex $statement 1]] \
                    lines [lrange $lines $first $end] refs $refs source $path line [expr {$offset + $first + 1}]]
                set i $close
            }
            .model {
                lappend found [dict create kind model name [string tolower [lindex $statement 1]] \
                    lines [lrange $lines $first $last] refs {} source $path line [expr {$offset + $first + 1}]]
            }
            default {
                set refs [reference $text]
                lappend found [dict create kind other name {} lines [lrange $lines $first $last] \
                    refs $refs source $path line [expr {$offset + $first + 1}]]
            }
        }
    }
}

# First and last line index inside a section, less its .lib and .endl lines
proc dogwatch::models::section_range {lines path section} {
    set start -1
    set index -1
    foreach line $lines {
        incr index
        if {$start < 0} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && [string equal -nocase $name $section]} {
                set start [expr {$index + 1}]
            }
        } elseif {[regexp -nocase {^\s*\.endl\M} $line]} {
            return [list $start [expr {$index - 1}]]
        }
    }
    if {$start < 0} {
        error "$path has no section $section"
    }
    error "section $section of $path has no .endl"
}

proc dogwatch::models::skip_section {parsed i path offset} {
    lassign [lindex $parsed $i] first - text
    for {set j [expr {$i + 1}]} {$j < [llength $parsed]} {incr j} {
        if {[string tolower [lindex [words [lindex $parsed $j 2]] 0]] eq ".endl"} {
            return $j
        }
    }
    error "section [lindex [words $text] 1] of $path has no .endl"
}

# The statement that closes the .subckt at i, and the names its X and M lines reach
# that it does not define itself
proc dogwatch::models::block {parsed i path offset} {
    lassign [lindex $parsed $i] first - text
    set depth 0
    set reached {}
    set local {}
    for {set j $i} {$j < [llength $parsed]} {incr j} {
        set text [lindex $parsed $j 2]
        set words [words $text]
        switch -- [string tolower [lindex $words 0]] {
            .subckt - .model {
                if {$j > $i} {
                    lappend local [string tolower [lindex $words 1]]
                }
                if {[string tolower [lindex $words 0]] eq ".subckt"} {
                    incr depth
                }
            }
            .ends {
                incr depth -1
                if {$depth == 0} {
                    set refs {}
                    foreach name $reached {
                        if {![defines $local $name] && $name ni $refs} {
                            lappend refs $name
                        }
                    }
                    return [list $j $refs]
                }
            }
            default {
                set name [reference $text]
                if {$name ne ""} {
                    lappend reached $name
                }
            }
        }
    }
    error "$path:[expr {$offset + $first + 1}]: .subckt [lindex [words [lindex $parsed $i 2]] 1] has no .ends"
}

# A model name covers its bins NAME.0, NAME.1 ...
proc dogwatch::models::covers {reached name} {
    return [expr {$name eq $reached || ([string first $reached. $name] == 0
        && [string is digit -strict [string range $name [string length $reached]+1 end]])}]
}

proc dogwatch::models::defines {names reached} {
    foreach name $names {
        if {[covers $reached $name]} {
            return 1
        }
    }
    return 0
}

# TRIMMING

# The statements that a netlist needs: every one that is not a subckt or a model, and the
# subckts and models that the netlist reaches through X and M lines, directly or through
# other kept subckts, in their original order. where names the models in a failure,
# as in "section tt of FILE".
proc dogwatch::models::trim {statements netlist_text netlist_name where} {
    set own [read_netlist $netlist_text $netlist_name]
    set defined {}
    foreach statement $own {
        if {[dict get $statement kind] in {subckt model}} {
            lappend defined [dict get $statement name]
        }
    }

    # names by kind
    set subckts [dict create]
    set models [dict create]
    set index 0
    foreach statement $statements {
        set name [dict get $statement name]
        switch -- [dict get $statement kind] {
            subckt {dict lappend subckts $name $index}
            model {
                dict lappend models $name $index
                if {[regexp {^(.*)\.[0-9]+$} $name -> base]} {
                    dict lappend models $base $index
                }
            }
        }
        incr index
    }

    # reach
    set queue {}
    foreach statement $own {
        foreach name [dict get $statement refs] {
            lappend queue [list $name $netlist_name]
        }
    }
    foreach statement $statements {
        if {[dict get $statement kind] eq "other"} {
            foreach name [dict get $statement refs] {
                lappend queue [list $name [reacher $statement $netlist_name]]
            }
        }
    }
    set kept [dict create]
    set seen {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue entry]
        lassign $entry name from
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        if {[defines $defined $name]} {
            continue
        }
        set hits {}
        if {[dict exists $subckts $name]} {
            lappend hits {*}[dict get $subckts $name]
        }
        if {[dict exists $models $name]} {
            lappend hits {*}[dict get $models $name]
        }
        if {[llength $hits] == 0} {
            error "$from reaches $name, which $where does not define"
        }
        foreach index $hits {
            if {[dict exists $kept $index]} {
                continue
            }
            dict set kept $index 1
            set statement [lindex $statements $index]
            foreach next [dict get $statement refs] {
                lappend queue [list $next [reacher $statement $netlist_name]]
            }
        }
    }

    set result {}
    set index 0
    foreach statement $statements {
        if {[dict get $statement kind] eq "other" || [dict exists $kept $index]} {
            lappend result $statement
        }
        incr index
    }
    return $result
}

proc dogwatch::models::reacher {statement netlist_name} {
    if {[dict get $statement source] eq $netlist_name} {
        return $netlist_name
    }
    set what [expr {[dict get $statement kind] eq "subckt" ? "subckt [dict get $statement name]" : "a statement"}]
    return "$what at [dict get $statement source]:[dict get $statement line]"
}

# A netlist's own statements. Its includes are not followed.
proc dogwatch::models::read_netlist {text name} {
    set lines [split $text \n]
    set parsed [statements $lines 0 $name]
    set found {}
    for {set i 0} {$i < [llength $parsed]} {incr i} {
        lassign [lindex $parsed $i] first last text
        set command [string tolower [lindex [words $text] 0]]
        if {$command eq ".subckt"} {
            lassign [block $parsed $i $name 0] close refs
            lappend found [dict create kind subckt name [string tolower [lindex [words $text] 1]] \
                refs $refs source $name line [expr {$first + 1}]]
            set i $close
        } elseif {$command eq ".model"} {
            lappend found [dict create kind model name [string tolower [lindex [words $text] 1]] \
                refs {} source $name line [expr {$first + 1}]]
        } elseif {$command eq ".ends"} {
            error "$name:[expr {$first + 1}]: .ends without .subckt"
        } else {
            lappend found [dict create kind other name {} refs [reference $text] source $name line [expr {$first + 1}]]
        }
    }
    return $found
}

proc dogwatch::models::text_of {statements} {
    set text {}
    foreach statement $statements {
        append text [join [dict get $statement lines] \n] \n
    }
    return $text
}

# Processes that need the same trimmed file at once each write it whole under a name of
# their own and rename it into place, so a reader never sees half a file.
proc dogwatch::models::write {path text} {
    file mkdir [file dirname $path]
    set part $path.[pid].new
    set channel [open $part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $part $path
}

# COMPARISON

# Both runs must measure the same names, and each pair must agree to the tolerance
# relative to the larger magnitude. Returns the largest relative difference.
proc dogwatch::models::compare {full trimmed} {
    variable tolerance
    foreach name [dict keys $full] {
        if {![dict exists $trimmed $name]} {
            error "measurement $name is missing from the trimmed run"
        }
    }
    foreach name [dict keys $trimmed] {
        if {![dict exists $full $name]} {
            error "measurement $name is missing from the full run"
        }
    }
    set largest 0.0
    dict for {name a} $full {
        set b [dict get $trimmed $name]
        foreach value [list $a $b] {
            if {![string is double -strict $value]} {
                error "measurement $name is not a number: '$value'"
            }
        }
        set scale [expr {max(abs($a), abs($b))}]
        set difference [expr {$scale == 0 ? 0.0 : abs($a - $b) / $scale}]
        if {$difference > $tolerance} {
            error "measurement $name is $a with the full models and $b with the trimmed, [format %.3g $difference] apart relative, more than $tolerance"
        }
        set largest [expr {max($largest, $difference)}]
    }
    return $largest
}

# The printed measurements of a models deck, after its DW values line
proc dogwatch::models::measured {text names source} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "DW values"]
    if {$start < 0} {
        error "$source: no 'DW values' line"
    }
    set found [dict create]
    foreach line [lrange $lines $start+1 end] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                error "$source: $name is printed twice"
            }
            if {![dogwatch::spice::is_number $value]} {
                error "$source: $name is not a number: '$value'"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$source: no value of $name"
        }
    }
    return $found
}

proc dogwatch::models::load_time {text source} {
    if {![regexp {Netlist loading time\s*=\s*(\S+)} $text -> seconds] || ![dogwatch::spice::is_number $seconds]} {
        error "$source: no netlist loading time"
    }
    return $seconds
}

# DECK

# Q at four offsets (ps) after each clock edge, and the charge of each period
proc dogwatch::models::names {} {
    set names {}
    foreach edge {1 2 3 4} {
        foreach offset {20 40 80 150} {
            lappend names q${edge}_$offset
        }
        lappend names charge$edge
    }
    return $names
}

# The cell between a clock, its other inputs and a load. The first other input is
# driven as d and the rest as side pins, as the contour bench names them, and the k-th
# (from 0) is high from 0.3 ns to 4.3 + 2k ns.
proc dogwatch::models::deck {title model_lines netlist cell job} {
    set clock [dict get $job clock]
    set output [dict get $job output]
    set supplies [dict get $job supplies]
    set inputs {}
    foreach port [dict get $job ports] {
        if {$port ne $clock && $port ne $output && ![dict exists $supplies $port]} {
            lappend inputs $port
        }
    }
    if {[llength $inputs] == 0} {
        error "$cell has no input besides its clock"
    }
    set side [dict create]
    foreach port [lrange $inputs 1 end] {
        dict set side $port 0
    }
    set instance [dogwatch::contour::instance [dict create cell $cell ports [dict get $job ports] \
        clock $clock data [lindex $inputs 0] output $output supplies $supplies side $side]]
    set vdd [dogwatch::spice::number [dict get $job vdd]]
    set sources {}
    set k 0
    foreach port $inputs {
        set node [expr {$k == 0 ? "d" : "side_[string tolower $port]"}]
        set fall [expr {4.3 + 2 * $k}]
        lappend sources "v$node $node 0 pwl(0 0 0.3n 0 0.35n $vdd ${fall}n $vdd [expr {$fall + 0.05}]n 0)"
        incr k
    }
    set map [dict create TITLE $title MODEL_LINES $model_lines NETLIST $netlist VDD $vdd \
        INPUT_SOURCES [join $sources \n] INSTANCE $instance LOAD [dogwatch::spice::number [dict get $job load]] \
        NAMES [join [names]]]
    return [dogwatch::spice::fill [dogwatch::spice::template models] $map]
}

# Runs the deck with both sets of models and returns the record of the comparison
proc dogwatch::models::check {title full_lines trimmed_lines netlist cell job folder name} {
    set runs {}
    foreach {side lines} [list full $full_lines trimmed $trimmed_lines] {
        set deck [deck "$title, $side models" $lines $netlist $cell $job]
        set text [dogwatch::spice::run $deck $folder $name.$side]
        set source [file join $folder $name.$side.log]
        dict set runs $side [dict create values [measured $text [names] $source] \
            load_seconds [load_time $text $source] cpu_seconds $dogwatch::spice::cpu_seconds]
    }
    set largest [compare [dict get $runs full values] [dict get $runs trimmed values]]
    set values [dict create]
    foreach name [names] {
        dict set values $name [list [dict get $runs full values $name] [dict get $runs trimmed values $name]]
    }
    return [dict create measurements $values largest_difference $largest \
        load_seconds [list [dict get $runs full load_seconds] [dict get $runs trimmed load_seconds]] \
        cpu_seconds [list [dict get $runs full cpu_seconds] [dict get $runs trimmed cpu_seconds]]]
}

proc dogwatch::models::first_lines {what files} {
    set lines [list "* Generated by dogwatch::models from $what, do not edit. Its sources:"]
    foreach path $files {
        lappend lines "*   $path"
    }
    return "[join $lines \n]\n"
}

# Writes the trimmed file and its check record in folder, runs the comparison and
# returns the trimmed file's include line with the extra lines after it. A failed
# comparison removes the record of an earlier run. Another process may cut the same
# file meanwhile, and writes the same text.
proc dogwatch::models::cut {models what netlist cell job folder full_lines extra} {
    set root [file rootname [file tail $netlist]]
    set path [file join $folder $root.lib]
    set record_path [file join $folder $root.check]
    set kept [trim [dict get $models statements] [readfile $netlist] $netlist $what]
    set files [dict get $models files]
    write $path "[first_lines "$what for $netlist" $files][text_of $kept]"
    set trimmed_lines ".include \"$path\"$extra"
    if {[catch {check "$cell, [file tail $path]" $full_lines $trimmed_lines \
            $netlist $cell $job [file join $folder runs [pid]] $root} record]} {
        file delete $record_path
        error "$path: $record"
    }
    dict set record sources $files
    write $record_path "$record\n"
    return $trimmed_lines
}

# ENTRY POINTS

# Deck lines that load the trimmed models of a netlist at a corner from
# build/models/CORNER/NETLIST.lib. They are returned only once a transient of the cell
# gives the same measurements with the full section, and once a process.
proc dogwatch::models::lines {cell netlist corner_name corner job} {
    variable made
    variable folder
    set netlist [file normalize $netlist]
    set key [list lines $netlist $corner_name]
    if {[dict exists $made $key]} {
        return [dict get $made $key]
    }
    set combined [combined]
    set section [dict get $corner process]
    set temp [dict get $corner temp]
    set what "section $section of $combined"
    dict set made $key [cut [flatten $combined $section] $what $netlist $cell $job \
        [file join $folder $corner_name] ".lib \"$combined\" $section\n.temp $temp" "\n.temp $temp"]
    return [dict get $made $key]
}

# The include line for the contour bench under signoff, whose header names the corner
# and its models. The trimmed file is cut from the header, written in folder and
# checked against the header as it stands. The header is read afresh on each new text,
# since signoff may write another corner's header at the same path.
proc dogwatch::models::bench_lines {header netlist cell job folder} {
    variable made
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set folder [file normalize $folder]
    if {![file isfile $header] || ![file readable $header]} {
        error "no readable model header at $header"
    }
    set key [list bench $netlist [readfile $header] $folder]
    if {[dict exists $made $key]} {
        return [dict get $made $key]
    }
    set found {}
    set files {}
    collect $header {} found files 0
    dict set made $key [cut [dict create statements $found files $files] "the header $header" $netlist $cell $job \
        $folder ".include \"$header\"" {}]
    return [dict get $made $key]
}

# Every file that the trimmed files of a section are cut from, the combined file first.
# The files are read afresh, since a record must see the kit as it is now.
proc dogwatch::models::sources {section} {
    set found {}
    set files {}
    collect [combined] $section found files 0
    return $files
}
