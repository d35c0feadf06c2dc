/* Left out: D setup_rising rise_constraint against CLK. between grid points at CLK 0.01 ns, D 0.75 ns the interpolated pair needs 1.24 ps more on both setup and hold, and the grid already has 5 points on that axis */
/* Left out: D hold_rising fall_constraint against CLK. between grid points at CLK 0.01 ns, D 0.75 ns the interpolated pair needs 1.24 ps more on both setup and hold, and the grid already has 5 points on that axis */
library ("verilog_left_half") {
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
    cell ("vl_dff_half") {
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
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("constraint_4_3") {
                    values("0.0507, 0.0714, 0.0921", \
                           "0.1028, 0.1235, 0.1442", \
                           "0.1549, 0.1611, 0.1963", \
                           "0.2070, 0.2277, 0.2484");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_4_3") {
                    values("-0.0809, -0.0602, -0.0395", \
                           "-0.0288, -0.0081, 0.0126", \
                           "0.0233, -0.0422, 0.0647", \
                           "0.0754, 0.0961, 0.1168");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.2275, 0.2482, 0.2689, 0.2896", \
                           "0.2803, 0.3010, 0.3433, 0.3424", \
                           "0.3331, 0.3538, 0.3745, 0.3952");
                }
                cell_fall ("delay_3_4") {
                    values("0.2459, 0.2666, 0.2873, 0.3080", \
                           "0.2987, 0.3194, 0.3544, 0.3608", \
                           "0.3515, 0.3722, 0.3929, 0.4136");
                }
            }
        }
    }
    cell ("vl_dff_both") {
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
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_4_3") {
                    values("0.5011, 0.5022, 0.5033", \
                           "0.5044, 0.5055, 0.5066", \
                           "0.5077, 0.5088, 0.5099", \
                           "0.5110, 0.5121, 0.5132");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_4_3") {
                    values("0.5143, 0.5154, 0.5165", \
                           "0.5176, 0.5187, 0.5198", \
                           "0.5209, 0.5220, 0.5231", \
                           "0.5242, 0.5253, 0.5264");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_3_4") {
                    values("0.5275, 0.5286, 0.5297, 0.5308", \
                           "0.5319, 0.5330, 0.5341, 0.5352", \
                           "0.5363, 0.5374, 0.5385, 0.5396");
                }
                cell_fall ("delay_3_4") {
                    values("0.5407, 0.5418, 0.5429, 0.5440", \
                           "0.5451, 0.5462, 0.5473, 0.5484", \
                           "0.5495, 0.5506, 0.5517, 0.5528");
                }
            }
        }
    }
    cell ("vl_no_data") {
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
