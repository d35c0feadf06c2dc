# D flip-flops of the first release
dict set cells dw_dfxtp_1 {
    set team
    netlist cells/dw_dfxtp_1.spice
    area 20.0192
}
dict set cells sky130_fd_sc_hd__dfxtp_1 {
    set kit
    netlist build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
    area 20.0192
}

# SHARED DESCRIPTION
set description {
    kind flop
    ports {CLK D VGND VNB VPB VPWR Q}
    supplies {VGND 0 VNB 0 VPB vdd VPWR vdd}
    pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    clock CLK
    edge rising
    output Q
    state {IQ IQ_N}
    next_state D
    constrained {D {related CLK edges {rise_fall fall_rise} sides {{}}}}
    constraint_index {0.01 0.5 1.5}
    delay_index_1 {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    delay_index_2 {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058}
}
dict for {name cell} $cells {
    dict set cells $name [dict merge $description $cell]
}
