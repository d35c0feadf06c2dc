/* Test input for dogwatch path, derived from the written library liberty/tt_025C_1v80/dw_dfxtp_1.lib with setup_rising and hold_rising groups on D whose values are made up, not measured. */
library ("dogwatch_dw_dfxtp_1_tt_025C_1v80") {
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
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("constraint_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000000, 0.1000000000, 0.5000000000");
        index_2("0.0100000000, 0.1000000000, 0.5000000000");
    }
    lu_table_template ("delay_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
    }
    cell ("dw_dfxtp_1") {
        area : 20.0192000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0014464333;
            fall_capacitance : 0.0014462778;
            rise_capacitance : 0.0014465889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015429722;
            fall_capacitance : 0.0015416389;
            rise_capacitance : 0.0015443056;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.5000000000");
                    values("0.0850000000, 0.0950000000, 0.1200000000", \
                        "0.0750000000, 0.0850000000, 0.1100000000", \
                        "0.0600000000, 0.0700000000, 0.0950000000");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.5000000000");
                    values("0.1000000000, 0.1100000000, 0.1200000000", \
                        "0.0900000000, 0.1000000000, 0.1150000000", \
                        "0.0700000000, 0.0800000000, 0.1050000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.5000000000");
                    values("-0.0450000000, -0.0550000000, -0.0800000000", \
                        "-0.0350000000, -0.0450000000, -0.0700000000", \
                        "-0.0150000000, -0.0250000000, -0.0500000000");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.5000000000");
                    values("-0.0300000000, -0.0400000000, -0.0600000000", \
                        "-0.0200000000, -0.0300000000, -0.0500000000", \
                        "0.0050000000, -0.0050000000, -0.0300000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1593700000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2021920000, 0.2109710000, 0.2284620000, 0.2607150000, 0.3181850000, 0.4349040000, 0.7147800000", \
                        "0.2069050000, 0.2156820000, 0.2331730000, 0.2654330000, 0.3229800000, 0.4396900000, 0.7195700000", \
                        "0.2176020000, 0.2263720000, 0.2438580000, 0.2761110000, 0.3337340000, 0.4505900000, 0.7304600000", \
                        "0.2404640000, 0.2492370000, 0.2667110000, 0.2989560000, 0.3565860000, 0.4734600000, 0.7533500000", \
                        "0.2752780000, 0.2840480000, 0.3015120000, 0.3337410000, 0.3913900000, 0.5083000000, 0.7882000000", \
                        "0.3183700000, 0.3271400000, 0.3446100000, 0.3768500000, 0.4345300000, 0.5514700000, 0.8313900000", \
                        "0.3586500000, 0.3674300000, 0.3849100000, 0.4171400000, 0.4748600000, 0.5918700000, 0.8718200000");
                }
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.1875620000, 0.1956790000, 0.2136880000, 0.2543050000, 0.3524350000, 0.6037770000, 1.2602800000", \
                        "0.1922580000, 0.2003740000, 0.2183820000, 0.2590030000, 0.3572160000, 0.6084710000, 1.2649600000", \
                        "0.2032620000, 0.2113770000, 0.2293860000, 0.2700110000, 0.3683290000, 0.6198340000, 1.2763300000", \
                        "0.2272610000, 0.2353770000, 0.2533860000, 0.2940120000, 0.3923380000, 0.6438240000, 1.3003200000", \
                        "0.2633450000, 0.2714650000, 0.2894780000, 0.3301090000, 0.4284280000, 0.6798860000, 1.3363700000", \
                        "0.3077920000, 0.3159140000, 0.3339310000, 0.3745620000, 0.4728930000, 0.7243630000, 1.3808400000", \
                        "0.3466410000, 0.3547750000, 0.3728120000, 0.4134610000, 0.5118000000, 0.7632500000, 1.4197100000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0322380000, 0.0375020000, 0.0487080000, 0.0709860000, 0.1197700000, 0.2465500000, 0.5992200000", \
                        "0.0322410000, 0.0375000000, 0.0487080000, 0.0709940000, 0.1197750000, 0.2465600000, 0.5992400000", \
                        "0.0322420000, 0.0374930000, 0.0487050000, 0.0709940000, 0.1197460000, 0.2465500000, 0.5992300000", \
                        "0.0322320000, 0.0375070000, 0.0487190000, 0.0710080000, 0.1197670000, 0.2465800000, 0.5992500000", \
                        "0.0322640000, 0.0375320000, 0.0487470000, 0.0710340000, 0.1198000000, 0.2465900000, 0.5992500000", \
                        "0.0323200000, 0.0376000000, 0.0488400000, 0.0711400000, 0.1198700000, 0.2465800000, 0.5992600000", \
                        "0.0325100000, 0.0377900000, 0.0490300000, 0.0713100000, 0.1200000000, 0.2467100000, 0.5992900000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0261780000, 0.0336830000, 0.0525620000, 0.1023160000, 0.2352340000, 0.5900230000, 1.5239600000", \
                        "0.0261840000, 0.0336920000, 0.0525610000, 0.1023120000, 0.2352250000, 0.5900240000, 1.5239300000", \
                        "0.0261860000, 0.0336950000, 0.0525630000, 0.1023210000, 0.2352260000, 0.5900230000, 1.5239600000", \
                        "0.0261800000, 0.0336840000, 0.0525620000, 0.1023330000, 0.2352320000, 0.5900040000, 1.5239500000", \
                        "0.0261580000, 0.0337030000, 0.0525830000, 0.1023410000, 0.2352530000, 0.5900190000, 1.5239600000", \
                        "0.0261790000, 0.0337210000, 0.0525930000, 0.1023380000, 0.2352250000, 0.5899880000, 1.5239300000", \
                        "0.0262610000, 0.0337810000, 0.0526390000, 0.1023790000, 0.2352700000, 0.5900100000, 1.5239300000");
                }
            }
        }
    }
}
