namespace eval dogwatch::delay {
    variable tables {cell_rise rise_transition cell_fall fall_transition}
    variable workers 4
    variable time_step 1.0          ;# ps
    variable min_step 2.0           ;# ps
    variable max_step 10.0          ;# ps
    variable step_per_pf 250.0      ;# largest step per pF of load, ps
    variable settle_base 1000.0     ;# clock high time at no load, ps
    variable settle_per_pf 30000.0  ;# ps added per pF of load
    variable tolerance_percent 5.0
    variable tolerance_floor 0.002  ;# ns
    variable max_points 13
    variable capacitance_slew 0.01  ;# ns
    variable capacitance_spacing 2000.0 ;# ps
    variable capacitance_window 1000.0  ;# ps after the ramp
    variable collected
}

# CHARACTERISATION

proc dogwatch::delay::characterise {job folder} {
    variable collected
    variable tables
    foreach key {cell netlist ports supplies clock data output model_lines vdd conventions index_1 index_2} {
        if {![dict exists $job $key]} {
            error "delay job has no $key"
        }
    }
    dogwatch::table::axis index_1 [dict get $job index_1]
    dogwatch::table::axis index_2 [dict get $job index_2]
    set started [clock milliseconds]
    array unset collected
    set collected(round) 0
    set collected(decks) 0
    set collected(nodes) [dict create]
    set collected(capacitance) {}
    set collected(names) {}
    if {[dict exists $job internal_nodes] && [dict get $job internal_nodes]} {
        set collected(names) [internal_nodes [dict get $job netlist] [dict get $job cell]]
        if {[llength $collected(names)] == 0} {
            error "[dict get $job netlist]: [dict get $job cell] has no internal nodes"
        }
    }

    set grid [refine [dict get $job index_1] [dict get $job index_2] {} \
        [list dogwatch::delay::measure_round $job $folder]]

    # TABLES
    set index1 [dict get $grid index_1]
    set index2 [dict get $grid index_2]
    set measured [dict get $grid measured]
    set result [dict create]
    foreach table $tables {
        dict set result tables $table [grid_table $index1 $index2 $measured $table]
    }
    dict set result index_1 $index1
    dict set result index_2 $index2
    dict set result interpolation [dict get $grid interpolation]

    # PINS
    dict set result capacitance [pin_capacitance $collected(capacitance)]
    dict set result capacitance_conditions $collected(capacitance)

    # INTERNAL NODES
    if {[llength $collected(names)] > 0} {
        set slews [dict create]
        dict for {node entry} $collected(nodes) {
            if {[dict get $entry slew] ne ""} {
                dict set slews $node [dict get $entry slew]
            }
        }
        dict set result internal_slews $slews
        dict set result internal_nodes $collected(nodes)
    }
    dict set result runs [dict create decks $collected(decks) rounds $collected(round) \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $result
}

# One refinement round. The capacitance run rides on the first deck of the first round.
proc dogwatch::delay::measure_round {job folder points} {
    variable collected
    variable workers
    incr collected(round)
    set count $workers
    if {[dict exists $job workers]} {
        set count [dict get $job workers]
    }
    set count [expr {min($count, [llength $points])}]
    set decks [dict create]
    set chunks {}
    for {set deck 0} {$deck < $count} {incr deck} {
        lappend chunks {}
    }
    set position 0
    foreach point $points {
        lset chunks [expr {$position % $count}] end+1 $point
        incr position
    }
    set names {}
    foreach chunk $chunks {
        set name round$collected(round)_[llength $names]
        set capacitance [expr {$collected(round) == 1 && [llength $names] == 0}]
        dict set decks $name [deck $job $chunk $collected(names) $capacitance]
        lappend names $name
    }
    set logs [simulate $decks $folder [llength $chunks]]
    incr collected(decks) [llength $chunks]

    set values [dict create]
    foreach name $names chunk $chunks {
        set text [dict get $logs $name]
        set source [file join $folder $name.log]
        set values [dict merge $values [points $text $source $chunk]]
        if {[llength $collected(names)] > 0} {
            merge_nodes [nodes $text $source $chunk $collected(names)]
        }
        if {$collected(round) == 1 && $name eq [lindex $names 0]} {
            set collected(capacitance) [capacitance $text $source $job]
        }
    }
    return $values
}

proc dogwatch::delay::merge_nodes {found} {
    variable collected
    dict for {node entry} $found {
        if {[dict exists $collected(nodes) $node]} {
            set entry [fold [dict get $collected(nodes) $node] $entry]
        }
        dict set collected(nodes) $node $entry
    }
}

# Two summaries of one node as one, keeping the slowest edge and where it was seen
proc dogwatch::delay::fold {kept entry} {
    dict set kept count [expr {[dict get $kept count] + [dict get $entry count]}]
    dict set kept low [expr {min([dict get $kept low], [dict get $entry low])}]
    dict set kept high [expr {max([dict get $kept high], [dict get $entry high])}]
    set slew [dict get $entry slew]
    if {$slew ne "" && ([dict get $kept slew] eq "" || $slew > [dict get $kept slew])} {
        dict set kept slew $slew
        dict set kept point [dict get $entry point]
    }
    return $kept
}

# DECKS

proc dogwatch::delay::thresholds {conventions vdd} {
    set levels [dict create]
    foreach {name key} {
        V_CLOCK input_rise V_OUT_RISE output_rise V_OUT_FALL output_fall
        V_LOWER_RISE lower_rise V_UPPER_RISE upper_rise V_LOWER_FALL lower_fall V_UPPER_FALL upper_fall
    } {
        set percent [dict get $conventions $key]
        if {$percent <= 0 || $percent >= 100} {
            error "threshold $key of $percent% is outside the swing"
        }
        dict set levels $name [expr {$vdd * $percent / 100.0}]
    }
    foreach direction {rise fall} {
        if {[dict get $conventions upper_$direction] <= [dict get $conventions lower_$direction]} {
            error "slew thresholds of the $direction edge are not increasing"
        }
    }

    # Q counts as settled within half the distance from a rail to the nearest Q threshold
    set margin 100.0
    foreach key {output_rise output_fall lower_rise upper_rise lower_fall upper_fall} {
        set percent [dict get $conventions $key]
        set margin [expr {min($margin, $percent, 100.0 - $percent)}]
    }
    dict set levels BAND [expr {$vdd * $margin / 200.0}]
    return $levels
}

proc dogwatch::delay::deck {job points nodes capacitance} {
    variable time_step
    variable min_step
    variable max_step
    variable step_per_pf
    variable settle_base
    variable settle_per_pf
    set conventions [dict get $job conventions]
    set vdd [dict get $job vdd]
    set data_slew [expr {1000.0 * [tcl::mathfunc::min {*}[dict get $job index_1]]}]
    if {[dict exists $job data_slew]} {
        set data_slew [dict get $job data_slew]
    }
    set ramps {}
    set loads {}
    set highs {}
    set steps {}
    foreach point $points {
        lassign $point slew load
        lappend ramps [dogwatch::spice::number [dogwatch::contour::ramp $conventions [expr {1000.0 * $slew}] rise]]
        lappend loads [dogwatch::spice::number [expr {$load * 1e-12}]]
        lappend highs [dogwatch::spice::number [expr {$settle_base + $settle_per_pf * $load}]]
        lappend steps [dogwatch::spice::number [expr {min($max_step, max($min_step, $step_per_pf * $load))}]]
    }

    # ngspice refuses to index a vector of one element, so every list carries a
    # spare copy of its last value
    foreach list {ramps loads highs steps} {
        lappend $list [lindex [set $list] end]
    }
    set lines [list "let npoint = [llength $points]" "compose ramps values $ramps" \
        "compose loads values $loads" "compose highs values $highs" \
        "compose steps values $steps"]
    set title [dict get $job cell]
    if {[dict exists $job title]} {
        set title [dict get $job title]
    }
    append title ", [llength $points] points"
    set map [dict create \
        TITLE $title \
        MODEL_LINES [dict get $job model_lines] \
        NETLIST [file normalize [dict get $job netlist]] \
        VDD [dogwatch::spice::number $vdd] \
        SIDE_SOURCES [dogwatch::contour::side_sources $job] \
        INSTANCE [dogwatch::contour::instance $job] \
        DERATE [dogwatch::spice::number [dict get $conventions derate]] \
        T_DATA [dogwatch::spice::number [dogwatch::contour::ramp $conventions $data_slew rise]] \
        T_STEP [dogwatch::spice::number $time_step] \
        T_MIN [dogwatch::spice::number $min_step] \
        POINTS [join $lines \n] \
        NODE_COUNT [llength $nodes] \
        NODES [expr {[llength $nodes] > 0 ? [string tolower [join $nodes]] : "none"}]]
    dict for {key value} [thresholds $conventions $vdd] {
        dict set map $key [dogwatch::spice::number $value]
    }
    if {$capacitance} {
        set plan [capacitance_plan $job]
        if {[dict get $plan sources] ne ""} {
            dict set map SIDE_SOURCES [dict get $plan sources]
        }
        dict set map CAP_COUNT [llength [dict get $plan events]]
        dict set map CAP_WAVES [dict get $plan waves]
        dict set map CAP_MEASURES [dict get $plan measures]
    } else {
        dict set map CAP_COUNT 0
        dict set map CAP_WAVES ""
        dict set map CAP_MEASURES ""
    }
    return [dogwatch::spice::fill [dogwatch::spice::template delay] $map]
}

# Measured edges hold the other inputs and Q at a steady level. The first clock edge
# and the later preparation edges only set up that state.
proc dogwatch::delay::capacitance_plan {job} {
    variable capacitance_slew
    variable capacitance_spacing
    variable capacitance_window
    set conventions [dict get $job conventions]
    set vdd [dict get $job vdd]
    set sequence {
        clock rise {}   clock fall d0   data rise clk0  data fall clk0
        clock rise d0   data rise clk1  data fall clk1  data rise {}
        clock fall {}   clock rise {}   clock fall d1   clock rise d1
    }
    set sides [side_inputs $job]
    dict for {pin level} $sides {
        lappend sequence {*}[side_sequence $pin $level]
    }

    set level [dict create clock 0.0 data 0.0]
    set waves [dict create clock {0 0} data {0 0}]
    set sources [dict create clock vclk data vdata]
    dict for {pin side} $sides {
        set steady [expr {$side ? $vdd : 0.0}]
        dict set level $pin $steady
        dict set waves $pin [list 0 $steady]
        dict set sources $pin vside_[string tolower $pin]
    }
    set events {}
    set edges {}
    set measures {}
    set seen [dict create]
    set time 200.0
    foreach {role direction condition} $sequence {
        set ramp [dogwatch::contour::ramp $conventions [expr {1000.0 * $capacitance_slew}] $direction]
        set target [expr {$direction eq "rise" ? $vdd : 0.0}]
        dict lappend waves $role [expr {$time * 1e-12}] [dict get $level $role] \
            [expr {($time + $ramp) * 1e-12}] $target
        dict set level $role $target
        set pin [expr {$role in {clock data} ? [dict get $job $role] : $role}]
        lappend edges [list $pin $direction $condition]
        if {$condition ne ""} {
            if {[dict exists $seen $pin $condition $direction]} {
                error "capacitance plan measures $pin $direction with $condition twice"
            }
            dict set seen $pin $condition $direction 1
            set number [llength $events]
            set from [expr {($time - 1.0) * 1e-12}]
            set to [expr {($time + $ramp + $capacitance_window) * 1e-12}]
            lappend measures \
                "  meas tran capq$number integ i([dict get $sources $role]) from=[dogwatch::spice::number $from] to=[dogwatch::spice::number $to]" \
                "  let capf$number = capq$number * 1e15" \
                "  echo \"DW cap j=$number charge=\$&capf$number\""
            lappend events [list $pin $direction $condition]
        }
        set time [expr {$time + $capacitance_spacing}]
    }

    # The side sources take their edges for this run only and return to their
    # steady level, which the delay points of the same deck need.
    set lines {}
    set restore {}
    set names [list clock capclk data capdat]
    foreach pin [dict keys $sides] {
        lappend names $pin capside_[string tolower $pin]
    }
    foreach {role name} $names {
        set values {}
        foreach value [dict get $waves $role] {
            lappend values [dogwatch::spice::number $value]
        }
        lappend lines "  compose $name values $values"
    }
    dict for {pin side} $sides {
        set node [string tolower $pin]
        set steady [dogwatch::spice::number [expr {$side ? $vdd : 0.0}]]
        lappend lines "  compose keep_$node values 0 $steady 1 $steady" "  alter @vside_$node\[pwl\] = capside_$node"
        lappend restore "  alter @vside_$node\[pwl\] = keep_$node"
    }
    lappend lines "  let capstop = [dogwatch::spice::number [expr {$time * 1e-12}]]" \
        "  let capload = [dogwatch::spice::number [expr {[lindex [dict get $job index_2] 0] * 1e-12}]]"
    return [dict create events $events edges $edges waves [join $lines \n] \
        measures [join [concat $measures $restore] \n] sources [side_pwl $job $sides]]
}

# Inputs other than the clock and the data pin, with the level they hold while the
# clock and data pin are measured and at every delay point
proc dogwatch::delay::side_inputs {job} {
    set side {}
    if {[dict exists $job side]} {
        set side [dict get $job side]
    }
    set fixed [list [dict get $job clock] [dict get $job data] [dict get $job output]]
    set inputs [dict create]
    foreach port [dict get $job ports] {
        if {$port in $fixed || [dict exists [dict get $job supplies] $port]} {
            continue
        }
        if {![dict exists $side $port]} {
            error "input $port of [dict get $job cell] has no side level, so its capacitance cannot be measured"
        }
        set level [dict get $side $port]
        if {$level ni {0 1}} {
            error "side level of $port is '$level', not 0 or 1"
        }
        dict set inputs $port $level
    }
    dict for {pin level} $side {
        if {![dict exists $inputs $pin]} {
            error "side pin $pin is not an input of [dict get $job cell]"
        }
    }
    return $inputs
}

# Edges of one side pin, which holds the level that takes D (the select level)
# everywhere else. It starts and ends with the clock high, D high and Q high.
# The side pin is measured at both clock levels and both levels of D and Q, and
# then the clock and D are measured once more with the side pin at its other level.
proc dogwatch::delay::side_sequence {pin level} {
    set away [expr {$level ? "fall" : "rise"}]
    set back [expr {$level ? "rise" : "fall"}]
    set other "-[string tolower $pin][expr {1 - $level}]"
    set sequence {}
    foreach {setup condition} {
        {clock fall}    clk0-d1-q1
        {data fall}     clk0-d0-q1
        {clock rise}    clk1-d0-q0
        {data rise}     clk1-d1-q0
        {clock fall}    clk0-d1-q0
        {data fall}     clk0-d0-q0
        {data rise clock rise} clk1-d1-q1
        {data fall}     clk1-d0-q1
    } {
        foreach {role direction} $setup {
            lappend sequence $role $direction {}
        }
        lappend sequence $pin $away $condition $pin $back $condition
    }
    lappend sequence $pin $away {} clock fall {} \
        data rise clk0$other data fall clk0$other clock rise d0$other \
        data rise clk1$other data fall clk1$other clock fall d0$other \
        data rise {} clock rise d1$other clock fall d1$other \
        $pin $back {} clock rise {}
    return $sequence
}

# Side sources of the capacitance deck, which start at their steady level
proc dogwatch::delay::side_pwl {job sides} {
    set lines {}
    dict for {pin level} $sides {
        set node side_[string tolower $pin]
        set steady [dogwatch::spice::number [expr {$level ? [dict get $job vdd] : 0.0}]]
        lappend lines "v$node $node 0 pwl(0 $steady 1 $steady)"
    }
    return [join $lines \n]
}

# OUTPUT LIMITS

# max_capacitance from the tables and its confirm run. A failure is kept in the
# record as the reason, so that the writer refuses the cell by name and the
# contours of the same characterisation are not lost.
proc dogwatch::delay::output_limits {job tables header folder} {
    set limits [dict create max_capacitance {} max_transition {} confirm {}]
    if {[catch {
        if {![dict exists $header default_max_transition]} {
            error "header has no default_max_transition"
        }
        set limit [dict get $header default_max_transition]
        dict set limits max_transition $limit
        set found [dogwatch::writer::max_load $tables $limit]
        dict set limits max_capacitance [dict get $found load]
        dict set limits confirm [confirm $job $found $folder]
    } message]} {
        dict set limits confirm [dict create error $message]
    }
    return $limits
}

# One transient at the load found, at the slew and edge where the interpolated
# transition is worst there
proc dogwatch::delay::confirm {job found folder} {
    foreach key {load slew edge value reached} {
        if {![dict exists $found $key]} {
            error "max_capacitance search gave no $key"
        }
    }
    set point [list [dict get $found slew] [dict get $found load]]
    set edge [dict get $found edge]
    dict set job title "[dict get $job cell] confirm of max_capacitance"
    set logs [simulate [dict create confirm [deck $job [list $point] {} 0]] $folder 1]
    set log [file join $folder confirm.log]
    set values [points [dict get $logs confirm] $log [list $point]]
    return [dict create slew [dict get $found slew] load [dict get $found load] edge $edge \
        reached [dict get $found reached] interpolated [format %.9g [dict get $found value]] \
        measured [dict get $values [key {*}$point] ${edge}_transition] log $log]
}

# RUNS

# Decks run side by side in one folder, at most the worker count at a time
proc dogwatch::delay::simulate {decks folder workers} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set jobs {}
    dict for {name text} $decks {
        set channel [open [file join $folder $name.sp] w]
        puts -nonewline $channel $text
        close $channel
        lappend jobs [dict create id $name after {} command [list $dogwatch::spice::ngspice -b $name.sp]]
    }
    set here [pwd]
    cd $folder
    try {
        set outcome [dogwatch::pool::run $jobs $workers]
    } finally {
        cd $here
    }
    set logs [dict create]
    dict for {name entry} $outcome {
        set log [file join $folder $name.log]
        set channel [open $log w]
        puts -nonewline $channel [dict get $entry output]
        close $channel
        dogwatch::spice::check_log [dict get $entry output] $log
        if {[dict get $entry status] ne "ok"} {
            error "$log: ngspice failed"
        }
        dict set logs $name [dict get $entry output]
    }
    return $logs
}

