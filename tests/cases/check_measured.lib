library ("check_measured") {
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
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.01, 0.5, 1.5");
    }

    /* MARGIN EITHER SIDE OF THE CONTOUR */
    cell ("check_margin_out") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("vio_3_3") {
                    values ("0.09999, 0.09999, 0.09999", "0.09999, 0.09999, 0.09999", "0.09999, 0.09999, 0.09999");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.000000000;
                fall_constraint ("vio_3_3") {
                    values ("-0.00001, -0.00001, -0.00001", "-0.00001, -0.00001, -0.00001", "-0.00001, -0.00001, -0.00001");
                }
            }
        }
    }
    cell ("check_margin_in") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("vio_3_3") {
                    values ("0.10001, 0.10001, 0.10001", "0.10001, 0.10001, 0.10001", "0.10001, 0.10001, 0.10001");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.000000000;
                fall_constraint ("vio_3_3") {
                    values ("0.00001, 0.00001, 0.00001", "0.00001, 0.00001, 0.00001", "0.00001, 0.00001, 0.00001");
                }
            }
        }
    }

    /* OUTPUTS FOR MEASURED TRANSITIONS */
    cell ("check_between") {
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.04;
            max_transition : 1.0;
        }
    }
    cell ("check_on_grid") {
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.04;
            max_transition : 1.0;
        }
    }
    cell ("check_past_grid") {
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0400001;
            max_transition : 1.0;
        }
    }
    cell ("check_default_limit") {
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.04;
        }
    }
    cell ("check_no_pin") {
        pin ("QN") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.04;
            max_transition : 1.0;
        }
    }
}
