namespace eval dogwatch::ages {
    # ns from the end of the side move to the start of a probe, youngest first
    variable grid {relaxed 10 30 100 300 1000 3000 10000 30000 100000 300000 1000000 3000000 dc}
    variable step_share 0.01    ;# largest step of the aging run against its length
    variable states {}          ;# node voltages of each aging run in this process, by deck text
}

# A side state whose pins move after the preload leaves floating stack nodes of a select
# mux to settle by leakage for microseconds, and the timing of the select pin depends on
# how long the state has stood. Such a side state is traced from its state at one age:
# relaxed (the side move a relaxed time before the setup edge), a time in ns, or dc.

proc dogwatch::ages::check {age} {
    variable grid
    if {$age eq "none" || $age in $grid} {
        return $age
    }
    error "side-state age '$age' is not none or an age of the grid ([join $grid {, }])"
}

# Whether the job's side state moves a pin after the preload
proc dogwatch::ages::moves {job} {
    lassign [dogwatch::contour::pulse_settings $job [dict get $job conventions] [dict get $job vdd]] settings
    return [dict get $settings S_MOVE]
}

# The job traced from its side state at an age. A job whose side state moves nothing has
# the age none; relaxed keeps the deck's own preload and side move.
proc dogwatch::ages::apply {job age} {
    check $age
    if {![moves $job]} {
        if {$age ne "none"} {
            error "[dogwatch::optional $job title] has no side move, so it takes no age '$age'"
        }
        return [dict remove [dict replace $job age none] initial]
    }
    if {$age eq "none"} {
        error "[dogwatch::optional $job title] moves its side pins, so it needs an age"
    }
    set job [dict remove [dict replace $job age $age] initial]
    if {$age ne "relaxed"} {
        dict set job initial [dict get [states $job] $age]
    }
    return $job
}

# PRELOAD AND SIDE MOVE

# Times in ps of the storing pulse and the side move, as the contour deck places them
proc dogwatch::ages::timeline {job} {
    set store [dogwatch::contour::ramp [dict get $job conventions] $dogwatch::contour::store_slew rise]
    set hold [dogwatch::optional $job store_hold $dogwatch::contour::store_hold]
    set gap [dogwatch::optional $job gap $dogwatch::contour::gap]
    set rise 50.0
    set high [expr {$rise + $store}]
    set fall [expr {$high + $hold}]
    set low [expr {$fall + $store}]
    set side [expr {$low + $hold / 2.0}]
    return [dict create rise $rise high $high fall $fall low $low side $side moved [expr {$side + $store}] \
        gate [expr {$low + $gap / 4.0}]]
}

# Sources of the aging run: the preload and side move, or every input held at its side
# level for the DC solution
proc dogwatch::ages::sources {job settled} {
    set vdd [dict get $job vdd]
    lassign [dogwatch::contour::pulse_settings $job [dict get $job conventions] $vdd] settings plan
    set times [timeline $job]
    set ps [lmap key {rise high fall low side moved} {expr {[dict get $times $key] * 1e-12}}]
    lassign $ps rise high fall low side moved
    set base [dict get $settings D_BASE]
    set pre [dict get $settings D_PRE]
    set number dogwatch::spice::number
    if {$settled} {
        set lines [list "vclk clk 0 0" "vdata d 0 [$number $base]"]
    } else {
        set lines [list "vclk clk 0 pwl(0 0 [$number $rise] 0 [$number $high] [$number $vdd] [$number $fall] [$number $vdd] [$number $low] 0)" \
            "vdata d 0 pwl(0 [$number $pre] [$number $side] [$number $pre] [$number $moved] [$number $base])"]
    }
    dict for {pin level} [dogwatch::optional $plan before] {
        set node side_[string tolower $pin]
        set from [$number [expr {$level ? $vdd : 0}]]
        set to [$number [expr {[dict get $plan levels $pin] ? $vdd : 0}]]
        if {$settled} {
            lappend lines "v$node $node 0 $to"
        } else {
            lappend lines "v$node $node 0 pwl(0 $from [$number $side] $from [$number $moved] $to)"
        }
    }
    return [join $lines \n]
}

