create_clock -name clk -period 4.0 [get_ports clk]
set_load -0.005 [get_ports dout]