# LOG RESULTS

proc dogwatch::delay::key {slew load} {
    return [list [format %.12g $slew] [format %.12g $load]]
}

proc dogwatch::delay::describe {point} {
    lassign $point slew load
    return "CLK slew [format %.6g $slew] ns, load [format %.6g $load] pF"
}

proc dogwatch::delay::record_index {record source count} {
    set index [dict get $record i]
    if {$index != round($index) || $index < 0 || $index >= $count} {
        error "$source:[dict get $record line]: point index $index is out of range"
    }
    return [expr {int(round($index))}]
}

# Values in ns by point key. Every point needs exactly one complete line.
proc dogwatch::delay::points {text source points} {
    variable tables
    set finished [dogwatch::spice::record $text end $source]
    if {[dict get $finished points] != [llength $points]} {
        error "$source: deck ended after [dict get $finished points] of [llength $points] points"
    }
    set misses [dict create]
    foreach record [dogwatch::spice::records $text miss $source] {
        set index [record_index $record $source [llength $points]]
        if {![dict exists $misses $index]} {
            dict set misses $index $record
        }
    }
    set found [dict create]
    foreach record [dogwatch::spice::records $text point $source] {
        set index [record_index $record $source [llength $points]]
        if {[dict exists $found $index]} {
            error "$source:[dict get $record line]: second result for [describe [lindex $points $index]]"
        }
        dict set found $index $record
    }
    set values [dict create]
    set index 0
    foreach point $points {
        if {[dict exists $misses $index]} {
            set miss [dict get $misses $index]
            set edge [expr {[dict get $miss rise] ? "rise" : "fall"}]
            error "$source: no settled Q $edge at [describe $point]\
                (Q from [dict get $miss start] V to [dict get $miss end] V)"
        }
        if {![dict exists $found $index]} {
            error "$source: no result for [describe $point]"
        }
        set record [dict get $found $index]
        set entry [dict create]
        foreach table $tables {
            if {![dict exists $record $table]} {
                error "$source:[dict get $record line]: no $table for [describe $point]"
            }
            dict set entry $table [format %.9g [expr {[dict get $record $table] / 1000.0}]]
        }
        foreach table {rise_transition fall_transition} {
            if {[dict get $entry $table] <= 0} {
                error "$source:[dict get $record line]: $table of [dict get $entry $table] ns at [describe $point]"
            }
        }
        dict set values [key {*}$point] $entry
        incr index
    }
    return $values
}

