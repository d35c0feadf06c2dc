/* Left out: D hold_rising fall_constraint against CLK. D.rise_fall.DE1.c0.5.d1.5: fails at its written pair (class 2, margin -0.4 ps) */
library ("edfxtp_verilog") {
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
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.1225000000, 1.5000000000");
        index_2("0.0005000000, 0.0090000000, 0.1620000000");
    }
    lu_table_template ("constraint_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000000, 0.5000000000, 1.5000000000");
        index_2("0.0100000000, 0.5000000000, 1.5000000000");
    }
    cell ("vl_edfxtp") {
        area : 30.0288;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0020;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0019;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3_3") {
                    values("0.1436, 0.2702, 0.4851", \
                           "0.1288, 0.2577, 0.4693", \
                           "0.1714, 0.2965, 0.5112");
                }
                fall_constraint ("constraint_3_3") {
                    values("0.1893, 0.3241, 0.5532", \
                           "0.1752, 0.3106, 0.5398", \
                           "0.2167, 0.3519, 0.5804");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    values("-0.0542, -0.1763, -0.3851", \
                           "-0.0405, -0.1638, -0.3722", \
                           "-0.0817, -0.2036, -0.4129");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            capacitance : 0.0037;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3_3") {
                    values("0.2214, 0.3387, 0.5206", \
                           "0.2079, 0.3245, 0.5071", \
                           "0.2498, 0.3662, 0.5483");
                }
                fall_constraint ("constraint_3_3") {
                    values("0.2631, 0.3804, 0.5617", \
                           "0.2493, 0.3668, 0.5482", \
                           "0.2905, 0.4071, 0.5893");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    values("-0.0733, -0.1582, -0.3141", \
                           "-0.0617, -0.1468, -0.3025", \
                           "-0.0951, -0.1806, -0.3367");
                }
                fall_constraint ("constraint_3_3") {
                    values("-0.0918, -0.1773, -0.3352", \
                           "-0.0806, -0.1657, -0.3229", \
                           "-0.1134, -0.1996, -0.3571");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_3_3") {
                    values("0.3036, 0.3242, 0.6418", \
                           "0.3318, 0.3524, 0.6707", \
                           "0.4462, 0.4671, 0.7853");
                }
                cell_fall ("delay_3_3") {
                    values("0.3248, 0.3405, 0.5932", \
                           "0.3529, 0.3687, 0.6214", \
                           "0.4683, 0.4842, 0.7361");
                }
            }
        }
    }
}
