namespace eval dogwatch::contour {
    variable tolerance 0.25     ;# search stop, ps
    variable spare 4            ;# probes a search may take past log2 of its bracket over the stop
    variable store_hold 1000.0  ;# data held after the storing clock edge, ps
    variable store_slew 10.0    ;# ps, both edges of the storing clock pulse
    variable gap 1000.0         ;# clock low before the capture edge, ps
    variable settle_base 200.0  ;# ps after the latest event of a probe
    variable settle_cq 2.0      ;# reference clock-to-Q times added to it
    variable time_step 2.5      ;# largest step, ps, before the ramp rule
    variable ramp_share 0.1     ;# largest step against the shortest input ramp
    variable options {reltol 1e-4 trtol 1}
    variable outside {4.5 5 85.5 85}        ;# unseen ray, outer traced ray it is seeded from
    variable beside {7.5 5 82.5 85}         ;# between each outer ray and its neighbour
    variable interior {15 10 23.75 20 31.25 35 40 35 50 55 62 55 75 80}   ;# one a contour, in turn
    variable pulse_tolerance 0.01   ;# ps, data crossing against its target
    variable roles {s0 h0 traced unseen tightness}
    variable insert_miss 1.5    ;# ps, unseen miss past which a ray joins the traced rays
    variable insertions 2       ;# rays that may join one contour
    variable outer_step 0.5     ;# degrees past a new outer ray
}

# CONVENTIONS

# Thresholds in percent, the slew derate and the push-out limit of one Liberty header
proc dogwatch::contour::conventions {header {pushout {}}} {
    set conventions [dict create]
    foreach {key attribute} {
        input_rise input_threshold_pct_rise input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
        lower_rise slew_lower_threshold_pct_rise upper_rise slew_upper_threshold_pct_rise
        lower_fall slew_lower_threshold_pct_fall upper_fall slew_upper_threshold_pct_fall
        derate slew_derate_from_library
    } {
        if {![dict exists $header $attribute]} {
            error "header has no $attribute"
        }
        set value [dict get $header $attribute]
        if {![string is double -strict $value]} {
            error "header $attribute is not a number: '$value'"
        }
        dict set conventions $key [expr {double($value)}]
    }
    if {[dict exists $header violation_delay_degrade_pct]} {
        set pushout [dict get $header violation_delay_degrade_pct]
    }
    if {![string is double -strict $pushout] || $pushout <= 0} {
        error "push-out limit must be a positive percentage, got '$pushout'"
    }
    dict set conventions pushout [expr {double($pushout)}]
    if {[dict get $conventions lower_rise] != [dict get $conventions lower_fall]
            || [dict get $conventions upper_rise] != [dict get $conventions upper_fall]} {
        error "rise and fall slew thresholds differ, which the pulse builder does not support"
    }
    foreach key {derate} {
        if {[dict get $conventions $key] <= 0} {
            error "slew_derate_from_library must be positive"
        }
    }
    return $conventions
}

# Full swing time of a straight ramp whose measured slew is the table value
proc dogwatch::contour::ramp {conventions slew {direction rise}} {
    set lower [dict get $conventions lower_$direction]
    set upper [dict get $conventions upper_$direction]
    if {$upper <= $lower} {
        error "slew thresholds $lower and $upper are not increasing"
    }
    return [expr {$slew * [dict get $conventions derate] / (($upper - $lower) / 100.0)}]
}

# Conventions that must match before two traces can be compared
proc dogwatch::contour::same_conventions {left right} {
    foreach key {input_rise input_fall output_rise output_fall lower_rise upper_rise lower_fall upper_fall derate pushout} {
        if {abs([dict get $left $key] - [dict get $right $key]) > 1e-9} {
            return $key
        }
    }
    return {}
}

# DECKS

