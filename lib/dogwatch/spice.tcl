namespace eval dogwatch::spice {
    variable ngspice ngspice
    variable text_keys {reason cell pin edges}
    variable cpu_seconds 0.0    ;# of the last run, ngspice and what its shell started
    variable ticks {}
}

# TEMPLATES

proc dogwatch::spice::template {name} {
    set path [file join $dogwatch::root decks $name.sp]
    if {![file readable $path]} {
        error "deck template $name not found at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every placeholder must be filled, so a misspelt key cannot leave @NAME@ in a deck.
proc dogwatch::spice::fill {text map} {
    set pairs {}
    dict for {key value} $map {
        lappend pairs "@$key@" $value
    }
    set filled [string map $pairs $text]
    if {[regexp {@[A-Z0-9_]+@} $filled missing]} {
        error "deck placeholder $missing has no value"
    }
    return $filled
}

# Full precision, so PWL times and slews survive the trip into the deck.
proc dogwatch::spice::number {value} {
    if {![string is double -strict $value]} {
        error "not a number: '$value'"
    }
    return [format %.12g $value]
}

# RUNS

proc dogwatch::spice::run {deck folder name} {
    variable ngspice
    file mkdir $folder
    set spinit [open [file join $folder .spiceinit] w]
    puts $spinit "set num_threads=1"
    close $spinit
    set deckpath [file join $folder $name.sp]
    set channel [open $deckpath w]
    puts -nonewline $channel $deck
    close $channel
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set before [children_cpu]
    set status [catch {exec $ngspice -b $name.sp >& $name.log} result]
    variable cpu_seconds [expr {[children_cpu] - $before}]
    cd $here
    if {![file exists $log]} {
        error "$deckpath: ngspice left no log"
    }
    set text [readfile $log]
    check_log $text $log
    if {$status} {
        error "$log: ngspice failed: [lindex [split $result \n] 0]"
    }
    return $text
}

# CPU seconds of every child process that has ended, from the kernel's own count
proc dogwatch::spice::children_cpu {} {
    variable ticks
    if {$ticks eq ""} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks] || $ticks <= 0} {
            error "clock ticks per second unknown: $ticks"
        }
    }
    set text [readfile /proc/self/stat]
    set fields [split [string trim [string range $text [string last ")" $text]+1 end]]]
    lassign [lrange $fields 13 14] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "/proc/self/stat has no child CPU times"
    }
    return [expr {double($user + $system) / $ticks}]
}

proc dogwatch::spice::readfile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A warning or error anywhere in the log fails the deck with the line that caused it.
proc dogwatch::spice::check_log {text source} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "DW *" $line]} {
            continue
        }
        if {[regexp -nocase {warning|error|failed|singular|timestep too small|aborted} $line]} {
            error "$source:$number: [string trim $line]"
        }
    }
}

# LOG RECORDS

# A decimal number as ngspice prints it. string is double alone also takes nan, inf and hex.
proc dogwatch::spice::is_number {value} {
    return [expr {[string is double -strict $value]
        && [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]}]
}

proc dogwatch::spice::records {text tag source} {
    variable text_keys
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "DW $tag *" $line] && $line ne "DW $tag"} {
            continue
        }
        set record [dict create line $number]
        foreach field [lrange [split [string trim $line]] 2 end] {
            if {$field eq ""} {
                continue
            }
            if {![regexp {^([a-z0-9_]+)=(.*)$} $field -> key value]} {
                error "$source:$number: unparsed field '$field'"
            }
            if {$key ni $text_keys && ![is_number $value]} {
                error "$source:$number: $key is not a number: '$value'"
            }
            dict set record $key $value
        }
        lappend found $record
    }
    return $found
}

proc dogwatch::spice::record {text tag source} {
    set found [records $text $tag $source]
    if {[llength $found] != 1} {
        error "$source: expected one 'DW $tag' line, found [llength $found]"
    }
    return [lindex $found 0]
}
