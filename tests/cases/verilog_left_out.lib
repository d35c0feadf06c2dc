/* Left out: D setup_rising rise_constraint against CLK. between grid points at CLK 0.01 ns, D 0.75 ns the interpolated pair needs 1.24 ps more on both setup and hold, and the grid already has 5 points on that axis */
/* Left out: D hold_rising fall_constraint against CLK. between grid points at CLK 0.01 ns, D 0.75 ns the interpolated pair needs 1.24 ps more on both setup and hold, and the grid already has 5 points on that axis */
/* Left out: D setup_rising fall_constraint against CLK. between grid points at CLK 0.01 ns, D 0.75 ns the interpolated pair needs 1.24 ps more on both setup and hold, and the grid already has 5 points on that axis */
/* Left out: D hold_rising rise_constraint against CLK. between grid points at CLK 0.01 ns, D 0.75 ns the interpolated pair needs 1.24 ps more on both setup and hold, and the grid already has 5 points on that axis */
library ("verilog_left_out") {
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
    cell ("vl_dff_left") {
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
                cell_rise ("delay_3_4") {
                    values("0.2107, 0.2314, 0.2521, 0.2728", \
                           "0.2635, 0.2842, 0.3121, 0.3256", \
                           "0.3163, 0.3370, 0.3577, 0.3784");
                }
                cell_fall ("delay_3_4") {
                    values("0.2291, 0.2498, 0.2705, 0.2912", \
                           "0.2819, 0.3026, 0.3232, 0.3440", \
                           "0.3347, 0.3554, 0.3761, 0.3968");
                }
            }
        }
    }
}
