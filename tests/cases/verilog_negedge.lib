library ("verilog_negedge") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    default_max_transition : 1.5000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    lu_table_template ("delay_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2("0.0005000000, 0.0015000000, 0.0045000000, 0.0130000000, 0.0400000000");
    }
    lu_table_template ("constraint_2_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000000, 0.7500000000");
        index_2("0.0100000000, 0.3000000000, 1.5000000000");
    }
    cell ("vl_dff_n") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK_N'";
            next_state : "D";
        }
        pin ("CLK_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2_3") {
                    values("0.0307, 0.0514, 0.0721", \
                           "0.0828, 0.1015, 0.1242");
                }
                fall_constraint ("constraint_2_3") {
                    values("0.0649, 0.0856, 0.1063", \
                           "0.1170, 0.1376, 0.1584");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_2_3") {
                    values("-0.0709, -0.0502, -0.0295", \
                           "-0.0188, -0.0004, 0.0226");
                }
                fall_constraint ("constraint_2_3") {
                    values("-0.0567, -0.0360, -0.0153", \
                           "-0.0046, 0.0093, 0.0368");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                cell_rise ("delay_5_5") {
                    values("0.2275, 0.2482, 0.2689, 0.2896, 0.3103", \
                           "0.2810, 0.3017, 0.3224, 0.3431, 0.3638", \
                           "0.3345, 0.3552, 0.3877, 0.3966, 0.4173", \
                           "0.3880, 0.4087, 0.4294, 0.4501, 0.4708", \
                           "0.4415, 0.4622, 0.4829, 0.5036, 0.5243");
                }
                cell_fall ("delay_5_5") {
                    values("0.2550, 0.2757, 0.2964, 0.3171, 0.3378", \
                           "0.3085, 0.3292, 0.3499, 0.3706, 0.3913", \
                           "0.3620, 0.3827, 0.3988, 0.4241, 0.4448", \
                           "0.4155, 0.4362, 0.4569, 0.4776, 0.4983", \
                           "0.4690, 0.4897, 0.5104, 0.5311, 0.5518");
                }
            }
        }
    }
}