# Slowest full transition of every internal node over the points of one deck, in ns
proc dogwatch::delay::nodes {text source points names} {
    set found [dict create]
    foreach record [dogwatch::spice::records $text node $source] {
        set index [record_index $record $source [llength $points]]
        set number [dict get $record n]
        if {$number != round($number) || $number < 0 || $number >= [llength $names]} {
            error "$source:[dict get $record line]: node number $number is out of range"
        }
        dict set found $index [expr {int(round($number))}] $record
    }
    set result [dict create]
    set index 0
    foreach point $points {
        set number 0
        foreach name $names {
            if {![dict exists $found $index $number]} {
                error "$source: no record of node $name at [describe $point]"
            }
            set record [dict get $found $index $number]
            set slew ""
            if {[dict get $record count] > 0} {
                set slew [format %.9g [expr {[dict get $record slew] / 1000.0}]]
            }
            set entry [dict create slew $slew point $point count [dict get $record count] \
                low [dict get $record low] high [dict get $record high]]
            if {[dict exists $result $name]} {
                set entry [fold [dict get $result $name] $entry]
            }
            dict set result $name $entry
            incr number
        }
        incr index
    }
    return $result
}

# Charge over swing of every measured edge, in pF
proc dogwatch::delay::capacitance {text source job} {
    set events [dict get [capacitance_plan $job] events]
    set found [dict create]
    foreach record [dogwatch::spice::records $text cap $source] {
        if {![dict exists $record j]} {
            error "$source:[dict get $record line]: charge without its number"
        }
        set number [dict get $record j]
        if {$number != round($number) || $number < 0 || $number >= [llength $events]} {
            error "$source:[dict get $record line]: charge number $number is out of range"
        }
        set number [expr {int(round($number))}]
        if {[dict exists $found $number]} {
            error "$source:[dict get $record line]: second charge for number $number"
        }
        dict set found $number $record
    }
    set vdd [dict get $job vdd]
    set result [dict create]
    set number 0
    foreach event $events {
        lassign $event pin direction condition
        if {![dict exists $found $number] || ![dict exists $found $number charge]} {
            error "$source: no charge for $pin $direction with $condition"
        }
        set charge [dict get $found $number charge]
        dict set result $pin $condition $direction [format %.9g [expr {abs($charge) / $vdd / 1000.0}]]
        incr number
    }
    return $result
}