# Edge pair rise_fall is a high pulse on the data pin (setup rise, hold fall) that must
# store a 1. fall_rise is the low pulse that must store a 0.
proc dogwatch::contour::edge_settings {conventions edges vdd} {
    set in_rise [expr {[dict get $conventions input_rise] / 100.0}]
    set in_fall [expr {[dict get $conventions input_fall] / 100.0}]
    switch -- $edges {
        rise_fall {
            return [dict create D_BASE 0 D_PEAK $vdd K_ONE $in_rise K_TWO $in_fall Q_DIR 1 \
                VQ_TH [expr {$vdd * [dict get $conventions output_rise] / 100.0}]]
        }
        fall_rise {
            return [dict create D_BASE $vdd D_PEAK 0 K_ONE [expr {1.0 - $in_fall}] K_TWO [expr {1.0 - $in_rise}] Q_DIR -1 \
                VQ_TH [expr {$vdd * [dict get $conventions output_fall] / 100.0}]]
        }
        default {
            error "unknown edge pair '$edges'"
        }
    }
}

# SIDE STATES

# The value of a Liberty function of pins that are each 0 or 1. Only names, parentheses
# and the operators ! & | ^ are read.
proc dogwatch::contour::logic {function levels} {
    set text {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[()!&|^]|\S} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                error "function '$function' reads $token, which has no level"
            }
            append text " [dict get $levels $token]"
        } elseif {$token in {( ) ! & | ^}} {
            append text " $token"
        } else {
            error "function '$function' holds '$token', which is not read"
        }
    }
    if {[catch {expr $text} value] || $value ni {0 1}} {
        error "function '$function' cannot be evaluated"
    }
    return $value
}

# Levels of every other input before and after the side move, the value the preload
# stores, and whether the pulse must change Q or leave it. A cell without a side state
# stores the pulse's base level and must capture the peak.
proc dogwatch::contour::side_plan {job base peak} {
    set pin [dict get $job data]
    set side [dogwatch::optional $job side]
    if {[llength $side] == 0} {
        return [dict create pre $base moves {} levels {} old $base stay 0]
    }
    foreach key {next_state ports clock output supplies} {
        if {![dict exists $job $key]} {
            error "job with side state [dogwatch::contours::side_text $side] has no $key"
        }
    }
    set select [dogwatch::optional $job select]
    set store [dogwatch::optional $job store]
    set state [dict get $job next_state]

    # levels after the side move
    set after [dict create $pin $base]
    foreach port [dict get $job ports] {
        if {$port in [list [dict get $job clock] [dict get $job output] $pin] || [dict exists [dict get $job supplies] $port]} {
            continue
        }
        if {![dict exists $side $port]} {
            error "side state [dogwatch::contours::side_text $side] gives no level to $port"
        }
        dict set after $port [dict get $side $port]
    }

    # the stored value
    if {[dict exists $side Q]} {
        set old [dict get $side Q]
    } else {
        set old [logic $state [dict merge $after {IQ 0}]]
        if {[logic $state [dict merge $after {IQ 1}]] != $old} {
            error "side state [dogwatch::contours::side_text $side] of $pin does not fix the stored value, so it must name Q"
        }
    }

    # preload: select pins take D, which holds the old value
    set before $after
    dict for {port level} $select {
        dict set before $port $level
    }
    if {$store ne ""} {
        dict set before $store $old
    }
    foreach iq {0 1} {
        if {[logic $state [dict merge $before [list IQ $iq]]] != $old} {
            error "preload of side state [dogwatch::contours::side_text $side] does not store $old"
        }
    }

    set held [logic $state [dict merge $after [list IQ $old]]]
    set taken [logic $state [dict merge $after [list $pin $peak IQ $old]]]
    if {$taken != $old && $held == $old} {
        set stay 0
    } elseif {$taken == $old && $held != $old} {
        set stay 1
    } else {
        error "side state [dogwatch::contours::side_text $side] of $pin gives no boundary: Q is $held with $pin at $base and $taken with it at $peak"
    }
    set moves {}
    dict for {port level} $after {
        if {$port ne $pin && [dict get $before $port] != $level} {
            lappend moves $port
        }
    }
    return [dict create pre [dict get $before $pin] moves $moves \
        levels [dict remove $after $pin] before [dict remove $before $pin] old $old stay $stay]
}

