create_clock -name clk -period 4.0 [get_ports clk]
set_input_delay 0.5 -clock fast [get_ports rst]
