namespace eval dogwatch::validate {
    variable first_stops 4    ;# first step of a search, in stops of the search
}

# Direct searches along every unseen ray of every committed contour, on the netlist and
# device models that the environment names (signoff sets SIGNOFF_HEADER and
# SIGNOFF_NETLIST). Returns the worst distance to the fit along the ray and the count.
# Each search starts at the radius that the characterisation found on that ray, not at
# the fit: the search grows from its seed until the pass and fail ends straddle the
# boundary of this simulation and then closes on it, so the seed sets its cost only,
# and a wrong fit costs no more probes than a right one. Its first step is first_stops
# stops of the search, since the seed lies within a stop of a boundary when this
# simulation is the characterisation's; the steps after it grow threefold.
proc dogwatch::validate::run {cell_name corner_name path workers} {
    return [run_cells [list $cell_name $path] $corner_name $workers]
}

# The same over several cells at once, given as {cell contour-file} pairs, in one pool of
# workers. The netlist that the environment names then holds every cell's subckt (a
# signoff bench that lists the cells hands over one netlist of all of them); each cell's
# trimmed models are cut for that cell alone. Returns the worst distance over all the
# cells and the count of unseen points over all of them.
proc dogwatch::validate::run_cells {pairs corner_name workers} {
    variable first_stops
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "the contour bench takes pairs of a cell and its contour file, not '$pairs'"
    }
    set first_step [expr {$first_stops * $dogwatch::contour::tolerance}]
    set corner [dogwatch::characterise::corner_config $corner_name]
    if {[info exists ::env(SIGNOFF_VDD)]} {
        dict set corner vdd $::env(SIGNOFF_VDD)
    }
    set names [dict keys $pairs]
    if {[llength $names] != [llength $pairs] / 2} {
        error "the contour bench names a cell twice: [lmap {name path} $pairs {set name}]"
    }
    set folder [file join $dogwatch::root build validate $corner_name [join $names +]]
    file delete -force $folder
    set jobs {}
    set models [dict create]
    set index 0
    foreach {cell_name path} $pairs {
        set cell [dogwatch::characterise::cell_config $cell_name]
        set contours [dogwatch::contours::read $path]
        dogwatch::check::sides $contours $path
        if {[info exists ::env(SIGNOFF_NETLIST)]} {
            set netlist [file normalize $::env(SIGNOFF_NETLIST)]
        } else {
            set netlist [dogwatch::characterise::netlist_path $cell]
        }
        # trimmed models, under signoff cut from the header that it hands over
        set shape [dict replace [dogwatch::characterise::job_shape $cell_name $cell $corner {}] netlist $netlist]
        if {[info exists ::env(SIGNOFF_HEADER)]} {
            set model_lines [dogwatch::models::bench_lines $::env(SIGNOFF_HEADER) $netlist $cell_name $shape \
                [file join $folder models $cell_name]]
        } else {
            set model_lines [dogwatch::models::lines $cell_name $netlist $corner_name $corner $shape]
        }
        dict for {key rows} $contours {
            set first [lindex $rows 0]
            if {[dict get $first cell] ne $cell_name} {
                error "$path:[dict get $first line]: contour of [dict get $first cell] in the file of $cell_name"
            }
            if {[dict get $first corner] ne $corner_name} {
                error "$path:[dict get $first line]: contour traced at [dict get $first corner], not $corner_name"
            }
            if {![dict exists $cell constrained [dict get $first pin]]} {
                error "$path:[dict get $first line]: $cell_name constrains no pin [dict get $first pin]"
            }
            lassign [dogwatch::contours::model $rows] model unseen
            if {[llength $unseen] == 0} {
                error "$path: contour $key has no unseen point"
            }
            set plan {}
            foreach point $unseen {
                lassign $point angle radius
                lappend plan [dict create angle $angle seed [seed $angle $radius] step $first_step role unseen]
            }
            set conventions [dogwatch::contours::conventions_of $rows]
            set base [dogwatch::characterise::job_shape $cell_name $cell $corner $conventions]
            set work [dict merge $base [dict create title "$cell_name unseen rays $key" netlist $netlist \
                model_lines $model_lines data [dict get $first pin] related [dict get $first related] \
                edges [dict get $first edges] side [dogwatch::contours::side_dict [dict get $first side]] \
                clock_slew [expr {[dict get $first clock_slew_ns] * 1000.0}] \
                data_slew [expr {[dict get $first data_slew_ns] * 1000.0}] load [expr {[dict get $first load_pf] * 1e-12}] \
                s0 [dict get $model s0] h0 [dict get $model h0] plan $plan]]
            set work [dogwatch::ages::apply $work [dict get $first age]]
            incr index
            set id contour$index
            dict set models $id [list $cell_name $key $model]
            lappend jobs [dict create id $id kind direct work $work runs [file join $folder runs] results [file join $folder results]]
        }
    }
    set outcome [dogwatch::commands::run_jobs $jobs $workers $folder]
    set worst 0.0
    set count 0
    dict for {id entry} $models {
        lassign $entry cell_name key model
        if {[dict get $outcome $id status] ne "ok"} {
            error "unseen search of contour $key of $cell_name failed: [dogwatch::characterise::last_line [dict get $outcome $id output]]"
        }
        set result [dogwatch::characterise::read_dict [file join $folder results $id.result]]
        foreach search [dict get $result searches] {
            set angle [dict get $search angle]
            set miss [expr {abs([dict get $search xh] - [dogwatch::fit::radius $model $angle])}]
            dogwatch::commands::say "  $key at $angle degrees: direct [format %.2f [dict get $search xh]] ps, fit [format %.2f [dogwatch::fit::radius $model $angle]] ps"
            if {$miss > $worst} {
                set worst $miss
            }
            incr count
        }
    }
    return [list $worst $count]
}

# The seed of a direct search along a ray: the product (s - s0)(h - h0) at a radius
proc dogwatch::validate::seed {angle radius} {
    if {![string is double -strict $radius] || $radius <= 0} {
        error "unseen point at $angle degrees has no positive radius: '$radius'"
    }
    set radians [expr {$angle * acos(-1) / 180.0}]
    return [expr {$radius * $radius * cos($radians) * sin($radians)}]
}
