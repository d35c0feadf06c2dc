library ("verilog_garbled") {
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
    cell ("vl_bad_token") {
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
        }
        pin ("Q") {
            direction : "output";
            function : "IQ # D";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.2107, 0.2314, 0.2521, 0.2728", \
                           "0.2635, 0.2842, 0.3000, 0.3256", \
                           "0.3163, 0.3370, 0.3577, 0.3784");
                }
                cell_fall ("delay_3_4") {
                    values("0.2291, 0.2498, 0.2705, 0.2912", \
                           "0.2819, 0.3026, 0.3112, 0.3440", \
                           "0.3347, 0.3554, 0.3761, 0.3968");
                }
            }
        }
    }
    cell ("vl_bad_name") {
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
        }
        pin ("Q") {
            direction : "output";
            function : "IQX";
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
    cell ("vl_bad_paren") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D & CLK";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.2443, 0.2650, 0.2857, 0.3064", \
                           "0.2971, 0.3178, 0.3048, 0.3592", \
                           "0.3499, 0.3706, 0.3913, 0.4120");
                }
                cell_fall ("delay_3_4") {
                    values("0.2627, 0.2834, 0.3041, 0.3248", \
                           "0.3155, 0.3362, 0.3160, 0.3776", \
                           "0.3683, 0.3890, 0.4097, 0.4304");
                }
            }
        }
    }
    cell ("vl_bad_end") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D &";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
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
    cell ("vl_bad_number") {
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
        }
        pin ("Q") {
            direction : "output";
            function : "IQ & 2";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.2779, 0.2986, 0.3193, 0.3400", \
                           "0.3307, 0.3514, 0.3096, 0.3928", \
                           "0.3835, 0.4042, 0.4249, 0.4456");
                }
                cell_fall ("delay_3_4") {
                    values("0.2963, 0.3170, 0.3377, 0.3584", \
                           "0.3491, 0.3698, 0.3208, 0.4112", \
                           "0.4019, 0.4226, 0.4433, 0.4640");
                }
            }
        }
    }
}
