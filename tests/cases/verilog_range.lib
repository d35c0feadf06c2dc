library ("verilog_range") {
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
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.2000000000, 1.5000000000");
        index_2("0.0005000000, 0.0085000000, 0.0300000000");
    }
    cell ("vl_range_edge") {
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
                cell_rise ("delay_3_3") {
                    values("0.2511, 0.2722, 0.2933", \
                           "0.3104, 0.3340, 0.3215", \
                           "0.3026, 0.3137, 0.3248");
                }
                cell_fall ("delay_3_3") {
                    values("0.2519, 0.2731, 0.2942", \
                           "0.2153, 0.2110, 0.2364", \
                           "0.2475, 0.2586, 0.2697");
                }
            }
        }
    }
    cell ("vl_past_max") {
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
                cell_rise ("delay_3_3") {
                    values("0.2512, 0.2723, 0.2934", \
                           "0.3105, 0.3345, 0.3216", \
                           "0.3027, 0.3138, 0.3249");
                }
                cell_fall ("delay_3_3") {
                    values("0.2520, 0.2732, 0.2943", \
                           "0.2154, 0.2265, 0.2365", \
                           "0.2476, 0.2587, 0.2698");
                }
            }
        }
    }
    cell ("vl_past_min") {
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
                cell_rise ("delay_3_3") {
                    values("0.2513, 0.2724, 0.2935", \
                           "0.3106, 0.3217, 0.3328", \
                           "0.3028, 0.3139, 0.3250");
                }
                cell_fall ("delay_3_3") {
                    values("0.2521, 0.2733, 0.2944", \
                           "0.2155, 0.2114, 0.2366", \
                           "0.2477, 0.2588, 0.2699");
                }
            }
        }
    }
}