# The larger value over the conditions of each pin, as the analyser sees one value
proc dogwatch::delay::pin_capacitance {conditions} {
    set pins [dict create]
    dict for {pin by_condition} $conditions {
        foreach direction {rise fall} {
            set largest {}
            dict for {condition values} $by_condition {
                lappend largest [dict get $values $direction]
            }
            dict set pins $pin $direction [tcl::mathfunc::max {*}$largest]
        }
        dict set pins $pin capacitance [expr {([dict get $pins $pin rise] + [dict get $pins $pin fall]) / 2.0}]
    }
    return $pins
}

# NETLIST

# Nodes of the cell's own subcircuit that are not ports. Devices inside nested
# subcircuit definitions are skipped.
proc dogwatch::delay::internal_nodes {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set depth 0
    set ports {}
    set nodes {}
    set seen [dict create]
    foreach line $lines {
        regsub {[;$].*$} $line {} line
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                incr depth
            } elseif {[string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports [string tolower $word]
                    }
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$depth > 0} {
                incr depth -1
            } elseif {$inside} {
                break
            }
            continue
        }
        if {!$inside || $depth > 0 || [string match .* $first]} {
            continue
        }
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        switch -- [string index $first 0] {
            x { set terminals [lrange $positional 0 end-1] }
            m { set terminals [lrange $positional 0 3] }
            c - r - l - d - v - i - f - h { set terminals [lrange $positional 0 1] }
            e - g { set terminals [lrange $positional 0 3] }
            default {
                error "$path: element '[lindex $words 0]' of $cell is not supported by the node scan"
            }
        }
        foreach node $terminals {
            set folded [string tolower $node]
            if {$folded in $ports || $folded in {0 gnd} || [dict exists $seen $folded]} {
                continue
            }
            dict set seen $folded 1
            lappend nodes $node
        }
    }
    if {!$inside} {
        error "$path: no subcircuit $cell"
    }
    return $nodes
}