proc dogwatch::ages::deck {job analysis raw {nodeset {}}} {
    set map [dict create \
        TITLE "[dict get $job cell] [dict get $job data] [dict get $job edges] [dogwatch::contours::side_text [dict get $job side]]" \
        MODEL_LINES [dict get $job model_lines] NETLIST [dict get $job netlist] \
        OPTIONS [dogwatch::contour::option_line [dogwatch::optional $job options $dogwatch::contour::options]] \
        VDD [dogwatch::spice::number [dict get $job vdd]] SOURCES [sources $job [expr {$analysis eq "op"}]] \
        INSTANCE [dogwatch::contour::instance $job] LOAD [dogwatch::spice::number [dict get $job load]] \
        NODESET [node_lines .nodeset $nodeset] RAW $raw]
    if {$analysis eq "op"} {
        dict set map ANALYSIS op
    } else {
        variable step_share
        set times [timeline $job]
        set stop [expr {[dict get $times moved] * 1e-12 + [longest] * 1e-9}]
        set step [dogwatch::spice::number [expr {$stop * $step_share}]]
        dict set map ANALYSIS "tran $step [dogwatch::spice::number $stop] 0 $step"
    }
    return [dogwatch::spice::fill [dogwatch::spice::template aging] $map]
}

# The longest age of the grid in ns
proc dogwatch::ages::longest {} {
    variable grid
    set times [lmap age $grid {expr {[string is integer -strict $age] ? $age : [continue]}}]
    if {[llength $times] == 0} {
        error "the age grid has no time"
    }
    return [tcl::mathfunc::max {*}$times]
}

# .ic or .nodeset lines of node voltages, one node a line
proc dogwatch::ages::node_lines {card nodes} {
    if {[dict size $nodes] == 0} {
        return "* no $card"
    }
    set lines [list $card]
    dict for {node value} $nodes {
        lappend lines "+ v($node)=[dogwatch::spice::number $value]"
    }
    return [join $lines \n]
}

# STATES AT EVERY AGE

# Node voltages of the cell and of Q at every age of the grid but relaxed. The aging run
# simulates the preload, the side move and the wait up to the longest age, and the DC
# solution starts from its last state, so that the latch keeps the stored value.
proc dogwatch::ages::states {job} {
    variable states
    variable grid
    set key [deck $job tran aging.raw]
    if {[dict exists $states $key]} {
        return [dict get $states $key]
    }
    set folder [file join $dogwatch::root build ages [pid] \
        [join [list [dict get $job cell] [dict get $job data] [dict get $job edges] [dogwatch::contours::side_text [dict get $job side]]] .]]
    file delete -force $folder
    dogwatch::spice::run $key $folder aging
    set raw [read_raw [file join $folder aging.raw]]
    set moved [expr {[dict get [timeline $job] moved] * 1e-12}]
    set result [dict create]
    set last {}
    foreach age $grid {
        if {![string is integer -strict $age]} {
            continue
        }
        set last [at_time $raw [expr {$moved + $age * 1e-9}]]
        dict set result $age $last
    }
    dogwatch::spice::run [deck $job op settled.raw $last] $folder settled
    dict set result dc [at_time [read_raw [file join $folder settled.raw]] {}]
    file delete -force $folder
    dict set states $key $result
    return $result
}

