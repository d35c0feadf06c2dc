library ("check_pairs") {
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
    lu_table_template ("vio_data_first") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.01, 0.5, 1.5");
    }
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.01, 0.1");
    }

    /* SAFE PAIRS AND EDGE KEYING */
    cell ("check_flop") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0017;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("vio_3_3") {
                    values ("0.130, 0.180, 0.240", "0.150, 0.210, 0.280", "0.170, 0.230, 0.330");
                }
                fall_constraint ("vio_3_3") {
                    values ("0.125, 0.160, 0.220", "0.140, 0.190, 0.250", "0.160, 0.215, 0.300");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("vio_3_3") {
                    values ("0.005, -0.020, -0.060", "0.015, -0.010, -0.050", "0.030, 0.000, -0.040");
                }
                fall_constraint ("vio_3_3") {
                    values ("0.010, -0.015, -0.055", "0.020, -0.005, -0.045", "0.035, 0.002, -0.035");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_3") {
                    values ("0.250, 0.270, 0.400", "0.300, 0.320, 0.450");
                }
                cell_fall ("del_2_3") {
                    values ("0.240, 0.260, 0.390", "0.290, 0.310, 0.440");
                }
                rise_transition ("del_2_3") {
                    values ("0.020, 0.050, 0.300", "0.040, 0.070, 0.320");
                }
                fall_transition ("del_2_3") {
                    values ("0.015, 0.040, 0.250", "0.030, 0.060, 0.270");
                }
            }
        }
    }

    /* OPTIMISTIC PAIRS */
    cell ("check_outside") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3") {
                    values ("0.060, 0.090, 0.120", "0.070, 0.100, 0.130", "0.080, 0.110, 0.140");
                }
                fall_constraint ("vio_3_3") {
                    values ("0.065, 0.095, 0.125", "0.075, 0.105, 0.135", "0.085, 0.115, 0.145");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3") {
                    values ("-0.045, -0.050, -0.055", "-0.035, -0.040, -0.045", "-0.025, -0.030, -0.035");
                }
                fall_constraint ("vio_3_3") {
                    values ("-0.040, -0.046, -0.052", "-0.030, -0.036, -0.042", "-0.020, -0.026, -0.032");
                }
            }
        }
    }
    cell ("check_window") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3") {
                    values ("0.250, 0.260, 0.270", "0.280, 0.290, 0.300", "0.310, 0.320, 0.330");
                }
                fall_constraint ("vio_3_3") {
                    values ("0.250, 0.255, 0.265", "0.275, 0.285, 0.295", "0.305, 0.315, 0.325");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3") {
                    values ("-0.249, -0.240, -0.230", "-0.220, -0.210, -0.200", "-0.190, -0.180, -0.170");
                }
                fall_constraint ("vio_3_3") {
                    values ("-0.250, -0.245, -0.235", "-0.225, -0.215, -0.205", "-0.195, -0.185, -0.175");
                }
            }
        }
    }

    /* MISSING HOLD */
    cell ("check_nohold") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3") {
                    values ("0.130, 0.180, 0.240", "0.150, 0.210, 0.280", "0.170, 0.230, 0.330");
                }
                fall_constraint ("vio_3_3") {
                    values ("0.125, 0.160, 0.220", "0.140, 0.190, 0.250", "0.160, 0.215, 0.300");
                }
            }
        }
    }

    /* PUSH-OUT ON THE ARCS */
    cell ("check_mixed") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("vio_3_3") {
                    values ("0.130, 0.180, 0.240", "0.150, 0.210, 0.280", "0.170, 0.230, 0.330");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 15.000000000;
                fall_constraint ("vio_3_3") {
                    values ("0.010, -0.015, -0.055", "0.020, -0.005, -0.045", "0.035, 0.002, -0.035");
                }
            }
        }
    }
    cell ("check_plain") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3") {
                    values ("0.130, 0.180, 0.240", "0.150, 0.210, 0.280", "0.170, 0.230, 0.330");
                }
            }
        }
    }

    /* TEMPLATE WITH THE DATA SLEW FIRST */
    cell ("check_data_first") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_data_first") {
                    values ("0.100, 0.110, 0.120", "0.200, 0.210, 0.220", "0.300, 0.310, 0.320");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_data_first") {
                    values ("0.010, 0.011, 0.012", "0.020, 0.021, 0.022", "0.030, 0.031, 0.032");
                }
            }
        }
    }

    /* DELAYS */
    cell ("check_negative") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.1;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_3") {
                    values ("-0.001, 0.150, 0.300", "0.100, 0.250, 0.400");
                }
                cell_fall ("del_2_3") {
                    values ("0.000, 0.140, 0.290", "0.090, 0.240, 0.390");
                }
            }
        }
    }

    /* TRANSITIONS AGAINST MAX_CAPACITANCE */
    cell ("check_dog_grid") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.01;
            max_transition : 1.0;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                rise_transition ("del_2_3") {
                    values ("0.2, 0.6, 2.4", "0.3, 0.9, 3.0");
                }
            }
        }
    }
    cell ("check_dog_all") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.1;
            max_transition : 1.0;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                rise_transition ("del_2_3") {
                    values ("0.2, 0.6, 2.4", "0.3, 0.9, 3.0");
                }
            }
        }
    }
    cell ("check_dog_middle") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.04;
            max_transition : 1.0;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                rise_transition ("del_2_3") {
                    values ("0.2, 0.6, 2.4", "0.3, 0.9, 3.0");
                }
            }
        }
    }
    cell ("check_dog_low") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.02;
            max_transition : 1.0;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                fall_transition ("del_2_3") {
                    values ("0.2, 0.6, 2.4", "0.3, 0.9, 3.0");
                }
            }
        }
    }
    cell ("check_dog_exact") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.01;
            max_transition : 1.0;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                rise_transition ("del_2_3") {
                    values ("0.2, 1.0, 2.4", "0.3, 1.000001, 3.0");
                }
            }
        }
    }
    cell ("check_dog_default") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.01;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                rise_transition ("del_2_3") {
                    values ("0.2, 1.5, 2.4", "0.3, 1.500001, 3.0");
                }
            }
        }
    }
    cell ("check_dog_padded") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.0100000000;
            max_transition : 1.0;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                rise_transition ("del_2_3") {
                    values ("0.2, 1.2, 2.4", "0.3, 0.9, 3.0");
                }
            }
        }
    }
}
