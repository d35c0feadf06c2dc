library (dogwatch_small) {
    technology ("cmos");
    define (sim_opt, timing, string);
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    capacitive_load_unit (1, ff);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1;
    voltage_map ("VPWR", 1.8);
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
    }
    lu_table_template (vio_2_2) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template (con_3) {
        variable_1 : related_pin_transition;
        index_1 ("10, 50, 150");
    }
    cell (flop) {
        area : 20.5;
        ff (IQ, IQN) {
            clocked_on : "CK";
            next_state : "D";
            clear : "!RN";
        }
        leakage_power () {
            value : 1.0;
            when : "D";
        }
        pin (CK) {
            direction : input;
            clock : true;
            capacitance : 1.5;
            timing () {
                related_pin : "CK";
                timing_type : min_pulse_width;
                rise_constraint (con_3) {
                    values ("100, 200, 400");
                }
            }
        }
        pin (D) {
            direction : input;
            capacitance : 1.2;
            timing () {
                related_pin : "CK";
                timing_type : setup_rising;
                violation_delay_degrade_pct : 10;
                rise_constraint (vio_2_2) {
                    index_1 ("10, 100");
                    index_2 ("10, 100");
                    values ("50, 60", \
                            "70, 80");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : hold_rising;
                rise_constraint (vio_2_2) {
                    values ("-5, -6", "-7, -8");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 100;
        }
    }
    cell (buffer) {
        area : 3;
        pin (A) {
            direction : input;
            capacitance : 1;
        }
        pin (Z) {
            direction : output;
            function : "A";
            /* A scalar table with no
               template of its own
            timing () {
                related_pin : "A";
                cell_rise (scalar) {
                    values ("25");
                }
            }
        }
    }
}
