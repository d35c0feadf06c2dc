library ("side_pairs") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.000000000;
        voltage : 1.8000000000;
    }
    lu_table_template ("vio_1_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01");
        index_2 ("0.01");
    }

    /* DE PAIRS INSIDE ONE SIDE STATE'S CONTOUR AND OUTSIDE THE OTHER'S */
    cell ("side_cross") {
        area : 30.0288;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0017;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("DE") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("vio_1_1") {
                    values ("0.130");
                }
                fall_constraint ("vio_1_1") {
                    values ("0.060");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("vio_1_1") {
                    values ("0.030");
                }
                fall_constraint ("vio_1_1") {
                    values ("0.000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

    /* A DE PAIR OUTSIDE THE CONTOURS OF BOTH SIDE STATES */
    cell ("side_both") {
        area : 30.0288;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0017;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("DE") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("vio_1_1") {
                    values ("0.095");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.000000000;
                fall_constraint ("vio_1_1") {
                    values ("0.000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
