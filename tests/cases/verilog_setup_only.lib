library ("verilog_setup_only") {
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
    cell ("vl_setup_only") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_4_3") {
                    values("0.0207, 0.0414, 0.0621", \
                           "0.0728, 0.0935, 0.1142", \
                           "0.1249, 0.1302, 0.1663", \
                           "0.1770, 0.1977, 0.2184");
                }
                fall_constraint ("constraint_4_3") {
                    values("0.0591, 0.0798, 0.1005", \
                           "0.1112, 0.1319, 0.1526", \
                           "0.1633, 0.1513, 0.2047", \
                           "0.2154, 0.2361, 0.2568");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.2275, 0.2482, 0.2689, 0.2896", \
                           "0.2803, 0.3010, 0.3024, 0.3424", \
                           "0.3331, 0.3538, 0.3745, 0.3952");
                }
                cell_fall ("delay_3_4") {
                    values("0.2459, 0.2666, 0.2873, 0.3080", \
                           "0.2987, 0.3194, 0.3136, 0.3608", \
                           "0.3515, 0.3722, 0.3929, 0.4136");
                }
            }
        }
    }
    cell ("vl_hold_only") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_4_3") {
                    values("-0.0557, -0.0350, -0.0143", \
                           "-0.0036, 0.0171, 0.0378", \
                           "0.0485, -0.0301, 0.0899", \
                           "0.1006, 0.1213, 0.1420");
                }
                fall_constraint ("constraint_4_3") {
                    values("-0.0573, -0.0366, -0.0159", \
                           "-0.0052, 0.0155, 0.0362", \
                           "0.0469, -0.0412, 0.0883", \
                           "0.0990, 0.1197, 0.1404");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.2611, 0.2818, 0.3025, 0.3232", \
                           "0.3139, 0.3346, 0.3072, 0.3760", \
                           "0.3667, 0.3874, 0.4081, 0.4288");
                }
                cell_fall ("delay_3_4") {
                    values("0.2795, 0.3002, 0.3209, 0.3416", \
                           "0.3323, 0.3530, 0.3184, 0.3944", \
                           "0.3851, 0.4058, 0.4265, 0.4472");
                }
            }
        }
    }
}
