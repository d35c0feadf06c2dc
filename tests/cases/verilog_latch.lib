library ("verilog_latch") {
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
    lu_table_template ("delay_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.2000000000, 1.5000000000");
        index_2("0.0005000000, 0.0020000000, 0.0085000000, 0.0300000000");
    }
    lu_table_template ("constraint_4_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000000, 0.1000000000, 0.5000000000, 1.5000000000");
        index_2("0.0100000000, 0.2500000000, 1.5000000000");
    }
    cell ("vl_latch") {
        area : 18.0;
        latch ("IQ","IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_4_3") {
                    values("0.0207, 0.0414, 0.0621", \
                           "0.0728, 0.0935, 0.1142", \
                           "0.1249, 0.1199, 0.1663", \
                           "0.1770, 0.1977, 0.2184");
                }
                fall_constraint ("constraint_4_3") {
                    values("0.0591, 0.0798, 0.1005", \
                           "0.1112, 0.1319, 0.1526", \
                           "0.1633, 0.1422, 0.2047", \
                           "0.2154, 0.2361, 0.2568");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_4_3") {
                    values("-0.0725, -0.0518, -0.0311", \
                           "-0.0204, 0.0003, 0.0210", \
                           "0.0317, -0.0533, 0.0731", \
                           "0.0838, 0.1045, 0.1252");
                }
                fall_constraint ("constraint_4_3") {
                    values("-0.0741, -0.0534, -0.0327", \
                           "-0.0220, -0.0013, 0.0194", \
                           "0.0301, -0.0644, 0.0715", \
                           "0.0822, 0.1029, 0.1236");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_3_4") {
                    values("0.1843, 0.2050, 0.2257, 0.2464", \
                           "0.2371, 0.2578, 0.2755, 0.2992", \
                           "0.2899, 0.3106, 0.3313, 0.3520");
                }
                cell_fall ("delay_3_4") {
                    values("0.2027, 0.2234, 0.2441, 0.2648", \
                           "0.2555, 0.2762, 0.2866, 0.3176", \
                           "0.3083, 0.3290, 0.3497, 0.3704");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.2611, 0.2818, 0.3025, 0.3232", \
                           "0.3139, 0.3346, 0.3099, 0.3760", \
                           "0.3667, 0.3874, 0.4081, 0.4288");
                }
                cell_fall ("delay_3_4") {
                    values("0.2795, 0.3002, 0.3209, 0.3416", \
                           "0.3323, 0.3530, 0.3210, 0.3944", \
                           "0.3851, 0.4058, 0.4265, 0.4472");
                }
            }
        }
    }
    cell ("vl_latch_n") {
        area : 18.0;
        latch ("IQ","IQ_N") {
            enable : "!GATE_N";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("GATE_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "GATE_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("delay_3_4") {
                    values("0.5011, 0.5022, 0.5033, 0.5044", \
                           "0.5055, 0.5066, 0.5077, 0.5088", \
                           "0.5099, 0.5110, 0.5121, 0.5132");
                }
                cell_fall ("delay_3_4") {
                    values("0.5143, 0.5154, 0.5165, 0.5176", \
                           "0.5187, 0.5198, 0.5209, 0.5220", \
                           "0.5231, 0.5242, 0.5253, 0.5264");
                }
            }
        }
    }
}
