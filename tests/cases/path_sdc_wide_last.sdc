create_clock -name clk -period 4.0 [get_ports clk]
set_load 0.05 [get_ports {count[7]}]
set_load 0.005 [get_ports {count[*]}]
