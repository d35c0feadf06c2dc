package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require dogwatch
if {[info commands ::dogwatch::netlist::read_verilog] eq ""} {
    source [file join $root lib dogwatch netlist.tcl]
}

proc case {name} {
    return [file join $::here cases netlist_$name.v]
}

proc read_case {name} {
    return [dogwatch::netlist::read_verilog [case $name]]
}

set cells [file join $here cases netlist_cells.spice]
set sources [dict create netlist_inv $cells netlist_dff $cells]
set supplies {VPWR vdd VPB vdd VGND 0 VNB 0}
set outputs {netlist_inv Y netlist_dff {Q Q_N}}

proc spice_case {name} {
    return [dogwatch::netlist::spice [read_case $name] $::sources $::supplies $::outputs]
}

# SMALL NETLIST
set small [read_case small]

test small-module {module name} -body {
    dict get $small module
} -result small

test small-ports {ports expanded to bits, most significant first} -body {
    dict get $small ports
} -result {clk input {din[1]} input {din[0]} input {q[1]} output {q[0]} output y output}

test small-nets {every declared bit once, ports and wires} -body {
    dict get $small nets
} -result {clk {din[1]} {din[0]} {q[1]} {q[0]} y din_n}

test small-instances {instances with pins, empty connection and line} -body {
    dict get $small instances
} -result {{name u_inv cell netlist_inv pins {A {din[1]} Y din_n} line 12} {name u_flop cell netlist_dff pins {CLK clk D din_n Q {q[0]} Q_N {}} line 16}}

