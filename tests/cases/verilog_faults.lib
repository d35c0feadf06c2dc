library ("verilog_faults") {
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
    cell ("vl_no_storage") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3_4") {
                    values("0.0507, 0.0714, 0.0921, 0.1128", \
                           "0.1035, 0.1242, 0.0911, 0.1656", \
                           "0.1563, 0.1770, 0.1977, 0.2184");
                }
                cell_fall ("delay_3_4") {
                    values("0.0691, 0.0898, 0.1105, 0.1312", \
                           "0.1219, 0.1426, 0.1022, 0.1840", \
                           "0.1747, 0.1954, 0.2161, 0.2368");
                }
            }
        }
    }
    cell ("vl_clear") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "D'";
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
    cell ("vl_gated") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK & D";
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
    cell ("vl_pulse") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("scalar") {
                    values("0.1203");
                }
            }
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
                    values("0.2618, 0.2825, 0.3032, 0.3239", \
                           "0.3146, 0.3353, 0.3301, 0.3767", \
                           "0.3674, 0.3881, 0.4088, 0.4295");
                }
                cell_fall ("delay_3_4") {
                    values("0.2802, 0.3009, 0.3216, 0.3423", \
                           "0.3330, 0.3537, 0.3412, 0.3951", \
                           "0.3858, 0.4065, 0.4272, 0.4479");
                }
            }
        }
    }
    cell ("vl_no_fall") {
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
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.2786, 0.2993, 0.3200, 0.3407", \
                           "0.3314, 0.3521, 0.3523, 0.3935", \
                           "0.3842, 0.4049, 0.4256, 0.4463");
                }
            }
        }
    }
    cell ("vl_when") {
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
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                when : "D";
                cell_rise ("delay_3_4") {
                    values("0.2870, 0.3077, 0.3284, 0.3491", \
                           "0.3398, 0.3605, 0.3634, 0.4019", \
                           "0.3926, 0.4133, 0.4340, 0.4547");
                }
                cell_fall ("delay_3_4") {
                    values("0.3054, 0.3261, 0.3468, 0.3675", \
                           "0.3582, 0.3789, 0.3759, 0.4203", \
                           "0.4110, 0.4317, 0.4524, 0.4731");
                }
            }
        }
    }
    cell ("vl_no_function") {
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
        }
    }
}
