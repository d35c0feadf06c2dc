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

proc dogwatch::contour::unseen_angles {} {
    variable outside
    variable beside
    variable interior
    return [concat [dict keys $outside] [dict keys $beside] [dict keys $interior]]
}

proc dogwatch::contour::is_unseen {angle} {
    foreach value [unseen_angles] {
        if {$angle == $value} {
            return 1
        }
    }
    return 0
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

proc dogwatch::contour::instance {job} {
    set nodes {}
    set clock [dict get $job clock]
    set data [dict get $job data]
    set output [dict get $job output]
    set supplies [dict get $job supplies]
    set side [dogwatch::optional $job side]
    foreach port [dict get $job ports] {
        if {$port eq $clock} {
            lappend nodes clk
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

proc dogwatch::contour::plan_lines {job} {
    set plan [dogwatch::optional $job plan]
    set points [dogwatch::optional $job points]
    set count [llength $plan]
    set size [expr {max($count, 2)}]
    set lines [list "let nsearch = $count" "let ang = vector($size)" "let seedval = vector($size)" \
        "let seedfrom = vector($size)" "let cr = vector($size)" "let cr = 0 * cr" \
        "let stepval = vector($size)" "let stepval = 0 * stepval"]
    set index 0
    set angles {}
    foreach search $plan {
        set angle [dict get $search angle]
        set seed -1e9
        if {[dict exists $search seed] && [dict get $search seed] ne ""} {
            set seed [dict get $search seed]
        }
        set from 0
        if {[dict exists $search from]} {
            set position [lsearch -exact $angles [dict get $search from]]
            if {$position < 0} {
                error "search at $angle degrees is seeded from [dict get $search from], which is not traced before it"
            }
            set from [expr {$position + 1}]
        }
        lappend lines "let ang\[$index\] = [dogwatch::spice::number $angle]" \
            "let seedval\[$index\] = [dogwatch::spice::number $seed]" "let seedfrom\[$index\] = $from"
        if {[dict exists $search step]} {
            set step [dict get $search step]
            if {![string is double -strict $step] || $step <= 0} {
                error "search at $angle degrees has a first step of '$step', not a positive time in ps"
            }
            lappend lines "let stepval\[$index\] = [dogwatch::spice::number $step]"
        }
        lappend angles $angle
        incr index
    }
    set rays 0
    foreach angle $angles {
        if {$angle != 0 && $angle != 90} {
            set rays 1
        }
    }
    if {$rays && (0 ni $angles || 90 ni $angles)} {
        if {![dict exists $job s0] || ![dict exists $job h0]} {
            error "rays without a traced corner need s0 and h0"
        }
    }
    foreach key {s0 h0} {
        set value 0
        if {[dict exists $job $key]} {
            set value [dict get $job $key]
        }
        lappend lines "let $key = [dogwatch::spice::number $value]"
    }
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
    variable spare
    if {![string is integer -strict $spare]} {
        error "spare narrowing probes must be a whole number, got '$spare'"
    }
    lappend lines "let spare = $spare"
    if {[dict exists $job cqref]} {
        set phase [expr {[llength $plan] > 0 ? 1 : 2}]
        lappend lines "let cqref = [dogwatch::spice::number [dict get $job cqref]]" "let phase = $phase"
    } else {
        lappend lines "let cqref = -1" "let phase = 0"
    }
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
    set clock_ramp [ramp $conventions [dict get $job clock_slew] rise]
    set data_ramp [ramp $conventions [dict get $job data_slew] rise]
    if {[dict exists $job relaxed]} {
        set relaxed [dict get $job relaxed]
    } else {
        set relaxed [expr {$data_ramp + 1000.0}]
    }
    set step [largest_step $job]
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
        T_CLK [dogwatch::spice::number $clock_ramp] \
        T_STORE [dogwatch::spice::number [ramp $conventions $store_slew rise]] \
        T_DATA [dogwatch::spice::number $data_ramp] \
        INSTANCE [instance $job] \
        LOAD [dogwatch::spice::number [dict get $job load]] \
        PUSH [dogwatch::spice::number [expr {[dict get $conventions pushout] / 100.0}]] \
        T_STEP [dogwatch::spice::number $step] \
        TOLERANCE [dogwatch::spice::number $tolerance] \
        STORE_HOLD [dogwatch::spice::number $high] \
        GAP [dogwatch::spice::number $low] \
        SETTLE_BASE [dogwatch::spice::number $settle_base] \
        SETTLE_CQ [dogwatch::spice::number $settle_cq] \
        RELAXED [dogwatch::spice::number $relaxed] \
        PAIR $pair PAIR_COMMAND $pair_command PAIR_FILE $name.pair.raw SEARCHES $name.searches \
        PLAN [plan_lines $job]]
    lassign [pulse_settings $job $conventions $vdd] settings plan
    dict for {key value} $settings {
        dict set map $key [dogwatch::spice::number $value]
    }
    lassign [side_waves $job $plan $vdd] sources waves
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
    file delete [file join $folder $name.searches] [file join $folder $name.pair.raw]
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
    set result [dict create probes [dict get $end probes] log $source deck [file join $folder $name.sp] \
        cpu_seconds $dogwatch::spice::cpu_seconds]
    if {[dict exists $job cqref]} {
        dict set result cqref [dict get $job cqref]
        dict set result relaxed [dict get $job relaxed]
    } else {
        set reference [dogwatch::spice::record $text ref $source]
        dict set result cqref [dict get $reference cq]
        dict set result relaxed [dict get $reference relaxed]
        dict set result doublings [dict get $reference doublings]
    }
    set searches [dogwatch::spice::records $text result $source]
    set plan [dogwatch::optional $job plan]
    if {[llength $searches] != [llength $plan]} {
        error "$source: expected [llength $plan] search results, found [llength $searches]"
    }
    foreach search $searches expected $plan {
        if {abs([dict get $search angle] - [dict get $expected angle]) > 1e-9} {
            error "$source: search [dict get $search k] traced [dict get $search angle] degrees, expected [dict get $expected angle]"
        }
    }
    dict set result searches $searches
    set points [dogwatch::optional $job points]
    set direct [dogwatch::spice::records $text direct $source]
    if {[dict exists $job pair] && [dict get $job pair]} {
        set pair [dogwatch::spice::record $text pair $source]
        set points [lrepeat [dict get $pair points] {}]
    }
    if {[llength $direct] != [llength $points]} {
        error "$source: expected [llength $points] direct runs, found [llength $direct]"
    }
    dict set result direct $direct
    set probes [dogwatch::spice::records $text probe $source]
    foreach record [concat $probes $direct] {
        check_probe $record $source
    }
    dict set result probe_lines [llength $probes]
    return $result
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
        [dict create angle 0 seed $s0] \
        [dict create angle 90 seed $h0] \
        [dict create angle 45 seed $c] \
        [dict create angle 35 from 45] \
        [dict create angle 55 from 45] \
        [dict create angle 20 from 35] \
        [dict create angle 27.5 from 20] \
        [dict create angle 70 from 55] \
        [dict create angle 10 from 20] \
        [dict create angle 80 from 70] \
        [dict create angle 5 from 10] \
        [dict create angle 85 from 80]]
    foreach {angle from} [concat $outside $beside] {
        lappend plan [dict create angle $angle from $from]
    }
    set choices [expr {[dict size $interior]}]
    set angle [lindex [dict keys $interior] [expr {$turn % $choices}]]
    lappend plan [dict create angle $angle from [dict get $interior $angle]]
    return $plan
}
