create_clock -name clk -period 0 [get_ports clk]
