package require Tcl 8.6

namespace eval dogwatch::netlist {
    # Tcl takes the longest alternative at each point, so a sized constant
    # wins over its size and a comment over a lone slash. An opening "/*" or
    # "(*" that never closes is matched alone and refused. Any character no
    # other branch takes falls to the last branch and is refused by the parser.
    variable token_pattern {\n|//[^\n]*|/\*(?:[^*]|\*+[^*/])*\*+/|/\*|\(\*(?:[^*]|\*+[^*)])*\*+\)|\(\*(?!\))|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[sS]?[a-zA-Z][0-9a-zA-Z_?]*|[0-9]+|[^ \t\r\f]}
    variable keywords {module endmodule input output inout wire assign}

    # ngspice folds node and instance names to lower case and treats gnd as
    # ground, so names are compared in lower case and gnd is never handed out.
    variable ground_names {0 gnd}

    # parser state of the file being read
    variable path {}
    variable tokens {}
    variable position 0
}

# PUBLIC COMMANDS

proc dogwatch::netlist::read_verilog {file} {
    variable path $file
    variable tokens
    variable position 0
    if {![file isfile $file]} {
        throw {DOGWATCH NETLIST} "$file: no such Verilog file"
    }
    set text [dogwatch::spice::readfile $file]
    set tokens [tokenize $text]
    check_brackets
    return [build [parse_module]]
}

proc dogwatch::netlist::subckt_ports {file cell} {
    if {![file isfile $file]} {
        throw {DOGWATCH NETLIST} "$file: no such SPICE file"
    }
    set text [dogwatch::spice::readfile $file]

    # CARDS
    set cards {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set raw [string trimright $raw \r]
        if {[string trim $raw] eq "" || [regexp {^\s*\*} $raw]} {
            continue
        }
        regsub {\s(\$|;|//).*$} $raw {} raw
        if {[string index $raw 0] eq "+"} {
            if {![llength $cards]} {
                throw {DOGWATCH NETLIST} "$file:$number: continuation line with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $raw 1 end]"
            continue
        }
        lappend cards [list $number $raw]
    }

    # SUBCIRCUITS
    set found {}
    set ended 0
    set open {}
    foreach card $cards {
        lassign $card line content
        set words [regexp -all -inline {\S+} $content]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                if {[llength $words] < 2} {
                    throw {DOGWATCH NETLIST} "$file:$line: .subckt without a name"
                }
                lappend open [list [lindex $words 1] $line]
                if {[lindex $words 1] ne $cell} {
                    continue
                }
                if {$found ne ""} {
                    throw {DOGWATCH NETLIST} \
                        "$file:$line: .subckt $cell is defined twice (first at line [lindex $found 0])"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string tolower $word] eq "params:" || [string first = $word] >= 0} {
                        break
                    }
                    if {$word in $ports} {
                        throw {DOGWATCH NETLIST} "$file:$line: .subckt $cell lists port $word twice"
                    }
                    lappend ports $word
                }
                set found [list $line $ports]
            }
            .ends {
                if {![llength $open]} {
                    throw {DOGWATCH NETLIST} "$file:$line: .ends without a .subckt"
                }
                if {$found ne "" && [lindex $open end 1] eq [lindex $found 0]} {
                    set ended 1
                }
                set open [lrange $open 0 end-1]
            }
        }
    }
    if {$found eq ""} {
        throw {DOGWATCH NETLIST} "$file: no .subckt $cell"
    }
    if {!$ended} {
        throw {DOGWATCH NETLIST} "$file:[lindex $found 0]: .subckt $cell has no .ends"
    }
    return [lindex $found 1]
}