# The cell's nodes and Q from a raw file at a time, or at its only point
proc dogwatch::ages::at_time {raw time} {
    set nodes [dict create]
    dict for {name values} [dict get $raw vectors] {
        if {![regexp {^v\((xdut\.[^#()]+|q)\)$} $name -> node]} {
            continue
        }
        if {$time eq ""} {
            if {[llength $values] != 1} {
                error "a DC solution has one point, [dict get $raw path] has [llength $values]"
            }
            dict set nodes $node [lindex $values 0]
        } else {
            dict set nodes $node [interpolate [dict get $raw vectors time] $values $time]
        }
    }
    if {![dict exists $nodes q] || [dict size $nodes] < 2} {
        error "[dict get $raw path] holds no voltage of Q and the cell's nodes"
    }
    return $nodes
}

# Straight-line value of a sampled waveform at a time inside it
proc dogwatch::ages::interpolate {times values time} {
    if {[llength $times] != [llength $values] || [llength $times] == 0} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform, [lindex $times 0] to [lindex $times end]"
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] >= $time} {
            break
        }
    }
    if {$index == [llength $times]} {
        return [lindex $values end]
    }
    set before [expr {$index - 1}]
    set t0 [lindex $times $before]
    set t1 [lindex $times $index]
    if {$t1 <= $t0} {
        return [lindex $values $index]
    }
    set v0 [lindex $values $before]
    return [expr {$v0 + ([lindex $values $index] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# An ngspice raw file written with filetype ascii: every vector by name, and the path
proc dogwatch::ages::read_raw {path} {
    if {![file readable $path]} {
        error "raw file $path not found"
    }
    set lines [split [dogwatch::spice::readfile $path] \n]
    set count {}
    set points {}
    set names {}
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            if {$count eq ""} {
                error "$path: variables listed before their count"
            }
            for {set k 0} {$k < $count} {incr k} {
                set fields [regexp -all -inline {\S+} [lindex $lines $index]]
                incr index
                if {[llength $fields] < 3 || [lindex $fields 0] != $k} {
                    error "$path: variable $k is not listed as 'index name type'"
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        if {$line eq "Values:"} {
            break
        }
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count || $line ne "Values:"} {
        error "$path: not an ascii raw file with variables, points and values"
    }
    set words [regexp -all -inline {\S+} [join [lrange $lines $index end] " "]]
    if {[llength $words] != $points * ($count + 1)} {
        error "$path: [llength $words] values, expected $points points of $count vectors"
    }
    set vectors [dict create]
    foreach name $names {
        dict set vectors $name {}
    }
    for {set point 0} {$point < $points} {incr point} {
        set first [expr {$point * ($count + 1)}]
        if {[lindex $words $first] != $point} {
            error "$path: point $point is numbered '[lindex $words $first]'"
        }
        foreach name $names value [lrange $words $first+1 [expr {$first + $count}]] {
            if {![dogwatch::spice::is_number $value]} {
                error "$path: point $point of $name is not a number: '$value'"
            }
            dict lappend vectors $name $value
        }
    }
    return [dict create path $path vectors $vectors]
}

# THE WORST AGE

# The age whose 45 degree point lies furthest out (largest setup plus hold), from a
# dict of age to that sum; of two alike the younger, in grid order
proc dogwatch::ages::worst {sums} {
    variable grid
    if {[dict size $sums] == 0} {
        error "no age was traced"
    }
    set best {}
    foreach age $grid {
        if {![dict exists $sums $age]} {
            continue
        }
        set sum [dict get $sums $age]
        if {![string is double -strict $sum]} {
            error "age $age has no setup plus hold: '$sum'"
        }
        if {$best eq "" || $sum > [dict get $sums $best]} {
            set best $age
        }
    }
    foreach age [dict keys $sums] {
        if {$age ni $grid} {
            error "age $age is not on the grid"
        }
    }
    return $best
}

# DECK OF A TRACE FROM AN AGED STATE

# Sources and initial conditions of a contour deck that starts from an aged side state:
# side pins at their side levels from the start, the cell's nodes at their aged voltages,
# and the clock gated off until the storing pulse would have ended, so that nothing
# stores again before the capture edge. The gate opens a quarter of the clock's low time
# after that, away from the data pin's earliest edge, because two PWL corners at one
# time stop ngspice with "timestep too small".
proc dogwatch::ages::held_sources {job plan} {
    set vdd [dict get $job vdd]
    set lines {}
    dict for {pin level} [dogwatch::optional $plan levels] {
        set node side_[string tolower $pin]
        set value [dogwatch::spice::number [expr {$level ? $vdd : 0}]]
        lappend lines "v$node $node 0 pwl(0 $value 1 $value)"
    }
    set gate [expr {[dict get [timeline $job] gate] * 1e-12}]
    lappend lines "vclock_enable clock_enable 0 pwl(0 0 [dogwatch::spice::number $gate] 0 [dogwatch::spice::number [expr {$gate + 1e-11}]] 1)" \
        "bclock_gated clock_gated 0 v=v(clk)*v(clock_enable)" [node_lines .ic [dict get $job initial]]
    return [join $lines \n]
}

# WRITTEN PAIRS AT EVERY AGE

# Cases of the age bench from a CSV file: cell, pin, edges, side and slews in ns
proc dogwatch::ages::read_cases {path} {
    package require csv
    if {![file readable $path]} {
        error "age cases $path not found"
    }
    set columns {cell pin edges side clock_slew_ns data_slew_ns}
    set cases {}
    set header {}
    set number 0
    foreach line [split [string trimright [dogwatch::spice::readfile $path] \n] \n] {
        incr number
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {$header eq ""} {
            if {$fields ne $columns} {
                error "$path:$number: columns must be [join $columns ,]"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields, expected [llength $columns]"
        }
        set case [dict create line $number]
        foreach key $columns value $fields {
            dict set case $key $value
        }
        foreach key {clock_slew_ns data_slew_ns} {
            if {![dogwatch::spice::is_number [dict get $case $key]] || [dict get $case $key] <= 0} {
                error "$path:$number: $key is not a slew: '[dict get $case $key]'"
            }
        }
        if {[catch {dogwatch::contours::side_dict [dict get $case side]} message]} {
            error "$path:$number: $message"
        }
        lappend cases $case
    }
    if {[llength $cases] == 0} {
        error "$path: no age case"
    }
    return $cases
}

# A 45 degree search through the library's pair at each case of its cell and at every
# age of the grid, with the direct run at the pair. Returns one row a case and age,
# with the margin that can be taken off both setup and hold, negative where the pair
# is optimistic at that age.
proc dogwatch::ages::bench {library_path contour_path cases_path workers folder} {
    variable grid
    set contours [dogwatch::contours::read $contour_path]
    set first [lindex [dict values $contours] 0 0]
    set cell [dict get $first cell]
    set corner [dict get $first corner]
    set library [dogwatch::liberty::read_cells $library_path [list $cell]]
    set time_scale [expr {[dict get $library header time_unit] / 1e-12}]
    set conventions [dogwatch::contour::conventions [dict get $library header] \
        [dogwatch::check::pushout $library [list $cell] 10]]
    set groups [dogwatch::between::groups $library $cell $contours]
    set jobs {}
    set pending {}
    foreach case [read_cases $cases_path] {
        if {[dict get $case cell] ne $cell} {
            continue
        }
        set wanted [list [dict get $case pin] [dict get $case edges] [dict get $case side]]
        set entry [lsearch -inline -exact -index 0 [lmap found $groups {
            list [list [lindex $found 0 0] [lindex $found 0 2] [lindex $found 0 3]] $found
        }] $wanted]
        if {$entry eq ""} {
            error "$cases_path:[dict get $case line]: $library_path has no written setup and hold of $cell [join $wanted { }]"
        }
        lassign [lindex $entry 1] group row tables clock_index data_index
        set pair [dogwatch::between::read_pair $cell $group $row $tables [dict get $case clock_slew_ns] \
            [dict get $case data_slew_ns] ages $time_scale $clock_index $data_index]
        foreach age $grid {
            set aged [dict replace $pair row [dict replace $row age $age]]
            lassign [dogwatch::between::job $aged $corner $conventions] work lead
            set id [join [list {*}$wanted c[dict get $case clock_slew_ns] d[dict get $case data_slew_ns] age $age] .]
            dict set work title "$cell [join $wanted { }] written pair at age $age"
            lappend jobs [dict create id $id kind direct work $work runs [file join $folder runs] results [file join $folder results]]
            lappend pending [list $id $aged $lead [dict get $work vdd] $age]
        }
    }
    if {[llength $jobs] == 0} {
        error "$cases_path has no case of $cell"
    }
    set outcome [dogwatch::commands::run_jobs $jobs $workers $folder]
    set rows {}
    foreach entry $pending {
        lassign $entry id pair lead vdd age
        if {[dict get $outcome $id status] ne "ok"} {
            error "age run $id failed: [dogwatch::characterise::last_line [dict get $outcome $id output]]"
        }
        set result [dogwatch::characterise::read_dict [file join $folder results $id.result]]
        set judged [dogwatch::between::judge $pair $result $lead $folder $id $vdd]
        lappend rows [dict merge [dict filter $judged key pin edges side clock_slew data_slew setup hold margin verdict run] \
            [dict create age $age]]
    }
    return [dict create cell $cell corner $corner rows $rows]
}

# The bench's rows as a report
proc dogwatch::ages::report {bench generator} {
    set lines [list "# Written DE pairs of [dict get $bench cell] at every side-state age" "" \
        "Generated by dog-watch ($generator) at [dict get $bench corner]. Each row is a 45 degree search through the written pair from the side state at that age, with the direct run at the pair. The margin is the time that can be taken off both setup and hold; a negative margin is an optimistic pair." "" \
        "| pin | edges | side | CLK (ns) | data (ns) | setup, hold (ps) | age | margin (ps) | verdict |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row [dict get $bench rows] {
        set age [dict get $row age]
        if {[string is integer -strict $age]} {
            append age " ns"
        }
        lappend lines "| [dict get $row pin] | [dict get $row edges] | [dict get $row side] | [format %g [dict get $row clock_slew]] | [format %g [dict get $row data_slew]] | [format %.1f [dict get $row setup]], [format %.1f [dict get $row hold]] | $age | [format %.2f [dict get $row margin]] | [dict get $row verdict] |"
    }
    set optimistic [llength [lsearch -all -exact -index 1 [lmap row [dict get $bench rows] {list x [dict get $row verdict]}] optimistic]]
    lappend lines "" "$optimistic of [llength [dict get $bench rows]] runs optimistic."
    return [join $lines \n]\n
}
