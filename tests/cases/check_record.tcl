cell check_flop corner tt_025C_1v80 netlist cells/check_flop.spice vdd 1.8 temp 25
clock CLK next_state D output Q
conventions {input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0 lower_rise 20.0 upper_rise 80.0 lower_fall 20.0 upper_fall 80.0 derate 1.0 pushout 10.0}
delay {
    rise_transition {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.02 0.05 1.4} {0.04 0.07 1.6}}}
    fall_transition {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} values {{0.015 0.04 1.2} {0.03 0.06 1.3}}}
}