# Deck values of the pulse on the data pin under its side state
proc dogwatch::contour::pulse_settings {job conventions vdd} {
    set settings [edge_settings $conventions [dict get $job edges] $vdd]
    set base [expr {[dict get $settings D_BASE] > 0 ? 1 : 0}]
    set peak [expr {1 - $base}]
    set plan [side_plan $job $base $peak]
    set old [dict get $plan old]
    dict set settings D_PRE [expr {[dict get $plan pre] ? $vdd : 0}]
    dict set settings P_MOVE [expr {[dict get $plan pre] != $base}]
    dict set settings S_MOVE [expr {[dict get $plan pre] != $base || [llength [dict get $plan moves]] > 0}]
    dict set settings STAY [dict get $plan stay]
    dict set settings Q_OLD [expr {$old ? $vdd : 0}]
    if {![dict get $plan stay]} {
        if {$old} {
            dict set settings Q_DIR -1
            dict set settings VQ_TH [expr {$vdd * [dict get $conventions output_fall] / 100.0}]
        } else {
            dict set settings Q_DIR 1
            dict set settings VQ_TH [expr {$vdd * [dict get $conventions output_rise] / 100.0}]
        }
    } else {
        dict set settings Q_DIR 0
        dict set settings VQ_TH [expr {$old ? 0 : $vdd}]
    }
    return [list $settings $plan]
}

# Side pins start at their preload level. Those that move are given their waveform in
# the control block, where the time of the move is known.
proc dogwatch::contour::side_waves {job plan vdd} {
    set sources {}
    set waves {}
    if {[dict exists $plan before]} {
        dict for {pin level} [dict get $plan before] {
            set node side_[string tolower $pin]
            set pre [dogwatch::spice::number [expr {$level ? $vdd : 0}]]
            lappend sources "v$node $node 0 pwl(0 $pre 1 $pre)"
            if {$pin in [dict get $plan moves]} {
                set post [dogwatch::spice::number [expr {[dict get $plan levels $pin] ? $vdd : 0}]]
                lappend waves "let wside = vector(6)" "let wside\[1\] = $pre" "let wside\[2\] = dside * 1e-12" \
                    "let wside\[3\] = $pre" "let wside\[4\] = (dside + tside) * 1e-12" "let wside\[5\] = $post" \
                    "alter @v$node\[pwl\] = wside"
            }
        }
    }
    if {[llength $waves] == 0} {
        lappend waves "* no side pin moves"
    }
    return [list [join $sources \n] [join $waves \n]]
}

proc dogwatch::contour::instance {job {clock_node clk}} {
    set nodes {}
    set clock [dict get $job clock]
    set data [dict get $job data]
    set output [dict get $job output]
    set supplies [dict get $job supplies]
    set side [dogwatch::optional $job side]
    foreach port [dict get $job ports] {
        if {$port eq $clock} {
            lappend nodes $clock_node
        } elseif {$port eq $data} {
            lappend nodes d
        } elseif {$port eq $output} {
            lappend nodes q
        } elseif {[dict exists $supplies $port]} {
            lappend nodes [expr {[dict get $supplies $port] eq "vdd" ? "vpwr" : "0"}]
        } elseif {[dict exists $side $port]} {
            lappend nodes side_[string tolower $port]
        } else {
            error "port $port of [dict get $job cell] has no connection"
        }
    }
    return "xdut $nodes [dict get $job cell]"
}

proc dogwatch::contour::side_sources {job} {
    set lines {}
    if {[dict exists $job side]} {
        dict for {pin level} [dict get $job side] {
            set node side_[string tolower $pin]
            lappend lines "vside_[string tolower $pin] $node 0 [expr {$level ? [dict get $job vdd] : 0}]"
        }
    }
    return [join $lines \n]
}

# Ramps, largest step and relaxed time of each slew pair of a deck
proc dogwatch::contour::slew_lines {job} {
    set lines {}
    set index 0
    foreach unit [units $job] {
        set conventions [dict get $unit conventions]
        set data_ramp [ramp $conventions [dict get $unit data_slew] rise]
        set values [list utclk [ramp $conventions [dict get $unit clock_slew] rise] utdat $data_ramp \
            ustep [largest_step $unit] urel [dogwatch::optional $unit relaxed [expr {$data_ramp + 1000.0}]]]
        foreach {name value} $values {
            lappend lines "let $name\[$index\] = [dogwatch::spice::number $value]"
        }
        incr index
    }
    return [join $lines \n]
}

