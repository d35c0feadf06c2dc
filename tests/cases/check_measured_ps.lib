library ("check_measured_ps") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "ff");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1500.0000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.000000000;
        voltage : 1.8000000000;
    }
    /* OUTPUTS IN PS AND FF */
    cell ("check_between") {
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 40;
            max_transition : 1000;
        }
    }
    cell ("check_on_grid") {
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 40;
            max_transition : 1000;
        }
    }
    cell ("check_past_grid") {
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 40.0001;
            max_transition : 1000;
        }
    }
    cell ("check_default_limit") {
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 40;
        }
    }
    cell ("check_no_pin") {
        pin ("QN") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 40;
            max_transition : 1000;
        }
    }
}