# GRID REFINEMENT

proc dogwatch::delay::grid_table {index1 index2 measured table} {
    set rows {}
    foreach slew $index1 {
        set row {}
        foreach load $index2 {
            lappend row [dict get $measured [key $slew $load] $table]
        }
        lappend rows $row
    }
    set result [dict create index_1 $index1 index_2 $index2 values $rows]
    dogwatch::table::check $result
    return $result
}

# Middles of every interval on both axes and the centres of the cells, as
# {slew load kind} with kind slew, load or centre after the middle it holds
proc dogwatch::delay::checks {index1 index2} {
    return [dogwatch::table::interval_points $index1 $index2 {slew load centre}]
}

proc dogwatch::delay::bound {value} {
    variable tolerance_percent
    variable tolerance_floor
    return [expr {max($tolerance_percent / 100.0 * abs($value), $tolerance_floor)}]
}

# Every check point of every table against bilinear interpolation of the grid
proc dogwatch::delay::misses {index1 index2 measured} {
    variable tables
    set result {}
    set grids [dict create]
    foreach table $tables {
        dict set grids $table [grid_table $index1 $index2 $measured $table]
    }
    foreach check [checks $index1 $index2] {
        lassign $check slew load kind
        foreach table $tables {
            set value [dict get $measured [key $slew $load] $table]
            set estimate [dogwatch::table::lookup [dict get $grids $table] $slew $load]
            set miss [expr {abs($value - $estimate)}]
            lappend result [dict create table $table slew $slew load $load kind $kind \
                measured $value interpolated $estimate miss $miss \
                percent [expr {100.0 * $miss / max(abs($value), 1e-12)}] \
                excess [expr {$miss / [bound $value]}]]
        }
    }
    return $result
}