proc dogwatch::netlist::spice {design sources supplies outputs} {
    variable ground_names
    if {[dict exists $design file]} {
        set where [dict get $design file]
    } else {
        set where "module [dict get $design module]"
    }

    # ASSIGNED ALIASES
    set parent {}
    set drivers {}
    set tie_lines {}
    set tied {}
    foreach assign [dict get $design assigns] {
        lassign $assign target value line
        if {[dict exists $drivers $target]} {
            lassign [dict get $drivers $target] earlier earlier_line
            if {$earlier ne $value} {
                throw {DOGWATCH NETLIST} \
                    "$where:$line: net $target is driven by two assigns, $earlier (line $earlier_line) and $value"
            }
            continue
        }
        dict set drivers $target [list $value $line]
        if {$value in {1'b0 1'b1}} {
            dict set tie_lines $target $line
            dict set tied $value 1
        }
        set target_root [find parent $target]
        set value_root [find parent $value]
        if {$target_root ne $value_root} {
            dict set parent $target_root $value_root
        }
    }

    # GROUPS
    # A port names its group ahead of a wire, so the nodes that take sources
    # and probes carry port names. Among equals the first declared wins.
    # Every net has at most one assign, so a group holds at most one constant.
    set ports [dict get $design ports]
    set members {}
    set constants {}
    foreach net [dict get $design nets] {
        dict lappend members [find parent $net] $net
    }
    foreach value [dict keys $tied] {
        dict set constants [find parent $value] $value
    }

    # NODE NAMES
    set reserved {}
    foreach name $ground_names {
        dict set reserved $name ground
    }
    dict for {port node} $supplies {
        if {![dict exists $reserved [string tolower $node]]} {
            dict set reserved [string tolower $node] "supply $port"
        }
    }
    set taken {}
    set group_node {}
    dict for {root nets} $members {
        if {[dict exists $constants $root]} {
            set line {}
            foreach net $nets {
                if {[dict exists $tie_lines $net]} {
                    set line [dict get $tie_lines $net]
                    break
                }
            }
            dict set group_node $root [tie $where $line $supplies [dict get $constants $root] "net [lindex $nets 0]"]
            continue
        }
        set chosen {}
        foreach net $nets {
            if {[dict exists $ports $net]} {
                set chosen $net
                break
            }
        }
        if {$chosen eq ""} {
            set chosen [lindex $nets 0]
        }
        set node [node_name $chosen]
        claim $where {} reserved taken $node "net $chosen"
        dict set group_node $root $node
    }
    set nodes {}
    foreach net [dict get $design nets] {
        dict set nodes $net [dict get $group_node [find parent $net]]
    }

    # INSTANCES
    set cell_ports {}
    set instance_names {}
    set output_drivers {}
    set lines {}
    foreach instance [dict get $design instances] {
        set name [dict get $instance name]
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        set line [dict get $instance line]

        if {![dict exists $cell_ports $cell]} {
            if {![dict exists $sources $cell]} {
                throw {DOGWATCH NETLIST} "$where:$line: instance $name: cell $cell has no SPICE source"
            }
            try {
                dict set cell_ports $cell [subckt_ports [dict get $sources $cell] $cell]
            } trap {DOGWATCH NETLIST} {message} {
                throw {DOGWATCH NETLIST} "$where:$line: instance $name: $message"
            }
        }
        set subckt [dict get $cell_ports $cell]
        set cell_outputs {}
        if {[dict exists $outputs $cell]} {
            set cell_outputs [dict get $outputs $cell]
        }
        dict for {pin net} $pins {
            if {$pin ni $subckt} {
                throw {DOGWATCH NETLIST} "$where:$line: instance $name connects pin $pin, which $cell lacks"
            }
        }

        set element X[node_name $name]
        set key [string tolower $element]
        if {[dict exists $instance_names $key]} {
            throw {DOGWATCH NETLIST} \
                "$where:$line: instances [dict get $instance_names $key] and $name both become $element"
        }
        dict set instance_names $key $name

        set connected {}
        foreach port $subckt {
            set net {}
            if {[dict exists $pins $port]} {
                set net [dict get $pins $port]
            }
            if {$net in {1'b0 1'b1}} {
                set node [tie $where $line $supplies $net "pin $port of instance $name"]
            } elseif {$net ne ""} {
                set node [dict get $nodes $net]
            } elseif {[dict exists $supplies $port]} {
                lappend connected [dict get $supplies $port]
                continue
            } elseif {$port in $cell_outputs} {
                set node [node_name ${name}_${port}_open]
                claim $where $line reserved taken $node "open pin $port of instance $name"
            } else {
                throw {DOGWATCH NETLIST} "$where:$line: instance $name leaves input $port of $cell open"
            }

            # Two outputs on one node, or an output on a rail, would short in
            # the transient, so both are refused here.
            if {$port in $cell_outputs} {
                set key [string tolower $node]
                if {[dict exists $reserved $key]} {
                    throw {DOGWATCH NETLIST} \
                        "$where:$line: instance $name drives output $port into node $node ([dict get $reserved $key])"
                }
                if {[dict exists $output_drivers $key]} {
                    throw {DOGWATCH NETLIST} \
                        "$where:$line: node $node is driven by [dict get $output_drivers $key] and by $port of instance $name"
                }
                dict set output_drivers $key "$port of instance $name"
            }
            lappend connected $node
        }
        lappend lines [join [concat $element $connected $cell]]
    }
    return [dict create lines $lines nodes $nodes]
}