# Roles of contour rows, in the order of their codes in the deck
proc dogwatch::contour::role_code {role} {
    variable roles
    set code [lsearch -exact $roles $role]
    if {$code < 0} {
        error "unknown contour row role '$role'"
    }
    return $code
}

# The slew pairs of one deck. A contour deck has one, taken from the job itself. A job
# with units runs several slew pairs of one pin, edge pair and side state in one
# process, each unit with its own slews, reference, searches and direct points.
proc dogwatch::contour::units {job} {
    set shared [dict remove $job units]
    if {![dict exists $job units]} {
        return [list $shared]
    }
    set units {}
    foreach unit [dict get $job units] {
        lappend units [dict merge [dict remove $shared relaxed cqref s0 h0 plan points] $unit]
    }
    if {[llength $units] == 0} {
        error "job [dogwatch::optional $job title] has no unit"
    }
    return $units
}

proc dogwatch::contour::plan_lines {job} {
    variable spare
    set units [units $job]
    set count [llength $units]
    set size [expr {max($count, 2)}]
    set lines [list "let nunit = $count"]
    foreach name {utclk utdat ustep urel ucqref us0 uh0 ukfirst uksize upfirst upsize} {
        lappend lines "let $name = vector($size)"
    }
    set searches {}
    set points {}
    set index 0
    foreach unit $units {
        set cqref [dogwatch::optional $unit cqref -1]
        set plan [dogwatch::optional $unit plan]
        set first [llength $searches]
        set angles {}
        foreach search $plan {
            set angle [dict get $search angle]
            set from 0
            if {[dict exists $search from]} {
                set position [lsearch -exact $angles [dict get $search from]]
                if {$position < 0} {
                    error "search at $angle degrees is seeded from [dict get $search from], which is not traced before it"
                }
                set from [expr {$first + $position + 1}]
            }
            lappend searches [dict merge $search [dict create from $from]]
            lappend angles $angle
        }
        set rays 0
        foreach angle $angles {
            if {$angle != 0 && $angle != 90} {
                set rays 1
            }
        }
        if {$rays && (0 ni $angles || 90 ni $angles)} {
            if {![dict exists $unit s0] || ![dict exists $unit h0]} {
                error "rays without a traced corner need s0 and h0"
            }
        }
        set values [list ucqref $cqref us0 [dogwatch::optional $unit s0 0] uh0 [dogwatch::optional $unit h0 0] \
            ukfirst $first uksize [llength $plan] upfirst [llength $points] \
            upsize [llength [dogwatch::optional $unit points]]]
        foreach {name value} $values {
            lappend lines "let $name\[$index\] = [dogwatch::spice::number $value]"
        }
        lappend points {*}[dogwatch::optional $unit points]
        incr index
    }

    # searches of every unit
    set count [llength $searches]
    set size [expr {max($count, 2)}]
    lappend lines "let nsearch = $count" "let ang = vector($size)" "let seedval = vector($size)" \
        "let seedfrom = vector($size)" "let rolev = vector($size)" "let cr = vector($size)" "let cr = 0 * cr" \
        "let stepval = vector($size)" "let stepval = 0 * stepval"
    set index 0
    foreach search $searches {
        set angle [dict get $search angle]
        set seed -1e9
        if {[dict exists $search seed] && [dict get $search seed] ne ""} {
            set seed [dict get $search seed]
        }
        lappend lines "let ang\[$index\] = [dogwatch::spice::number $angle]" \
            "let seedval\[$index\] = [dogwatch::spice::number $seed]" "let seedfrom\[$index\] = [dict get $search from]" \
            "let rolev\[$index\] = [role_code [dogwatch::optional $search role traced]]"
        if {[dict exists $search step]} {
            set step [dict get $search step]
            if {![string is double -strict $step] || $step <= 0} {
                error "search at $angle degrees has a first step of '$step', not a positive time in ps"
            }
            lappend lines "let stepval\[$index\] = [dogwatch::spice::number $step]"
        }
        incr index
    }

    # direct points of every unit
    set count [llength $points]
    set size [expr {max($count, 2)}]
    lappend lines "let npoint = $count" "let ps = vector($size)" "let ph = vector($size)" \
        "let ppad = vector($size)" "let ppad = 0 * ppad"
    set index 0
    foreach point $points {
        lassign $point setup hold pad
        lappend lines "let ps\[$index\] = [dogwatch::spice::number $setup]" "let ph\[$index\] = [dogwatch::spice::number $hold]"
        if {$pad ne ""} {
            lappend lines "let ppad\[$index\] = [dogwatch::spice::number $pad]"
        }
        incr index
    }

    # narrowing probes allowed beyond a bisection's count
    if {![string is integer -strict $spare]} {
        error "spare narrowing probes must be a whole number, got '$spare'"
    }
    lappend lines "let spare = $spare"
    return [join $lines \n]
}