# Largest miss in ns and largest miss in percent, each with its table and point
proc dogwatch::delay::worst {misses} {
    set by_time {}
    set by_percent {}
    foreach miss $misses {
        dict set miss miss_ps [expr {1000.0 * [dict get $miss miss]}]
        if {$by_time eq "" || [dict get $miss miss] > [dict get $by_time miss]} {
            set by_time $miss
        }
        if {$by_percent eq "" || [dict get $miss percent] > [dict get $by_percent percent]} {
            set by_percent $miss
        }
    }
    return [dict create time $by_time percent $by_percent]
}

proc dogwatch::delay::describe_miss {miss} {
    return "[dict get $miss table] at [describe [list [dict get $miss slew] [dict get $miss load]]]\
        misses interpolation by [format %.3f [expr {1000.0 * [dict get $miss miss]}]] ps\
        ([format %.2f [dict get $miss percent]]%)"
}

# Linear interpolation along the other axis between the two measured edge middles
# of a cell, which is what the centre becomes once its middle is inserted
proc dogwatch::delay::centre_residual {miss axis index1 index2 measured} {
    set slew [dict get $miss slew]
    set load [dict get $miss load]
    set table [dict get $miss table]
    if {$axis eq "slew"} {
        set position [lsearch -sorted -real -bisect $index2 $load]
        set lower [lindex $index2 $position]
        set upper [lindex $index2 $position+1]
        set left [dict get $measured [key $slew $lower] $table]
        set right [dict get $measured [key $slew $upper] $table]
        set fraction [expr {($load - $lower) / ($upper - $lower)}]
    } else {
        set position [lsearch -sorted -real -bisect $index1 $slew]
        set lower [lindex $index1 $position]
        set upper [lindex $index1 $position+1]
        set left [dict get $measured [key $lower $load] $table]
        set right [dict get $measured [key $upper $load] $table]
        set fraction [expr {($slew - $lower) / ($upper - $lower)}]
    }
    set estimate [expr {$left + $fraction * ($right - $left)}]
    return [expr {abs([dict get $miss measured] - $estimate) / [bound [dict get $miss measured]]}]
}