# SPICE NAMES

proc dogwatch::netlist::node_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ node
    return $node
}

proc dogwatch::netlist::located {where line} {
    if {$line eq ""} {
        return "$where:"
    }
    return "$where:$line:"
}

proc dogwatch::netlist::claim {where line reservedName takenName node owner} {
    upvar 1 $reservedName reserved $takenName taken
    set key [string tolower $node]
    if {[dict exists $reserved $key]} {
        throw {DOGWATCH NETLIST} \
            "[located $where $line] $owner becomes node $node, which is the [dict get $reserved $key] node"
    }
    if {[dict exists $taken $key]} {
        throw {DOGWATCH NETLIST} \
            "[located $where $line] [dict get $taken $key] and $owner both become node $node"
    }
    dict set taken $key $owner
}

proc dogwatch::netlist::tie {where line supplies value owner} {
    set port [expr {$value eq "1'b1" ? "VPWR" : "VGND"}]
    if {![dict exists $supplies $port]} {
        throw {DOGWATCH NETLIST} \
            "[located $where $line] $owner is tied to $value, and the supplies name no $port node"
    }
    return [dict get $supplies $port]
}

proc dogwatch::netlist::find {parentName item} {
    upvar 1 $parentName parent
    set root $item
    while {[dict exists $parent $root]} {
        set root [dict get $parent $root]
    }
    while {$item ne $root} {
        set next [dict get $parent $item]
        dict set parent $item $root
        set item $next
    }
    return $root
}

# TOKENS

proc dogwatch::netlist::fail {line message} {
    variable path
    throw {DOGWATCH NETLIST} "$path:$line: $message"
}