proc dogwatch::contour::deck {job {name deck}} {
    variable tolerance
    variable store_hold
    variable store_slew
    variable gap
    variable settle_base
    variable settle_cq
    variable options
    set conventions [dict get $job conventions]
    set vdd [dict get $job vdd]
    set simulator [dogwatch::optional $job options $options]
    set high [dogwatch::optional $job store_hold $store_hold]
    set low [dogwatch::optional $job gap $gap]
    set pair 0
    set pair_command true
    if {[dict exists $job pair] && [dict get $job pair]} {
        set pair 1
        set pair_command [pair_command $name]
    }
    set map [dict create \
        TITLE [dict get $job title] \
        MODEL_LINES [dict get $job model_lines] \
        NETLIST [dict get $job netlist] \
        OPTIONS [option_line $simulator] \
        VDD [dogwatch::spice::number $vdd] \
        CLK_BASE 0 CLK_PEAK [dogwatch::spice::number $vdd] \
        K_CLK [dogwatch::spice::number [expr {[dict get $conventions input_rise] / 100.0}]] \
        T_STORE [dogwatch::spice::number [ramp $conventions $store_slew rise]] \
        INSTANCE [instance $job] \
        LOAD [dogwatch::spice::number [dict get $job load]] \
        PUSH [dogwatch::spice::number [expr {[dict get $conventions pushout] / 100.0}]] \
        TOLERANCE [dogwatch::spice::number $tolerance] \
        STORE_HOLD [dogwatch::spice::number $high] \
        GAP [dogwatch::spice::number $low] \
        SETTLE_BASE [dogwatch::spice::number $settle_base] \
        SETTLE_CQ [dogwatch::spice::number $settle_cq] \
        PAIR $pair PAIR_COMMAND $pair_command PAIR_FILE $name.pair.raw SEARCHES $name.searches \
        PLAN "[plan_lines $job]\n[slew_lines $job]"]
    lassign [pulse_settings $job $conventions $vdd] settings plan
    if {[dict exists $job initial]} {
        dict set settings D_PRE [dict get $settings D_BASE]
        dict set settings P_MOVE 0
        dict set settings S_MOVE 0
        dict set map INSTANCE [instance $job clock_gated]
        dict set map TITLE "[dict get $job title] from its side state aged [dict get $job age]"
    }
    dict for {key value} $settings {
        dict set map $key [dogwatch::spice::number $value]
    }
    lassign [side_waves $job $plan $vdd] sources waves
    if {[dict exists $job initial]} {
        set sources [dogwatch::ages::held_sources $job $plan]
        set waves "* no side pin moves"
    }
    dict set map SIDE_SOURCES $sources
    dict set map SIDE_WAVES $waves
    return [dogwatch::spice::fill [dogwatch::spice::template contour] $map]
}

