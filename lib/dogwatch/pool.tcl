namespace eval dogwatch::pool {
    variable state
}

# The cores that this process may use. OMP_NUM_THREADS is a thread count for each
# simulator process (signoff sets it to 1 for its benches), not a count of processes,
# and nproc would take it for the core count, so it is left out here.
proc dogwatch::pool::cores {} {
    if {![catch {exec env -u OMP_NUM_THREADS nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Each job is a dict with id, command (a list), after (ids it waits for) and seeds (ids
# it waits for only to read what they left). A job whose prerequisite in after failed is
# not started and counts as failed; one in seeds may have failed. The word %worker% in
# a command becomes the number of the worker that runs it, which names its run folder.
proc dogwatch::pool::run {jobs workers {report {}}} {
    variable state
    if {![string is integer -strict $workers] || $workers < 1} {
        error "worker count must be a positive integer, got '$workers'"
    }
    array unset state
    set state(waiting) {}
    set state(running) 0
    set state(results) [dict create]
    set state(report) $report
    set ids {}
    foreach job $jobs {
        set id [dict get $job id]
        if {$id in $ids} {
            error "job $id is listed twice"
        }
        lappend ids $id
        foreach key {after seeds} {
            if {![dict exists $job $key]} {
                dict set job $key {}
            }
        }
        lappend state(waiting) $job
    }
    foreach job $state(waiting) {
        foreach prerequisite [concat [dict get $job after] [dict get $job seeds]] {
            if {$prerequisite ni $ids} {
                error "job [dict get $job id] waits for unknown job $prerequisite"
            }
        }
    }
    set state(workers) $workers
    set state(free) {}
    for {set slot 1} {$slot <= $workers} {incr slot} {
        lappend state(free) $slot
    }
    launch
    while {$state(running) > 0 || [llength $state(waiting)] > 0} {
        if {$state(running) == 0} {
            skip_blocked
            break
        }
        vwait dogwatch::pool::state(event)
        launch
        if {$state(running) == 0 && [llength $state(waiting)] > 0} {
            skip_blocked
        }
    }
    return $state(results)
}

proc dogwatch::pool::launch {} {
    variable state
    set keep {}
    foreach job $state(waiting) {
        set id [dict get $job id]
        set ready 1
        set blocked 0
        foreach prerequisite [dict get $job after] {
            if {![dict exists $state(results) $prerequisite]} {
                set ready 0
            } elseif {[dict get $state(results) $prerequisite status] ne "ok"} {
                set blocked 1
            }
        }
        foreach prerequisite [dict get $job seeds] {
            if {![dict exists $state(results) $prerequisite]} {
                set ready 0
            }
        }
        if {$blocked} {
            dict set state(results) $id [dict create status failed output "a job it waits for failed"]
            note $id failed
            continue
        }
        if {!$ready || $state(running) >= $state(workers)} {
            lappend keep $job
            continue
        }
        set slot [lindex $state(free) 0]
        set state(free) [lrange $state(free) 1 end]
        set command [lmap word [dict get $job command] {string map [list %worker% $slot] $word}]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        set state(output,$channel) ""
        fileevent $channel readable [list dogwatch::pool::collect $channel $id $slot]
        incr state(running)
    }
    set state(waiting) $keep
}

proc dogwatch::pool::skip_blocked {} {
    variable state
    foreach job $state(waiting) {
        dict set state(results) [dict get $job id] [dict create status failed output "never became ready"]
    }
    set state(waiting) {}
}

proc dogwatch::pool::collect {channel id slot} {
    variable state
    append state(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status failed
        append state(output,$channel) \n$message
    }
    dict set state(results) $id [dict create status $status output $state(output,$channel)]
    unset state(output,$channel)
    incr state(running) -1
    lappend state(free) $slot
    note $id $status
    set state(event) $id
}

proc dogwatch::pool::note {id status} {
    variable state
    if {$state(report) ne ""} {
        {*}$state(report) $id $status
    }
}
