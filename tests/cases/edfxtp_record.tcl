cell writer_edfxtp corner tt_025C_1v80 netlist cells/writer_edfxtp.spice vdd 1.8 temp 25 area 30.0288
state {IQ IQ_N} clock CLK next_state {(D&DE) | (IQ&!DE)} output Q
pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
conventions {input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0 lower_rise 20.0 upper_rise 80.0 lower_fall 20.0 upper_fall 80.0 derate 1.0 pushout 10.0}
capacitance {
    CLK {rise 0.00203638 fall 0.00203611 capacitance 0.002036245}
    D {rise 0.0019903 fall 0.00198881 capacitance 0.001989555}
    DE {rise 0.00372024 fall 0.00371452 capacitance 0.00371738}
}
delay {
    cell_rise {index_1 {0.01 0.5} index_2 {0.0005 0.00131045 0.0034} values {{0.3036 0.3121 0.3342} {0.3712 0.3798 0.4015}}}
    cell_fall {index_1 {0.01 0.5} index_2 {0.0005 0.00131045 0.0034} values {{0.3248 0.3317 0.3489} {0.3905 0.3971 0.4146}}}
    rise_transition {index_1 {0.01 0.5} index_2 {0.0005 0.00131045 0.0034} values {{0.0324 0.0417 0.0668} {0.0389 0.0472 0.0715}}}
    fall_transition {index_1 {0.01 0.5} index_2 {0.0005 0.00131045 0.0034} values {{0.0539 0.0581 0.0702} {0.0583 0.0626 0.0749}}}
}
max_capacitance 0.0034 max_transition 1.5
confirm {slew 0.5 load 0.0034 edge fall reached 0 interpolated 0.0749 measured 0.0752}
constraints {
    {pin D related CLK timing_type setup_rising kind rise_constraint edges rise_fall status written
        table {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} values {{0.1436 0.2702 0.4851} {0.1288 0.2577 0.4693} {0.1714 0.2965 0.5112}}}}
    {pin D related CLK timing_type hold_rising kind fall_constraint edges rise_fall status written
        table {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} values {{-0.0612 -0.1845 -0.3927} {-0.0471 -0.1716 -0.3801} {-0.0893 -0.2114 -0.4208}}}}
    {pin D related CLK timing_type setup_rising kind fall_constraint edges fall_rise status written
        table {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} values {{0.1893 0.3241 0.5532} {0.1752 0.3106 0.5398} {0.2167 0.3519 0.5804}}}}
    {pin D related CLK timing_type hold_rising kind rise_constraint edges fall_rise status left_out
        reason {D.fall_rise.DE1.c0.5.d1.5: fails at its written pair (class 2, margin -0.4 ps)}}
    {pin DE related CLK timing_type setup_rising kind rise_constraint edges rise_fall status written
        table {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} values {{0.2214 0.3387 0.5206} {0.2079 0.3245 0.5071} {0.2498 0.3662 0.5483}}}}
    {pin DE related CLK timing_type hold_rising kind fall_constraint edges rise_fall status written
        table {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} values {{-0.0918 -0.1773 -0.3352} {-0.0806 -0.1657 -0.3229} {-0.1134 -0.1996 -0.3571}}}}
    {pin DE related CLK timing_type setup_rising kind fall_constraint edges fall_rise status left_out
        reason {DE.fall_rise.D0-Q1.c0.01.d0.5: no joint pair}}
    {pin DE related CLK timing_type hold_rising kind rise_constraint edges fall_rise status left_out
        reason {DE.fall_rise.D0-Q1.c0.01.d0.5: no joint pair}}
}
