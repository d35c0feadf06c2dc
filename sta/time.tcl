# OpenSTA: sta -no_init -exit sta/time.tcl, with the mapped design, its libraries and
# the fixed path named in the environment by dogwatch path

set written $::env(DOGWATCH_LIBERTY)
set kit $::env(DOGWATCH_KIT_LIB)
set sdf $::env(DOGWATCH_SDF)
set sdf_mode $::env(DOGWATCH_SDF_MODE)

# LIBRARIES AND NETLIST
foreach library $written {
    read_liberty $library
}
read_liberty $kit
read_verilog $::env(DOGWATCH_MAPPED)
link_design $::env(DOGWATCH_TOP)
read_sdc $::env(DOGWATCH_SDC)
if {$sdf_mode eq "read"} {
    read_sdf $sdf
}

foreach instance [get_cells *] {
    puts "DW instance name=[get_full_name $instance] cell=[get_full_name [get_property $instance liberty_cell]]"
}

# WORST PATHS
report_checks -path_delay max -format full_clock -digits 4
report_checks -path_delay min -format full_clock -digits 4

# FIXED PATH
proc driver_of {net} {
    set pins [get_pins -of_objects [get_nets $net] -filter "direction == output"]
    if {[llength $pins] != 1} {
        error "net $net has [llength $pins] drivers"
    }
    return [get_cells -of_objects $pins]
}

set launch [driver_of $::env(DOGWATCH_LAUNCH)]
set capture [driver_of $::env(DOGWATCH_CAPTURE)]
set launch_q [get_pins -of_objects [get_nets $::env(DOGWATCH_LAUNCH)] -filter "direction == output"]
set capture_d [get_pins [get_full_name $capture]/D]
set through -$::env(DOGWATCH_LAUNCH_SENSE)_through
set to -$::env(DOGWATCH_CAPTURE_SENSE)_to

set from [get_pins [get_full_name $launch]/CLK]
set pin [get_full_name $capture_d]

# Without a setup or hold arc at the capture D the path is not found at all, so the
# missing check is printed as paths=0 for dogwatch path to name. The points and the
# arrival compared with ngspice are those of the max path.
foreach {kind delay} {setup max hold min} {
    set ends [find_timing_paths -from $from $through $launch_q $to $capture_d -path_delay $delay]
    if {[llength $ends] > 1} {
        error "found [llength $ends] paths from $::env(DOGWATCH_LAUNCH) to the D pin of the $::env(DOGWATCH_CAPTURE) flop"
    }
    if {[llength $ends] == 0} {
        puts "DW check kind=$kind pin=$pin paths=0"
        continue
    }
    set end [lindex $ends 0]
    puts [format "DW check kind=%s pin=%s role=%s margin=%.6f slack=%.6f" $kind $pin [$end check_role] \
        [sta::time_sta_ui [$end margin]] [sta::time_sta_ui [$end slack]]]
    if {$delay eq "max"} {
        foreach point [get_property $end points] {
            set point_pin [get_property $point pin]
            puts "DW point pin=[get_full_name $point_pin] cell=[get_property [get_cells -of_objects $point_pin] ref_name] arrival=[format %.6f [get_property $point arrival]]"
        }
    }
}
report_checks -from $from $through $launch_q $to $capture_d -path_delay min_max \
    -format full_clock -digits 4 -fields {slew cap input_pins}

if {$sdf_mode eq "write"} {
    write_sdf -digits 4 $sdf
}
