create_clock -name clk -period 4.0 [get_ports clk]
set_load 0.07 [get_ports count]
