create_clock -name clk -period 4.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_delay 0.5 -clock clk [get_ports rst] [get_ports en]
