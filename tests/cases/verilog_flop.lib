library ("verilog_flop") {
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
    cell ("vl_dff") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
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
                           "0.1249, 0.1275, 0.1663", \
                           "0.1770, 0.1977, 0.2184");
                }
                fall_constraint ("constraint_4_3") {
                    values("0.0591, 0.0798, 0.1005", \
                           "0.1112, 0.1319, 0.1526", \
                           "0.1633, 0.1504, 0.2047", \
                           "0.2154, 0.2361, 0.2568");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_4_3") {
                    values("-0.0725, -0.0518, -0.0311", \
                           "-0.0204, 0.0003, 0.0210", \
                           "0.0317, -0.0215, 0.0731", \
                           "0.0838, 0.1045, 0.1252");
                }
                fall_constraint ("constraint_4_3") {
                    values("-0.0741, -0.0534, -0.0327", \
                           "-0.0220, -0.0013, 0.0194", \
                           "0.0301, -0.0364, 0.0715", \
                           "0.0822, 0.1029, 0.1236");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.2443, 0.2650, 0.2857, 0.3064", \
                           "0.2971, 0.3178, 0.3345, 0.3592", \
                           "0.3499, 0.3706, 0.3913, 0.4120");
                }
                cell_fall ("delay_3_4") {
                    values("0.2627, 0.2834, 0.3041, 0.3248", \
                           "0.3155, 0.3362, 0.3344, 0.3776", \
                           "0.3683, 0.3890, 0.4097, 0.4304");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.3511, 0.3718, 0.3925, 0.4132", \
                           "0.4039, 0.4246, 0.41249, 0.4660", \
                           "0.4567, 0.4774, 0.4981, 0.5188");
                }
                cell_fall ("delay_3_4") {
                    index_1("0.0200000000, 0.3000000000, 1.2000000000");
                    values("0.3395, 0.3602, 0.3809, 0.4016", \
                           "0.3923, 0.4130, 0.40251, 0.4544", \
                           "0.4451, 0.4658, 0.4865, 0.5072");
                }
            }
        }
    }
    cell ("vl_sdff") {
        area : 30.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD*SCE)";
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
        pin ("SCD") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("SCE") {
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
                    values("0.3779, 0.3986, 0.4193, 0.4400", \
                           "0.4307, 0.4514, 0.4502, 0.4928", \
                           "0.4835, 0.5042, 0.5249, 0.5456");
                }
                cell_fall ("delay_3_4") {
                    values("0.4063, 0.4270, 0.4477, 0.4684", \
                           "0.4591, 0.4798, 0.4613, 0.5212", \
                           "0.5119, 0.5326, 0.5533, 0.5740");
                }
            }
        }
    }
    cell ("vl_toggle") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "IQ_N";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0015;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.5539, 0.5550, 0.5561, 0.5572", \
                           "0.5583, 0.5594, 0.5605, 0.5616", \
                           "0.5627, 0.5638, 0.5649, 0.5660");
                }
                cell_fall ("delay_3_4") {
                    values("0.5671, 0.5682, 0.5693, 0.5704", \
                           "0.5715, 0.5726, 0.5737, 0.5748", \
                           "0.5759, 0.5770, 0.5781, 0.5792");
                }
            }
        }
    }
}
