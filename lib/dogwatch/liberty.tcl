package require Tcl 8.6

namespace eval dogwatch::liberty {
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable required [concat $thresholds {time_unit capacitive_load_unit voltage_unit}]
    variable header_numbers [concat $thresholds {
        slew_derate_from_library default_max_transition
        violation_delay_degrade_pct nom_voltage nom_temperature nom_process
    }]
    variable pin_numbers {
        capacitance rise_capacitance fall_capacitance max_capacitance max_transition
    }
    variable pin_strings {direction clock function}
    variable table_kinds {
        cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint
    }

    # Groups kept in the tree, by parent group. Every other group is still
    # parsed for syntax but dropped on close, which keeps the power tables
    # of a full kit library out of memory.
    variable kept {
        {} {library 1}
        library {operating_conditions 1 lu_table_template 1 cell 1}
        cell {ff 1 latch 1 pin 1}
        pin {timing 1}
        timing {* 1}
    }

    variable scales {
        time {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
        voltage {v 1 mv 1e-3 uv 1e-6 kv 1e3}
        capacitance {f 1 mf 1e-3 uf 1e-6 nf 1e-9 pf 1e-12 ff 1e-15}
    }

    # Slashes and backslashes are left out of words so that a comment or a
    # line continuation can never be swallowed by the word before it. Any
    # character no other branch takes falls to the last branch and is
    # reported as stray.
    variable token_pattern {\n|/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|[{}();:,]|\\\r?\n|[^\s{}();:,"\\/]+|[^ \t\r\f]}
}

# PUBLIC COMMANDS

proc dogwatch::liberty::read {path} {
    return [load $path 0 {}]
}

proc dogwatch::liberty::read_cells {path cells} {
    set library [load $path 1 $cells]
    foreach cell $cells {
        if {![dict exists $library cells $cell]} {
            fail $path [dict get $library line] \
                "library '[dict get $library name]' has no cell '$cell'"
        }
    }
    return $library
}

proc dogwatch::liberty::timing {library cell pin type {related {}}} {
    if {![is_library $library]} {
        set library [read_cells $library [list $cell]]
    }
    set path [dict get $library file]
    if {![dict exists $library cells $cell]} {
        throw {DOGWATCH LIBERTY LOOKUP} "$path: no cell '$cell'"
    }
    if {![dict exists $library cells $cell pins $pin]} {
        throw {DOGWATCH LIBERTY LOOKUP} "$path: cell '$cell' has no pin '$pin'"
    }

    set found {}
    foreach arc [dict get $library cells $cell pins $pin timings] {
        if {[dict get $arc timing_type] ne $type} {
            continue
        }
        if {$related ne ""} {
            if {![dict exists $arc related_pin]} {
                continue
            }
            if {$related ni [regexp -all -inline {\S+} [dict get $arc related_pin]]} {
                continue
            }
        }
        lappend found $arc
    }
    return $found
}

proc dogwatch::liberty::header_conventions {library} {
    variable thresholds
    set header [dict get $library header]
    set conventions {}
    foreach name [concat $thresholds {
        slew_derate_from_library violation_delay_degrade_pct default_max_transition
    }] {
        if {[dict exists $header $name]} {
            dict set conventions $name [dict get $header $name]
        }
    }
    return $conventions
}

# HELPERS

proc dogwatch::liberty::fail {path line message} {
    throw {DOGWATCH LIBERTY SYNTAX} "$path:$line: $message"
}

proc dogwatch::liberty::number {path line name value} {
    if {![string is double -strict $value]} {
        fail $path $line "$name value '$value' is not a number"
    }
    return $value
}

proc dogwatch::liberty::is_library {value} {
    if {[catch {dict exists $value cells} exists]} {
        return 0
    }
    return [expr {$exists && [dict exists $value file]}]
}

# Simple attributes of a node as name -> {value line}, last one wins
proc dogwatch::liberty::simple_attributes {node} {
    set attributes {}
    foreach {name value line} [lindex $node 3] {
        dict set attributes $name [list $value $line]
    }
    return $attributes
}

# Complex attributes of a node as name -> {arguments line argument_lines}
proc dogwatch::liberty::complex_attributes {node} {
    set attributes {}
    foreach {name arguments line argument_lines} [lindex $node 4] {
        dict set attributes $name [list $arguments $line $argument_lines]
    }
    return $attributes
}

# Comma separated numbers from every argument of a complex attribute
proc dogwatch::liberty::numbers {path name arguments argument_lines} {
    set result {}
    foreach argument $arguments line $argument_lines {
        foreach field [split $argument ,] {
            lappend result [number $path $line $name [string trim $field]]
        }
    }
    return $result
}

proc dogwatch::liberty::unit {path line name value kind} {
    variable scales
    if {![regexp {^\s*([^a-zA-Z\s]+)\s*([a-zA-Z]+)\s*$} $value -> amount suffix]
            || ![string is double -strict $amount]
            || ![dict exists $scales $kind [string tolower $suffix]]} {
        fail $path $line "$name value '$value' is not a $kind unit"
    }
    return [expr {$amount * [dict get $scales $kind [string tolower $suffix]]}]
}

# PARSER

# Returns the library group as a node {type arguments line simple complex
# groups}. Simple attributes are a flat list of name value line, complex
# attributes a flat list of name arguments line argument_lines.
proc dogwatch::liberty::parse {path text filter cells} {
    variable token_pattern
    variable kept

    set line 1
    set last 1
    set depth 0
    set state statement
    set type(0) ""
    set skip(0) 0
    set library {}

    foreach token [regexp -all -inline $token_pattern $text] {
        set here $line

        # Patterns and arms of this switch are separate words. A braced
        # switch body that holds backslashes is not byte compiled, and its
        # arms would then be compiled again for every token.
        switch -- [string index $token 0] \n {
            incr line
            continue
        } \\ {
            if {[string length $token] == 1} {
                fail $path $here "stray '\\'"
            }
            incr line
            continue
        } / {
            if {[string length $token] == 1} {
                fail $path $here "stray '/' (unterminated comment?)"
            }
            incr line [regexp -all {\n} $token]
            continue
        } \" {
            if {[string length $token] == 1} {
                fail $path $here "unterminated string"
            }
            set class string
            set value [string range $token 1 end-1]
            if {[string first \n $value] >= 0} {
                incr line [regexp -all {\n} $value]
                regsub -all {\\\r?\n} $value "" value
            }
        } \{ {
            set class open
        } \} {
            set class close
        } ( {
            set class left
        } ) {
            set class right
        } \; {
            set class end
        } : {
            set class colon
        } , {
            set class comma
        } default {
            set class word
            set value $token
        }
        set last $here

        switch -- $state {
            statement {
                switch -- $class {
                    word {
                        set name $value
                        set name_line $here
                        set state named
                    }
                    close {
                        if {$depth == 0} {
                            fail $path $here "unbalanced '\}'"
                        }
                        if {!$skip($depth)} {
                            set node [list $type($depth) $arguments($depth) $start($depth) \
                                $simple($depth) $complex($depth) $groups($depth)]
                            incr depth -1
                            if {$depth == 0} {
                                set library $node
                                set state done
                            } else {
                                lappend groups($depth) $node
                            }
                        } else {
                            incr depth -1
                        }
                    }
                    default {
                        fail $path $here "unexpected '$token'"
                    }
                }
            }
            named {
                switch -- $class {
                    colon {
                        set state value
                    }
                    left {
                        set values {}
                        set value_lines {}
                        set state argument_first
                    }
                    default {
                        fail $path $here "expected ':' or '(' after '$name', found '$token'"
                    }
                }
            }
            value {
                if {$class ni {word string}} {
                    fail $path $here "missing value for '$name'"
                }
                set attribute $value
                set state value_end
            }
            value_end {
                if {$class ne "end"} {
                    fail $path $here "expected ';' after '$name : $attribute', found '$token'"
                }
                if {$depth == 0} {
                    fail $path $name_line "attribute '$name' outside the library group"
                }
                if {!$skip($depth)} {
                    lappend simple($depth) $name $attribute $name_line
                }
                set state statement
            }
            argument_first - argument {
                if {$class in {word string}} {
                    lappend values $value
                    lappend value_lines $here
                    set state separator
                } elseif {$class eq "right" && $state eq "argument_first"} {
                    set state arguments_end
                } else {
                    fail $path $here "unexpected '$token' in the arguments of '$name'"
                }
            }
            separator {
                switch -- $class {
                    comma {
                        set state argument
                    }
                    right {
                        set state arguments_end
                    }
                    default {
                        fail $path $here "expected ',' or ')' in the arguments of '$name', found '$token'"
                    }
                }
            }
            arguments_end {
                switch -- $class {
                    open {
                        if {$depth == 0 && $name ne "library"} {
                            fail $path $name_line "expected a library group, found '$name'"
                        }
                        set parent $type($depth)
                        set keep [expr {!$skip($depth)
                            && ([dict exists $kept $parent $name] || [dict exists $kept $parent *])}]
                        if {$keep && $filter && $name eq "cell"} {
                            set keep [expr {[lindex $values 0] in $cells}]
                        }
                        incr depth
                        set type($depth) $name
                        set skip($depth) [expr {!$keep}]
                        set start($depth) $name_line
                        if {$keep} {
                            set arguments($depth) $values
                            set simple($depth) {}
                            set complex($depth) {}
                            set groups($depth) {}
                        }
                        set state statement
                    }
                    end {
                        if {$depth == 0} {
                            fail $path $name_line "attribute '$name' outside the library group"
                        }
                        if {!$skip($depth)} {
                            lappend complex($depth) $name $values $name_line $value_lines
                        }
                        set state statement
                    }
                    default {
                        fail $path $here "expected '\{' or ';' after '$name (...)', found '$token'"
                    }
                }
            }
            done {
                fail $path $here "unexpected '$token' after the end of the library group"
            }
        }
    }

    # End of file
    if {$state ne "done"} {
        if {$depth > 0} {
            fail $path $last "unexpected end of file, '$type($depth)' group from line $start($depth) is not closed"
        }
        if {$state ne "statement"} {
            fail $path $last "unexpected end of file after '$name'"
        }
        fail $path $last "no library group"
    }
    return $library
}

# INTERPRETATION

proc dogwatch::liberty::load {path filter cells} {
    set channel [open $path r]
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }
    return [build $path [parse $path $text $filter $cells]]
}

proc dogwatch::liberty::build {path node} {
    set line [lindex $node 2]
    set library [dict create file $path name [lindex $node 1 0] line $line]
    dict set library header [header $path $node]

    set templates {}
    set conditions {}
    set cells {}
    foreach group [lindex $node 5] {
        set name [lindex $group 1 0]
        switch -- [lindex $group 0] {
            lu_table_template {
                dict set templates $name [template $path $group]
            }
            operating_conditions {
                dict set conditions $name [operating_conditions $path $group]
            }
            cell {
                dict set cells $name [cell $path $group $templates]
            }
        }
    }
    dict set library templates $templates
    dict set library operating_conditions $conditions
    dict set library cells $cells
    return $library
}

proc dogwatch::liberty::header {path node} {
    variable required
    variable header_numbers
    set line [lindex $node 2]
    set name [lindex $node 1 0]

    # Simple attributes in file order
    set raw {}
    foreach {attribute value at} [lindex $node 3] {
        lappend raw $attribute $value
    }
    set simple [simple_attributes $node]
    set complex [complex_attributes $node]

    foreach attribute $required {
        if {![dict exists $simple $attribute] && ![dict exists $complex $attribute]} {
            fail $path $line "library '$name' has no $attribute attribute"
        }
    }

    set header {}
    foreach attribute $header_numbers {
        if {[dict exists $simple $attribute]} {
            lassign [dict get $simple $attribute] value at
            dict set header $attribute [number $path $at $attribute $value]
        }
    }
    if {![dict exists $header slew_derate_from_library]} {
        dict set header slew_derate_from_library 1.0
    }
    if {[dict exists $simple delay_model]} {
        dict set header delay_model [lindex [dict get $simple delay_model] 0]
    }

    # Units in seconds, volts and farads
    foreach {attribute kind} {time_unit time voltage_unit voltage} {
        if {![dict exists $simple $attribute]} {
            fail $path $line "$attribute of library '$name' must be a simple attribute"
        }
        lassign [dict get $simple $attribute] value at
        dict set header $attribute [unit $path $at $attribute $value $kind]
    }
    if {![dict exists $complex capacitive_load_unit]} {
        fail $path $line "capacitive_load_unit of library '$name' must be a complex attribute"
    }
    lassign [dict get $complex capacitive_load_unit] arguments at
    if {[llength $arguments] != 2} {
        fail $path $at "capacitive_load_unit takes a value and a unit"
    }
    lassign $arguments amount suffix
    dict set header capacitive_load_unit \
        [unit $path $at capacitive_load_unit "$amount$suffix" capacitance]

    dict set header raw $raw
    return $header
}

proc dogwatch::liberty::template {path node} {
    set template {}
    dict for {name entry} [simple_attributes $node] {
        if {[string match variable_* $name]} {
            dict set template $name [lindex $entry 0]
        }
    }
    dict for {name entry} [complex_attributes $node] {
        if {[string match index_* $name]} {
            lassign $entry arguments line argument_lines
            dict set template $name [numbers $path $name $arguments $argument_lines]
        }
    }
    return $template
}

proc dogwatch::liberty::operating_conditions {path node} {
    set conditions {}
    set simple [simple_attributes $node]
    foreach name {voltage process temperature} {
        if {[dict exists $simple $name]} {
            lassign [dict get $simple $name] value line
            dict set conditions $name [number $path $line $name $value]
        }
    }
    return $conditions
}

proc dogwatch::liberty::cell {path node templates} {
    set cell [dict create line [lindex $node 2]]
    set simple [simple_attributes $node]
    if {[dict exists $simple area]} {
        lassign [dict get $simple area] value line
        dict set cell area [number $path $line area $value]
    }

    set pins {}
    foreach group [lindex $node 5] {
        switch -- [lindex $group 0] {
            ff - latch {
                set storage [dict create names [lindex $group 1] line [lindex $group 2]]
                dict for {name entry} [simple_attributes $group] {
                    dict set storage $name [lindex $entry 0]
                }
                dict set cell [lindex $group 0] $storage
            }
            pin {
                set pin [pin $path $group $templates]
                foreach name [lindex $group 1] {
                    dict set pins $name $pin
                }
            }
        }
    }
    dict set cell pins $pins
    return $cell
}

proc dogwatch::liberty::pin {path node templates} {
    variable pin_numbers
    variable pin_strings
    set pin [dict create line [lindex $node 2]]
    set simple [simple_attributes $node]
    foreach name $pin_strings {
        if {[dict exists $simple $name]} {
            dict set pin $name [lindex [dict get $simple $name] 0]
        }
    }
    foreach name $pin_numbers {
        if {[dict exists $simple $name]} {
            lassign [dict get $simple $name] value line
            dict set pin $name [number $path $line $name $value]
        }
    }

    set timings {}
    foreach group [lindex $node 5] {
        lappend timings [timing_group $path $group $templates]
    }
    dict set pin timings $timings
    return $pin
}

proc dogwatch::liberty::timing_group {path node templates} {
    variable table_kinds
    set timing [dict create line [lindex $node 2] timing_type combinational]
    set simple [simple_attributes $node]
    foreach name {related_pin timing_type timing_sense when} {
        if {[dict exists $simple $name]} {
            dict set timing $name [lindex [dict get $simple $name] 0]
        }
    }
    if {[dict exists $simple violation_delay_degrade_pct]} {
        lassign [dict get $simple violation_delay_degrade_pct] value line
        dict set timing violation_delay_degrade_pct \
            [number $path $line violation_delay_degrade_pct $value]
    }

    # Groups without values (current source vectors and the like) are not
    # tables, so they are only an error for the usual delay and constraint kinds.
    set tables {}
    foreach group [lindex $node 5] {
        set kind [lindex $group 0]
        set complex [complex_attributes $group]
        if {![dict exists $complex values]} {
            if {$kind in $table_kinds} {
                fail $path [lindex $group 2] "$kind table has no values"
            }
            continue
        }
        if {[dict exists $tables $kind]} {
            fail $path [lindex $group 2] "second $kind table in one timing group"
        }
        dict set tables $kind [table $path $group $complex $templates]
    }
    dict set timing tables $tables
    return $timing
}

proc dogwatch::liberty::table {path node complex templates} {
    lassign $node kind arguments line
    set name [lindex $arguments 0]
    if {[dict exists $templates $name]} {
        set template [dict get $templates $name]
    } elseif {$name eq "scalar"} {
        set template {}
    } else {
        fail $path $line "$kind refers to unknown template '$name'"
    }

    set table [dict create template $name line $line]
    foreach axis {1 2 3} {
        if {[dict exists $template variable_$axis]} {
            dict set table variable_$axis [dict get $template variable_$axis]
        }
        if {[dict exists $complex index_$axis]} {
            lassign [dict get $complex index_$axis] index_arguments index_line index_lines
            dict set table index_$axis [numbers $path index_$axis $index_arguments $index_lines]
        } elseif {[dict exists $template index_$axis]} {
            dict set table index_$axis [dict get $template index_$axis]
        }
    }

    # Expected shape
    if {([dict exists $table index_2] && ![dict exists $table index_1])
            || ([dict exists $table index_3] && ![dict exists $table index_2])} {
        fail $path $line "$kind skips an index axis"
    }
    if {[dict exists $table index_3]} {
        set rows [expr {[llength [dict get $table index_1]] * [llength [dict get $table index_2]]}]
        set columns [llength [dict get $table index_3]]
    } elseif {[dict exists $table index_2]} {
        set rows [llength [dict get $table index_1]]
        set columns [llength [dict get $table index_2]]
    } elseif {[dict exists $table index_1]} {
        set rows 1
        set columns [llength [dict get $table index_1]]
    } else {
        set rows 1
        set columns 1
    }

    lassign [dict get $complex values] value_arguments values_line value_lines
    if {[llength $value_arguments] != $rows} {
        fail $path $values_line "$kind has [llength $value_arguments] rows of values, expected $rows"
    }
    set values {}
    foreach argument $value_arguments at $value_lines {
        set row [numbers $path $kind [list $argument] [list $at]]
        if {[llength $row] != $columns} {
            fail $path $at "$kind row has [llength $row] values, expected $columns"
        }
        lappend values $row
    }
    dict set table values $values
    return $table
}