proc dogwatch::netlist::tokenize {text} {
    variable token_pattern
    set found {}
    set line 1
    foreach span [regexp -all -inline -indices $token_pattern $text] {
        set word [string range $text {*}$span]
        if {$word eq "\n"} {
            incr line
        } elseif {[string match //* $word]} {
            continue
        } elseif {$word eq "/*"} {
            fail $line "comment is never closed"
        } elseif {$word eq "(*"} {
            fail $line "attribute is never closed"
        } elseif {[string match {/[*]*} $word] || [string match {([*]*} $word]} {
            incr line [regexp -all \n $word]
        } elseif {[string index $word 0] eq "\\" && [string length $word] > 1} {
            lappend found [list name [string range $word 1 end] $line]
        } elseif {[regexp {^[A-Za-z_]} $word]} {
            lappend found [list word $word $line]
        } elseif {[string first ' $word] >= 0} {
            lappend found [list constant $word $line]
        } elseif {[string is digit -strict $word]} {
            lappend found [list number $word $line]
        } else {
            lappend found [list punct $word $line]
        }
    }
    if {[string index $text end] eq "\n" && $line > 1} {
        incr line -1
    }
    lappend found [list end {} $line]
    return $found
}

proc dogwatch::netlist::check_brackets {} {
    variable tokens
    set closers {) ( ] [ \} \{}
    set open {}
    foreach token $tokens {
        lassign $token kind text line
        if {$kind ne "punct"} {
            continue
        }
        if {$text in {( [ \{}} {
            lappend open [list $text $line]
        } elseif {($text eq ";" && [llength $open])
                || ($text eq "." && [llength [lsearch -all -index 0 $open (]] > 1)} {
            # No bracket spans a statement end, and a pin starts only in the
            # instance's own parentheses, so the innermost open bracket is
            # the one left unclosed.
            lassign [lindex $open end] opener opened
            fail $opened "unbalanced '$opener' is never closed"
        } elseif {[dict exists $closers $text]} {
            if {![llength $open]} {
                fail $line "unbalanced '$text' closes nothing"
            }
            lassign [lindex $open end] opener opened
            if {$opener ne [dict get $closers $text]} {
                fail $line "unbalanced '$text' closes '$opener' of line $opened"
            }
            set open [lrange $open 0 end-1]
        }
    }
    if {[llength $open]} {
        lassign [lindex $open end] opener opened
        fail $opened "unbalanced '$opener' is never closed"
    }
}

proc dogwatch::netlist::peek {{ahead 0}} {
    variable tokens
    variable position
    set index [expr {min($position + $ahead, [llength $tokens] - 1)}]
    return [lindex $tokens $index]
}

proc dogwatch::netlist::advance {} {
    variable tokens
    variable position
    set token [lindex $tokens $position]
    if {$position < [llength $tokens] - 1} {
        incr position
    }
    return $token
}

proc dogwatch::netlist::shown {token} {
    if {[lindex $token 0] eq "end"} {
        return "end of file"
    }
    return '[lindex $token 1]'
}

proc dogwatch::netlist::is {token text} {
    return [expr {[lindex $token 0] in {punct word} && [lindex $token 1] eq $text}]
}

proc dogwatch::netlist::is_name {token} {
    variable keywords
    lassign $token kind text
    return [expr {$kind eq "name" || ($kind eq "word" && $text ni $keywords)}]
}

proc dogwatch::netlist::expect {text context} {
    set token [advance]
    if {![is $token $text]} {
        fail [lindex $token 2] "expected '$text' $context, found [shown $token]"
    }
    return $token
}

proc dogwatch::netlist::name {context} {
    set token [advance]
    if {![is_name $token]} {
        fail [lindex $token 2] "expected $context, found [shown $token]"
    }
    return [lindex $token 1]
}

proc dogwatch::netlist::integer {context} {
    set token [advance]
    if {[lindex $token 0] ne "number"} {
        fail [lindex $token 2] "expected an integer $context, found [shown $token]"
    }
    return [scan [lindex $token 1] %d]
}

# MODULE

proc dogwatch::netlist::parse_module {} {
    set token [advance]
    if {[lindex $token 0] eq "end"} {
        fail [lindex $token 2] "no module"
    }
    if {![is $token module]} {
        fail [lindex $token 2] "expected 'module', found [shown $token]"
    }
    set module [dict create name [name "a module name"] \
        header {} declarations {} order {} instances {} instance_lines {} assigns {}]

    # HEADER
    if {[is [peek] (]} {
        advance
        if {![is [peek] )]} {
            while 1 {
                set line [lindex [peek] 2]
                set port [name "a port name in the module header"]
                if {[dict exists $module header $port]} {
                    fail $line "port '$port' is listed twice in the module header"
                }
                dict set module header $port $line
                if {![is [peek] ,]} {
                    break
                }
                advance
            }
        }
        expect ) "after the port list"
    }
    expect ";" "after the module header"

    # BODY
    while 1 {
        set token [peek]
        set line [lindex $token 2]
        if {[lindex $token 0] eq "end"} {
            fail $line "module '[dict get $module name]' has no endmodule"
        }
        if {[is $token endmodule]} {
            advance
            break
        }
        if {[lindex $token 0] eq "word"} {
            switch -- [lindex $token 1] {
                input - output - inout - wire {
                    parse_declaration module
                    continue
                }
                assign {
                    parse_assign module
                    continue
                }
                module {
                    fail $line "module starts inside module '[dict get $module name]', which has no endmodule"
                }
            }
        }
        if {[is_name $token] && [is [peek 1] (]} {
            fail $line "instance of [lindex $token 1] has no name"
        }
        if {[is_name $token] && [is_name [peek 1]] && [is [peek 2] (]} {
            parse_instance module
            continue
        }
        if {[lindex $token 0] in {word name}} {
            fail $line "unknown statement '[lindex $token 1]'"
        }
        fail $line "unexpected [shown $token]"
    }

    # TRAILER
    set token [advance]
    if {[is $token module]} {
        fail [lindex $token 2] "second module '[lindex [peek] 1]', and exactly one module is read"
    }
    if {[lindex $token 0] ne "end"} {
        fail [lindex $token 2] "unexpected [shown $token] after endmodule"
    }
    return $module
}

proc dogwatch::netlist::parse_declaration {moduleName} {
    upvar 1 $moduleName module
    set keyword [lindex [advance] 1]
    set range {}
    if {[is [peek] \[]} {
        advance
        set msb [integer "as the range msb"]
        expect : "in the range"
        set lsb [integer "as the range lsb"]
        expect \] "after the range"
        set range [list $msb $lsb]
    }
    while 1 {
        set line [lindex [peek] 2]
        set net [name "a net name after $keyword"]
        declare module $net $keyword $range $line
        if {![is [peek] ,]} {
            break
        }
        advance
    }
    expect ";" "after the $keyword declaration"
}

# Yosys declares every port twice (input x; wire x;), so a name may carry one
# direction and one wire declaration, with the same range.
proc dogwatch::netlist::declare {moduleName net keyword range line} {
    upvar 1 $moduleName module
    if {$net in {1'b0 1'b1}} {
        fail $line "net name '$net' reads as a constant"
    }
    set role [expr {$keyword eq "wire" ? "wire" : "direction"}]
    if {![dict exists $module declarations $net]} {
        dict set module declarations $net [dict create range $range line $line]
        dict lappend module order $net
    }
    set declaration [dict get $module declarations $net]
    if {[dict exists $declaration $role]} {
        fail $line "'$net' is declared [dict get $declaration $role] at line [dict get $declaration line] and $keyword here"
    }
    if {[dict get $declaration range] ne $range} {
        fail $line "'$net' is declared [range_text [dict get $declaration range]] at line\
            [dict get $declaration line] and [range_text $range] here"
    }
    dict set module declarations $net $role $keyword
}

proc dogwatch::netlist::range_text {range} {
    if {$range eq ""} {
        return "one bit"
    }
    return "\[[join $range :]\]"
}

proc dogwatch::netlist::parse_assign {moduleName} {
    upvar 1 $moduleName module
    advance
    while 1 {
        set line [lindex [peek] 2]
        set target [parse_expression]
        expect = "in the assign"
        set value [parse_expression]
        dict lappend module assigns [list $target $value $line]
        if {![is [peek] ,]} {
            break
        }
        advance
    }
    expect ";" "after the assign"
}

proc dogwatch::netlist::parse_instance {moduleName} {
    upvar 1 $moduleName module
    set cell_token [advance]
    set line [lindex $cell_token 2]
    set cell [lindex $cell_token 1]
    set name [lindex [advance] 1]
    if {[dict exists $module instance_lines $name]} {
        fail $line "instance '$name' is defined twice (first at line [dict get $module instance_lines $name])"
    }
    dict set module instance_lines $name $line
    expect ( "after instance '$name'"
    set pins {}
    if {![is [peek] )]} {
        while 1 {
            set token [advance]
            if {[is $token )]} {
                fail [lindex $token 2] "instance '$name' has a ',' after its last connection"
            }
            if {![is $token .]} {
                fail [lindex $token 2] "instance '$name' connects by position, only .PIN(net) is read"
            }
            set pin_line [lindex [peek] 2]
            set pin [name "a pin name in instance '$name'"]
            if {[dict exists $pins $pin]} {
                fail $pin_line "instance '$name' connects pin $pin twice"
            }
            expect ( "after pin $pin of instance '$name'"
            if {[is [peek] )]} {
                dict set pins $pin {}
            } else {
                dict set pins $pin [parse_expression]
            }
            expect ) "after the connection of pin $pin"
            if {![is [peek] ,]} {
                break
            }
            advance
        }
    }
    expect ) "after the connections of instance '$name'"
    expect ";" "after instance '$name'"
    dict lappend module instances [dict create name $name cell $cell pins $pins line $line]
}

# EXPRESSIONS
# An expression is kept as {ref NAME LINE}, {bit NAME INDEX LINE},
# {part NAME MSB LSB LINE}, {constant TEXT LINE}, {concat PARTS LINE} or
# {repeat COUNT PARTS LINE}, and turned into bits once every net is declared.

proc dogwatch::netlist::parse_expression {} {
    set token [peek]
    lassign $token kind text line
    if {$kind eq "constant"} {
        advance
        return [list constant $text $line]
    }
    if {$kind eq "number"} {
        fail $line "unsized number '$text'"
    }
    if {[is $token \{]} {
        advance
        if {[lindex [peek] 0] eq "number" && [is [peek 1] \{]} {
            set count [integer "as the repeat count"]
            advance
            set parts [parse_list]
            expect \} "after the repeated concatenation"
            expect \} "after the repeat"
            return [list repeat $count $parts $line]
        }
        set parts [parse_list]
        expect \} "after the concatenation"
        return [list concat $parts $line]
    }
    set net [name "a net, constant or concatenation"]
    if {![is [peek] \[]} {
        return [list ref $net $line]
    }
    advance
    set msb [integer "as the index of '$net'"]
    if {[is [peek] :]} {
        advance
        set lsb [integer "as the lsb of the part-select of '$net'"]
        expect \] "after the part-select"
        return [list part $net $msb $lsb $line]
    }
    expect \] "after the bit-select"
    return [list bit $net $msb $line]
}

proc dogwatch::netlist::parse_list {} {
    set parts [list [parse_expression]]
    while {[is [peek] ,]} {
        advance
        lappend parts [parse_expression]
    }
    return $parts
}

# DESIGN

proc dogwatch::netlist::build {module} {
    variable path
    set declarations [dict get $module declarations]
    set header [dict get $module header]

    # PORTS
    dict for {port line} $header {
        if {![dict exists $declarations $port direction]} {
            fail $line "port '$port' has no input, output or inout declaration"
        }
    }
    foreach net [dict get $module order] {
        set declaration [dict get $declarations $net]
        if {[dict exists $declaration direction] && ![dict exists $header $net]} {
            fail [dict get $declaration line] \
                "'$net' is declared [dict get $declaration direction] but is not in the module header"
        }
    }
    set ports {}
    foreach port [dict keys $header] {
        foreach bit [bits $declarations $port] {
            dict set ports $bit [dict get $declarations $port direction]
        }
    }

    # NETS
    set owners {}
    set nets {}
    foreach net [dict get $module order] {
        foreach bit [bits $declarations $net] {
            if {[dict exists $owners $bit]} {
                fail [dict get $declarations $net line] \
                    "net '$bit' of '$net' is also a bit of '[dict get $owners $bit]'"
            }
            dict set owners $bit $net
            lappend nets $bit
        }
    }

    # INSTANCES
    set instances {}
    foreach instance [dict get $module instances] {
        set name [dict get $instance name]
        set line [dict get $instance line]
        set pins {}
        dict for {pin expression} [dict get $instance pins] {
            if {$expression eq ""} {
                dict set pins $pin {}
                continue
            }
            set connected [resolve $declarations $expression]
            if {[llength $connected] != 1} {
                fail [lindex $expression end] \
                    "pin $pin of instance '$name' connects [llength $connected] bits, and cell pins take one"
            }
            dict set pins $pin [lindex $connected 0]
        }
        lappend instances [dict create name $name cell [dict get $instance cell] pins $pins line $line]
    }

    # ASSIGNS
    set assigns {}
    foreach assign [dict get $module assigns] {
        lassign $assign target value line
        set target_bits [resolve $declarations $target]
        set value_bits [resolve $declarations $value]
        if {[llength $target_bits] != [llength $value_bits]} {
            fail $line "assign of [llength $value_bits] bits to [llength $target_bits] bits"
        }
        foreach target_bit $target_bits value_bit $value_bits {
            if {$target_bit in {1'b0 1'b1}} {
                fail $line "assign to a constant"
            }
            lappend assigns [list $target_bit $value_bit $line]
        }
    }

    return [dict create file $path module [dict get $module name] ports $ports nets $nets \
        instances $instances assigns $assigns]
}

proc dogwatch::netlist::bits {declarations net} {
    set range [dict get $declarations $net range]
    if {$range eq ""} {
        return [list $net]
    }
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set found {}
    for {set index $msb} {$index != $lsb + $step} {incr index $step} {
        lappend found "$net\[$index\]"
    }
    return $found
}

proc dogwatch::netlist::resolve {declarations expression} {
    set line [lindex $expression end]
    switch -- [lindex $expression 0] {
        constant {
            return [constant_bits $line [lindex $expression 1]]
        }
        concat {
            set found {}
            foreach part [lindex $expression 1] {
                lappend found {*}[resolve $declarations $part]
            }
            return $found
        }
        repeat {
            lassign $expression - count parts
            if {$count < 1} {
                fail $line "repeat count $count"
            }
            set one {}
            foreach part $parts {
                lappend one {*}[resolve $declarations $part]
            }
            return [lrepeat $count {*}$one]
        }
    }

    set net [lindex $expression 1]
    if {![dict exists $declarations $net]} {
        fail $line "undeclared net '$net'"
    }
    set range [dict get $declarations $net range]
    switch -- [lindex $expression 0] {
        ref {
            return [bits $declarations $net]
        }
        bit {
            set index [lindex $expression 2]
            check_index $line $net $range $index
            return [list "$net\[$index\]"]
        }
        part {
            lassign $expression - - msb lsb
            check_index $line $net $range $msb
            check_index $line $net $range $lsb
            if {$msb != $lsb && ($msb > $lsb) != ([lindex $range 0] > [lindex $range 1])} {
                fail $line "part-select $net\[$msb:$lsb\] runs against the declared range [range_text $range]"
            }
            set step [expr {$msb >= $lsb ? -1 : 1}]
            set found {}
            for {set index $msb} {$index != $lsb + $step} {incr index $step} {
                lappend found "$net\[$index\]"
            }
            return $found
        }
    }
}

proc dogwatch::netlist::check_index {line net range index} {
    if {$range eq ""} {
        fail $line "'$net' is one bit and has no index $index"
    }
    lassign $range msb lsb
    if {$index < min($msb, $lsb) || $index > max($msb, $lsb)} {
        fail $line "index $index is outside '$net' [range_text $range]"
    }
}

proc dogwatch::netlist::constant_bits {line text} {
    if {![regexp {^([0-9]*)'[sS]?([bBoOdDhH])([0-9a-zA-Z_?]+)$} $text -> size base digits]} {
        fail $line "malformed constant '$text'"
    }
    if {$size eq ""} {
        fail $line "unsized constant '$text'"
    }
    set size [scan $size %d]
    set digits [string map {_ {}} $digits]
    if {$size < 1 || $digits eq ""} {
        fail $line "malformed constant '$text'"
    }
    if {[regexp {[xXzZ?]} $digits]} {
        fail $line "constant '$text' has x or z bits, which no node can take"
    }
    set base [string tolower $base]
    set pattern [dict get {b {^[01]+$} o {^[0-7]+$} d {^[0-9]+$} h {^[0-9a-fA-F]+$}} $base]
    if {![regexp $pattern $digits]} {
        fail $line "malformed constant '$text'"
    }

    if {$base eq "d"} {
        set value [string trimleft $digits 0]
        if {$value eq ""} {
            set value 0
        }
        set binary {}
        while {$value > 0} {
            set binary [expr {$value % 2}]$binary
            set value [expr {$value / 2}]
        }
    } else {
        set width [dict get {b 1 o 3 h 4} $base]
        set binary {}
        foreach digit [split $digits {}] {
            append binary [format %0${width}b [scan $digit %x]]
        }
    }
    set binary [string trimleft $binary 0]
    if {[string length $binary] > $size} {
        fail $line "constant '$text' does not fit in $size bits"
    }
    set binary [string repeat 0 [expr {$size - [string length $binary]}]]$binary
    return [lmap bit [split $binary {}] {string cat 1'b $bit}]
}