# The job's own step, else 2.5 ps halved until it is no more than a tenth of the
# shortest input ramp. A 10 ps slew has a 16.7 ps ramp at 20-80 thresholds, where 2.5 ps
# moved contour points by more than the time-step rule allows.
proc dogwatch::contour::largest_step {job} {
    variable time_step
    variable ramp_share
    if {[dict exists $job time_step]} {
        return [dict get $job time_step]
    }
    set conventions [dict get $job conventions]
    set shortest [expr {min([ramp $conventions [dict get $job clock_slew] rise], [ramp $conventions [dict get $job data_slew] rise])}]
    if {$shortest <= 0} {
        error "input ramp of [format %g $shortest] ps leaves no time step"
    }
    set step $time_step
    while {$step > $ramp_share * $shortest} {
        set step [expr {$step / 2.0}]
    }
    return $step
}

# One .options line from a dict of simulator options
proc dogwatch::contour::option_line {options} {
    if {[dict size $options] == 0} {
        return "* simulator defaults"
    }
    set words {}
    dict for {key value} $options {
        if {![regexp {^[a-z]+$} $key] || ![regexp {^[A-Za-z0-9.+-]+$} $value]} {
            error "simulator option '$key=$value' is not a plain word"
        }
        lappend words $key=$value
    }
    return ".options [join $words]"
}

# The command that the deck's shell runs for its tightness pair. ngspice splits the
# line at blanks and takes no quoting, so every word must be plain.
proc dogwatch::contour::pair_command {name} {
    set words [list [info nameofexecutable] [file join $dogwatch::root bin dogwatch] pair $name.searches $name.pair.raw]
    foreach word $words {
        if {![regexp {^[A-Za-z0-9_./+-]+$} $word]} {
            error "the tightness command cannot carry '$word' through the ngspice shell"
        }
    }
    return [join $words]
}

# TRACING

# Runs one deck and returns its reference, search results and direct points. A failed
# search or reference stops with the name of what failed.
proc dogwatch::contour::run {job folder name} {
    variable roles
    file mkdir $folder
    file delete [file join $folder $name.searches] [file join $folder $name.pair.raw]
    set prior [dogwatch::optional $job prior]
    if {[llength $prior] > 0} {
        set channel [open [file join $folder $name.searches] w]
        foreach search $prior {
            puts $channel [search_line $search]
        }
        close $channel
    }
    set text [dogwatch::spice::run [deck $job $name] $folder $name]
    set source [file join $folder $name.log]
    set end [dogwatch::spice::record $text end $source]
    set failures [dogwatch::spice::records $text fail $source]
    if {[llength $failures] > 0 || [dict get $end status] != 1} {
        set failure [lindex $failures 0]
        set what "deck did not finish"
        if {$failure ne ""} {
            set what "[dict get $failure reason] at search [dict get $failure k]"
        }
        error "$source: [dict get $job title]: $what"
    }
    set units [units $job]
    set references [dogwatch::spice::records $text ref $source]
    set searches [dogwatch::spice::records $text result $source]
    set direct [dogwatch::spice::records $text direct $source]
    set probes [dogwatch::spice::records $text probe $source]
    foreach record [concat $probes $direct] {
        check_probe $record $source
    }
    set paired [expr {[dict exists $job pair] && [dict get $job pair]}]
    if {$paired && [llength $units] != 1} {
        error "$source: a tightness pair needs a deck of one slew pair, this one has [llength $units]"
    }
    set results {}
    set index 0
    foreach unit $units {
        set result [dict create]
        if {[dict exists $unit cqref]} {
            dict set result cqref [dict get $unit cqref]
            dict set result relaxed [dict get $unit relaxed]
        } else {
            set reference [of_unit $references $index]
            if {[llength $reference] != 1} {
                error "$source: expected one 'DW ref' line of slew pair $index, found [llength $reference]"
            }
            set reference [lindex $reference 0]
            dict set result cqref [dict get $reference cq]
            dict set result relaxed [dict get $reference relaxed]
            dict set result doublings [dict get $reference doublings]
        }
        set plan [dogwatch::optional $unit plan]
        set found [of_unit $searches $index]
        if {[llength $found] != [llength $plan]} {
            error "$source: expected [llength $plan] search results of slew pair $index, found [llength $found]"
        }
        set named {}
        foreach search $found expected $plan {
            if {abs([dict get $search angle] - [dict get $expected angle]) > 1e-9} {
                error "$source: search [dict get $search k] traced [dict get $search angle] degrees, expected [dict get $expected angle]"
            }
            set role [lindex $roles [dict get $search role]]
            if {$role ne [dogwatch::optional $expected role traced]} {
                error "$source: search [dict get $search k] came back as [dict get $search role], not as its planned role"
            }
            lappend named [dict replace [dict remove $search u] role $role]
        }
        dict set result searches $named
        set points [dogwatch::optional $unit points]
        if {$paired} {
            set pair [dogwatch::spice::record $text pair $source]
            set points [lrepeat [dict get $pair points] {}]
        }
        set ran [of_unit $direct $index]
        if {[llength $ran] != [llength $points]} {
            error "$source: expected [llength $points] direct runs of slew pair $index, found [llength $ran]"
        }
        dict set result direct $ran
        dict set result probe_lines [llength [of_unit $probes $index]]
        lappend results $result
        incr index
    }
    set common [dict create probes [dict get $end probes] log $source deck [file join $folder $name.sp] \
        cpu_seconds $dogwatch::spice::cpu_seconds]
    if {![dict exists $job units]} {
        return [dict merge $common [lindex $results 0]]
    }
    return [dict merge $common [dict create units $results]]
}