test small-assigns {assigns bit by bit with their lines} -body {
    dict get $small assigns
} -result {{{q[1]} 1'b0 22} {y {q[0]} 23}}

test small-lines {instance lines in subcircuit port order} -body {
    dict get [dogwatch::netlist::spice $small $sources $supplies $outputs] lines
} -result {{Xu_inv din_1_ 0 0 vdd vdd din_n netlist_inv} {Xu_flop clk din_n 0 0 vdd vdd q_0_ u_flop_Q_N_open netlist_dff}}

test small-nodes {every bit-net mapped, alias merged, tie on ground} -body {
    dict get [dogwatch::netlist::spice $small $sources $supplies $outputs] nodes
} -result {clk clk {din[1]} din_1_ {din[0]} din_0_ {q[1]} 0 {q[0]} q_0_ y q_0_ din_n din_n}

test tie-pin {a constant on a pin and an empty supply pin take the supply nodes} -body {
    dict get [spice_case tie] lines
} -result {{Xu_tie vdd 0 0 vdd vdd y netlist_inv}}

test same-assign {an assign repeated with the same value is one alias} -body {
    dict get [spice_case same_assign] nodes
} -result {a a y a}

# ALIAS NAMES
# The group name does not depend on which side of the assign a net is on,
# and a port names its group whether it is declared before or after the wire.
test alias-nodes {group names from both sides and both declaration orders} -body {
    dict get [spice_case alias] nodes
} -result {early early first first second first third third fourth third inner late late late outer early}

test alias-lines {a netlist without instances has no lines} -body {
    dict get [spice_case alias] lines
} -result {}

# READER
set syntax [read_case syntax]

test syntax-module {escaped module name without the backslash} -body {
    dict get $syntax module
} -result syntax.top

test syntax-ports {escaped bus and an ascending range} -body {
    dict get $syntax ports
} -result {clk input {bus.in[3]} input {bus.in[2]} input {bus.in[1]} input {bus.in[0]} input {data[0]} input {data[1]} input {data[2]} input {out[7]} output {out[6]} output {out[5]} output {out[4]} output {out[3]} output {out[2]} output {out[1]} output {out[0]} output}

test syntax-nets {escaped one-bit name keeps its brackets} -body {
    lrange [dict get $syntax nets] 16 19
} -result {{odd[3]} a b {pair[1]}}

test syntax-assigns {selects, concatenation, replication and constants bit by bit} -body {
    join [dict get $syntax assigns] \n
} -result [join {
    {{out[7]} {bus.in[3]} 21} {{out[6]} {bus.in[2]} 21} {{out[5]} {bus.in[1]} 21} {{out[4]} {bus.in[0]} 21}
    {{out[3]} 1'b1 22} {{out[2]} 1'b0 22}
    {{out[1]} {data[2]} 23} {{out[0]} {odd[3]} 23}
    {{pair[1]} a 24} {{pair[0]} a 24} {b 1'b1 24}
    {{mask[7]} 1'b0 25} {{mask[6]} 1'b0 25} {{mask[5]} 1'b0 25} {{mask[4]} 1'b0 25}
    {{mask[3]} 1'b1 25} {{mask[2]} 1'b1 25} {{mask[1]} 1'b1 25} {{mask[0]} 1'b1 25}
    {{count[3]} 1'b1 26} {{count[2]} 1'b0 26} {{count[1]} 1'b0 26} {{count[0]} 1'b1 26}
    {{low[1]} {data[0]} 27} {{low[0]} {data[1]} 27}
    {{full[1]} 1'b1 28} {{full[0]} 1'b1 28}
} \n]

test syntax-instance {escaped instance name and escaped net on a pin} -body {
    dict get $syntax instances
} -result {{name u.inv cell netlist_inv pins {A {odd[3]} Y a} line 29}}

test syntax-spice-names {escaped names sanitised, concatenated aliases named by the first port} -body {
    set result [dogwatch::netlist::spice $syntax $sources $supplies $outputs]
    list [dict get $result lines] [dict get $result nodes bus.in\[2\]] [dict get $result nodes data\[2\]]
} -result {{{Xu_inv out_0_ 0 0 vdd vdd a netlist_inv}} bus_in_2_ data_2_}

# SUBCIRCUIT PORTS
# The inverter is the first subcircuit of the file and the flop the second.
test ports-first {first subcircuit of two} -body {
    dogwatch::netlist::subckt_ports $cells netlist_inv
} -result {A VGND VNB VPB VPWR Y}

test ports-second {second subcircuit of two, ports on continuation lines} -body {
    dogwatch::netlist::subckt_ports $cells netlist_dff
} -result {CLK D VGND VNB VPB VPWR Q Q_N}

test ports-params {upper-case cards, ports end at params:} -body {
    dogwatch::netlist::subckt_ports [file join $here cases netlist_params.spice] netlist_buf
} -result {A Y VGND VPWR}

test ports-case {the cell name is case-sensitive} -body {
    dogwatch::netlist::subckt_ports $cells NETLIST_INV
} -returnCodes error -result "$cells: no .subckt NETLIST_INV"

test ports-missing-subckt {a file without the subcircuit} -body {
    dogwatch::netlist::subckt_ports $cells netlist_buf
} -returnCodes error -result "$cells: no .subckt netlist_buf"

test ports-missing-file {a missing SPICE file} -body {
    dogwatch::netlist::subckt_ports [file join $here cases netlist_none.spice] netlist_inv
} -returnCodes error -match glob -result {*netlist_none.spice: no such SPICE file}

test ports-twice {a subcircuit defined twice} -body {
    dogwatch::netlist::subckt_ports [file join $here cases netlist_twice.spice] netlist_inv
} -returnCodes error -match glob -result {*netlist_twice.spice:6: .subckt netlist_inv is defined twice (first at line 1)}

test ports-no-ends {a subcircuit that never ends} -body {
    dogwatch::netlist::subckt_ports [file join $here cases netlist_no_ends.spice] netlist_inv
} -returnCodes error -match glob -result {*netlist_no_ends.spice:1: .subckt netlist_inv has no .ends}

# COUNTER
set counter [read_case counter]
set counter_cells [file join $here cases netlist_counter_cells.spice]
set counter_sources [dict create dw_dfxtp_1 [file join $root cells dw_dfxtp_1.spice]]
set counter_outputs {dw_dfxtp_1 Q}
foreach {cell output} {a21oi_1 Y a41oi_1 Y and3_1 X and4_1 X nor2_1 Y nor3_1 Y o21a_1 X} {
    dict set counter_sources sky130_fd_sc_hd__$cell $counter_cells
    dict set counter_outputs sky130_fd_sc_hd__$cell $output
}

test counter-instances {31 instances} -body {
    llength [dict get $counter instances]
} -result 31

test counter-pins {every instance connects every signal pin of its subcircuit} -body {
    set wrong {}
    foreach instance [dict get $counter instances] {
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        set signals {}
        foreach port [dogwatch::netlist::subckt_ports [dict get $counter_sources $cell] $cell] {
            if {$port ni {VGND VNB VPB VPWR}} {
                lappend signals $port
            }
        }
        if {[lsort [dict keys $pins]] ne [lsort $signals] || "" in [dict values $pins]} {
            lappend wrong [dict get $instance name]
        }
    }
    set wrong
} -result {}

test counter-ports {count expanded to eight output bits} -body {
    lmap {bit direction} [dict get $counter ports] {
        if {![string match count* $bit]} continue
        set direction
    }
} -result {output output output output output output output output}

test counter-assign {the one assign} -body {
    dict get $counter assigns
} -result {{dout {shift[1]} 216}}

test counter-spice {one line an instance, no open node, dout on the shift flop} -body {
    set result [dogwatch::netlist::spice $counter $counter_sources $supplies $counter_outputs]
    set lines [dict get $result lines]
    list [llength $lines] [llength [lsearch -all $lines *_open*]] \
        [lsearch -inline $lines X_40_*] [lsearch -inline $lines X_38_*] \
        [dict get $result nodes shift\[1\]] [dict get $result nodes count\[3\]]
} -result {31 0 {X_40_ clk shift_0_ 0 0 vdd vdd dout dw_dfxtp_1} {X_38_ count_7_ count_5_ count_6_ _10_ rst 0 0 vdd vdd _19_ sky130_fd_sc_hd__a41oi_1} dout count_3_}

# GARBLED VERILOG
# Each case names its file and the line of the fault.
foreach {name line message} {
    unbalanced 6 {unbalanced '(' is never closed}
    no_endmodule 8 {module 'no_end' has no endmodule}
    two_modules 8 {second module 'second', and exactly one module is read}
    unnamed 5 {instance of netlist_inv has no name}
    undeclared 7 {undeclared net 'y_int'}
    width 6 {assign of 3 bits to 2 bits}
    unknown 5 {unknown statement 'reg'}
    open_comment 4 {comment is never closed}
    open_attribute 4 {attribute is never closed}
    wide_pin 6 {pin A of instance 'u_inv' connects 2 bits, and cell pins take one}
    x_constant 4 {constant '2'b0x' has x or z bits, which no node can take}
    big_constant 4 {constant '2'h4' does not fit in 2 bits}
    range_clash 4 {'a' is declared [1:0] at line 3 and [2:0] here}
    bit_clash 4 {net 'a[1]' of 'a[1]' is also a bit of 'a'}
    reversed_part 5 {part-select a[0:1] runs against the declared range [3:0]}
    out_of_range 5 {index 4 is outside 'a' [3:0]}
    positional 5 {instance 'u_inv' connects by position, only .PIN(net) is read}
    undirected_port 2 {port 'y' has no input, output or inout declaration}
    empty 1 {no module}
    extra_paren 8 {unbalanced ')' closes nothing}
    open_brace 5 "unbalanced '\{' is never closed"
    instance_twice 6 {instance 'u_inv' is defined twice (first at line 5)}
    constant_name 4 {net name '1'b0' reads as a constant}
    direction_twice 4 {'a' is declared input at line 3 and output here}
} {
    test garbled-$name "refused: $message" -body {
        read_case $name
    } -returnCodes error -result "[case $name]:$line: $message"
}

test garbled-error-code {failures carry the netlist error code} -body {
    try {
        read_case unbalanced
    } trap {DOGWATCH NETLIST} {} {
        return trapped
    }
} -result trapped

test missing-verilog {a missing Verilog file} -body {
    read_case none
} -returnCodes error -result "[case none]: no such Verilog file"

# REFUSED NETLISTS
test missing-cell {a cell with no SPICE source} -body {
    dogwatch::netlist::spice $small [dict create netlist_inv $cells] $supplies $outputs
} -returnCodes error -result "[case small]:16: instance u_flop: cell netlist_dff has no SPICE source"

set params [file join $here cases netlist_params.spice]
test missing-subckt {a SPICE source without the subcircuit} -body {
    dogwatch::netlist::spice $small [dict create netlist_inv $cells netlist_dff $params] $supplies $outputs
} -returnCodes error -result "[case small]:16: instance u_flop: $params: no .subckt netlist_dff"

set none [file join $here cases netlist_none.spice]
test missing-subckt-file {a SPICE source that does not exist} -body {
    dogwatch::netlist::spice $small [dict create netlist_inv $none netlist_dff $cells] $supplies $outputs
} -returnCodes error -result "[case small]:12: instance u_inv: $none: no such SPICE file"

test unknown-pin {a pin the subcircuit lacks} -body {
    spice_case unknown_pin
} -returnCodes error -result "[case unknown_pin]:5: instance u_inv connects pin B, which netlist_inv lacks"

test open-input {an unconnected input} -body {
    spice_case open_input
} -returnCodes error -result "[case open_input]:5: instance u_flop leaves input D of netlist_dff open"

test empty-input {an empty connection on an input} -body {
    spice_case empty_input
} -returnCodes error -result "[case empty_input]:5: instance u_flop leaves input D of netlist_dff open"

test open-output-not-listed {an open pin is an input unless the outputs list it} -body {
    dogwatch::netlist::spice $small $sources $supplies {netlist_inv Y netlist_dff Q}
} -returnCodes error -result "[case small]:16: instance u_flop leaves input Q_N of netlist_dff open"

test node-clash {a bus bit and an escaped name on one node} -body {
    spice_case node_clash
} -returnCodes error -result "[case node_clash]: net count\[0\] and net count_0_ both become node count_0_"

test node-case-clash {names that differ only in case} -body {
    spice_case case_clash
} -returnCodes error -result "[case case_clash]: net Net and net net both become node net"

test node-ground-clash {a net named gnd} -body {
    spice_case ground_clash
} -returnCodes error -result "[case ground_clash]: net gnd becomes node gnd, which is the ground node"

test node-supply-clash {a net named as a supply node} -body {
    dogwatch::netlist::spice $small $sources {VPWR din_n VPB din_n VGND 0 VNB 0} $outputs
} -returnCodes error -result "[case small]: net din_n becomes node din_n, which is the supply VPWR node"

test instance-clash {two instance names on one SPICE name} -body {
    spice_case instance_clash
} -returnCodes error -result "[case instance_clash]:6: instances u.1 and u_1 both become Xu_1"

test double-assign {one net assigned two values} -body {
    spice_case double_assign
} -returnCodes error -result "[case double_assign]:6: net y is driven by two assigns, a (line 5) and b"

test tie-without-supply {a tie with no VGND node} -body {
    dogwatch::netlist::spice $small $sources {VPWR vdd VPB vdd VNB 0} $outputs
} -returnCodes error -result "[case small]:22: net q\[1\] is tied to 1'b0, and the supplies name no VGND node"

test output-tied {an output on a tied net} -body {
    spice_case output_tied
} -returnCodes error -result "[case output_tied]:6: instance u_inv drives output Y into node 0 (ground)"

test two-drivers {two outputs on one node} -body {
    spice_case two_drivers
} -returnCodes error -result "[case two_drivers]:7: node y is driven by Y of instance u_first and by Y of instance u_second"

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
