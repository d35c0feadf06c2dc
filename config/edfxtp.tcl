# Enable flip-flops of the first release. The kit cell keeps the load grid of its own
# Liberty tables, which ends at its max_capacitance of 0.171214 pF, so that the written
# tables reach that load and the kit's tables are compared at their own points; the
# team's cell takes the shared grid below, that of the D flip-flops.
set enable_cells {
    dw_edfxtp_1 {
        set team
        netlist cells/dw_edfxtp_1.spice
        area 30.0288
    }
    sky130_fd_sc_hd__edfxtp_1 {
        set kit
        netlist build/extracted/sky130_fd_sc_hd__edfxtp_1.spice
        area 30.0288
        delay_index_2 {0.0005 0.00132251 0.00349805 0.00925239 0.0244727 0.0647307 0.171214}
    }
}

# SHARED DESCRIPTION
# DE is traced in two side states, each named by the level of D and the value that the
# preload stores in Q. Its high pulse must change Q and its low pulse must leave Q alone.
set description {
    kind flop
    ports {CLK D DE VGND VNB VPB VPWR Q}
    supplies {VGND 0 VNB 0 VPB vdd VPWR vdd}
    pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    clock CLK
    edge rising
    output Q
    state {IQ IQ_N}
    next_state {(D&DE) | (IQ&!DE)}
    store D
    select {DE 1}
    constrained {
        D {related CLK edges {rise_fall fall_rise} sides {{DE 1}}}
        DE {related CLK edges {rise_fall fall_rise} sides {{D 1 Q 0} {D 0 Q 1}}}
    }
    constraint_index {0.01 0.5 1.5}
    delay_index_1 {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    delay_index_2 {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058}
}
dict for {name cell} $enable_cells {
    dict set cells $name [dict merge $description $cell]
}