# The records of one slew pair of a deck
proc dogwatch::contour::of_unit {records index} {
    return [lmap record $records {
        if {![dict exists $record u]} {
            error "log line [dict get $record line] names no slew pair"
        }
        expr {[dict get $record u] == $index ? $record : [continue]}
    }]
}

# A search result as the deck writes it to its side file, for a later deck whose
# tightness pair fits every ray of the contour
proc dogwatch::contour::search_line {search} {
    set fields {}
    foreach key {k angle s h xl xh probes} {
        lappend fields $key=[dogwatch::spice::number [dict get $search $key]]
    }
    lappend fields role=[role_code [dict get $search role]] u=0
    return "DW result [join $fields]"
}

# Each simulated point must carry a known class, a clock-to-Q where it captured, and a
# data pulse that crossed its thresholds exactly at t_c - s and t_c + h.
proc dogwatch::contour::check_probe {record source} {
    variable pulse_tolerance
    set where "$source:[dict get $record line]"
    foreach key {s h sim class cq margin pulse} {
        if {![dict exists $record $key]} {
            error "$where: probe line has no $key"
        }
    }
    set class [dict get $record class]
    if {$class ni {0 1 2 3}} {
        error "$where: unknown point class '$class'"
    }
    set stay [expr {[dict exists $record stay] && [dict get $record stay] == 1}]
    if {$stay} {
        if {![dict exists $record exc] || ![string is double -strict [dict get $record exc]]} {
            error "$where: must-stay point has no excursion of Q"
        }
    } elseif {$class <= 1 && [dict get $record cq] <= 0} {
        error "$where: point captured with no clock-to-Q ([dict get $record cq])"
    }
    if {[dict get $record sim] == 0 && $class != 2} {
        error "$where: a point that was not simulated cannot pass"
    }
    # The deck prints each crossing's offset itself, because six printed digits of a
    # crossing several ns out leave 0.01 ps of rounding in the times alone.
    if {[dict get $record pulse] == 1} {
        foreach {measured wanted offset} {sx s dsx hx h dhx} {
            if {![dict exists $record $offset]} {
                error "$where: probe line has no $offset"
            }
            if {abs([dict get $record $offset]) > $pulse_tolerance} {
                error "$where: data pulse crosses at $measured [dict get $record $measured] ps, [dict get $record $offset] ps off [dict get $record $wanted] ps"
            }
        }
    }
}