# Measures the grid and its check points, inserting the middles that miss until every
# check point holds. The measure command takes a list of {slew load} points and
# returns their values by key.
proc dogwatch::delay::refine {index1 index2 measured measure} {
    variable max_points
    set rounds 0
    set inserted_1 {}
    set inserted_2 {}
    while 1 {
        set wanted {}
        set keys [dict create]
        foreach slew $index1 {
            foreach load $index2 {
                lappend wanted [list $slew $load]
            }
        }
        foreach check [checks $index1 $index2] {
            lappend wanted [lrange $check 0 1]
        }
        set missing {}
        foreach point $wanted {
            set name [key {*}$point]
            if {![dict exists $measured $name] && ![dict exists $keys $name]} {
                dict set keys $name 1
                lappend missing $point
            }
        }
        if {[llength $missing] > 0} {
            incr rounds
            set values [{*}$measure $missing]
            foreach point $missing {
                set name [key {*}$point]
                if {![dict exists $values $name]} {
                    error "no values returned for [describe $point]"
                }
                dict set measured $name [dict get $values $name]
            }
        }

        set misses [misses $index1 $index2 $measured]
        set failing {}
        foreach miss $misses {
            if {[dict get $miss excess] > 1.0} {
                lappend failing $miss
            }
        }
        if {[llength $failing] == 0} {
            return [dict create index_1 $index1 index_2 $index2 measured $measured \
                interpolation [dict merge [worst $misses] [dict create rounds $rounds \
                    inserted_1 $inserted_1 inserted_2 $inserted_2 checks [llength [checks $index1 $index2]]]]]
        }

        # Candidate middles, each with the largest excess that asks for it
        set candidates [dict create slew {} load {}]
        set blame [dict create]
        foreach miss $failing {
            if {[dict get $miss kind] ne "centre"} {
                want candidates blame [dict get $miss kind] $miss
            }
        }
        foreach miss $failing {
            if {[dict get $miss kind] ne "centre"} {
                continue
            }
            set along_slew [centre_residual $miss slew $index1 $index2 $measured]
            set along_load [centre_residual $miss load $index1 $index2 $measured]
            set slew_wanted [dict exists $candidates slew [dict get $miss slew]]
            set load_wanted [dict exists $candidates load [dict get $miss load]]
            if {($slew_wanted && $along_slew <= 1.0) || ($load_wanted && $along_load <= 1.0)} {
                continue
            }
            if {min($along_slew, $along_load) <= 1.0} {
                want candidates blame [expr {$along_slew <= $along_load ? "slew" : "load"}] $miss
            } else {
                want candidates blame slew $miss
                want candidates blame load $miss
            }
        }

        foreach axis {slew load} number {1 2} {
            set index [set index$number]
            set chosen [dict get $candidates $axis]
            if {[dict size $chosen] == 0} {
                continue
            }
            set room [expr {$max_points - [llength $index]}]
            if {$room <= 0} {
                set miss [dict get $blame $axis [lindex [lsort -stride 2 -index 1 -real -decreasing $chosen] 0]]
                error "grid refinement stopped at $max_points points: [describe_miss $miss]"
            }
            set order [lsort -stride 2 -index 1 -real -decreasing $chosen]
            foreach {middle excess} [lrange $order 0 [expr {2 * $room - 1}]] {
                lappend index $middle
                lappend inserted_$number $middle
            }
            set index$number [lsort -real $index]
        }
    }
}

proc dogwatch::delay::want {candidates_name blame_name axis miss} {
    upvar 1 $candidates_name candidates $blame_name blame
    set middle [dict get $miss $axis]
    set excess [dict get $miss excess]
    if {![dict exists $candidates $axis $middle] || $excess > [dict get $candidates $axis $middle]} {
        dict set candidates $axis $middle $excess
        dict set blame $axis $middle $miss
    }
}