# The searches of a full trace, seeded from a neighbouring contour where one is given.
# The interior unseen ray is the turn-th of its list, so that neighbouring contours
# validate different intervals.
proc dogwatch::contour::full_plan {{seed {}} {turn 0}} {
    variable outside
    variable beside
    variable interior
    set s0 {}
    set h0 {}
    set c {}
    if {$seed ne ""} {
        lassign $seed s0 h0 c
    }
    if {![string is integer -strict $turn] || $turn < 0} {
        error "interior ray turn must be a count, got '$turn'"
    }
    set plan [list \
        [dict create angle 0 seed $s0 role s0] \
        [dict create angle 90 seed $h0 role h0] \
        [dict create angle 45 seed $c role traced]]
    foreach {angle from} {35 45 55 45 20 35 27.5 20 70 55 10 20 80 70 5 10 85 80} {
        lappend plan [dict create angle $angle from $from role traced]
    }
    foreach {angle from} [concat $outside $beside] {
        lappend plan [dict create angle $angle from $from role unseen]
    }
    set choices [expr {[dict size $interior]}]
    set angle [lindex [dict keys $interior] [expr {$turn % $choices}]]
    lappend plan [dict create angle $angle from [dict get $interior $angle] role unseen]
    return $plan
}

# ADAPTIVE RAYS

# The next ray to join a contour's traced rays, from the roles of its rays and the miss
# of each unseen ray against the fit. The worst unseen ray past the limit joins (the
# lower angle of two that miss alike), and two new unseen rays bisect the intervals on
# either side of it. A ray that joins outside an outer ray becomes the outer ray, and
# its new unseen rays lie half a degree further out and halfway back to the old outer
# ray. Returns a dict whose action is none, refused (the contour has had its
# insertions) or insert, with the angle that joins and the new unseen angles.
proc dogwatch::contour::insertion {rays misses count} {
    variable insert_miss
    variable insertions
    variable outer_step
    set traced {}
    set angles {}
    foreach ray $rays {
        lassign $ray angle role
        if {![string is double -strict $angle]} {
            error "ray angle is not a number: '$angle'"
        }
        role_code $role
        lappend angles $angle
        if {$role eq "traced"} {
            lappend traced $angle
        }
    }
    if {[llength $traced] == 0} {
        error "contour has no traced ray to insert beside"
    }
    set worst {}
    dict for {angle miss} $misses {
        if {![string is double -strict $angle]} {
            error "miss given at '$angle', which is no angle"
        }
        if {![string is double -strict $miss] || $miss < 0} {
            error "unseen ray at $angle degrees has no miss: '$miss'"
        }
        set position [lsearch -real -exact $angles $angle]
        if {$position < 0 || [lindex $rays $position 1] ne "unseen"} {
            error "miss given at $angle degrees, which is no unseen ray of the contour"
        }
        if {$miss > $insert_miss && ($worst eq "" || $miss > [lindex $worst 1]
                || ($miss == [lindex $worst 1] && $angle < [lindex $worst 0]))} {
            set worst [list $angle $miss]
        }
    }
    if {$worst eq ""} {
        return [dict create action none]
    }
    lassign $worst angle miss
    if {$count >= $insertions} {
        return [dict create action refused angle $angle miss $miss \
            reason "the unseen ray at $angle degrees misses the fit by [format %.2f $miss] ps after $count insertions"]
    }
    set traced [lsort -real $traced]
    set low [lindex $traced 0]
    set high [lindex $traced end]
    if {$angle < $low} {
        set candidates [list [expr {$angle - $outer_step}] [expr {($angle + $low) / 2.0}]]
    } elseif {$angle > $high} {
        set candidates [list [expr {($angle + $high) / 2.0}] [expr {$angle + $outer_step}]]
    } else {
        set below [lindex [lmap value $traced {expr {$value < $angle ? $value : [continue]}}] end]
        set above [lindex [lmap value $traced {expr {$value > $angle ? $value : [continue]}}] 0]
        set candidates [list [expr {($below + $angle) / 2.0}] [expr {($angle + $above) / 2.0}]]
    }
    set unseen {}
    foreach candidate $candidates {
        if {$candidate <= 0 || $candidate >= 90 || [lsearch -real -exact $angles $candidate] >= 0} {
            continue
        }
        lappend unseen $candidate
    }

    # A ray with no interval left to bisect would join with nothing to validate it.
    if {[llength $unseen] == 0} {
        return [dict create action refused angle $angle miss $miss \
            reason "the unseen ray at $angle degrees misses the fit by [format %.2f $miss] ps, and no new unseen ray fits beside it"]
    }
    return [dict create action insert angle $angle miss $miss unseen $unseen]
}
