# Counter timed with the written flops and the kit's combinational cells, at tt
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

set_input_delay 0.5 -clock clk [get_ports {rst en din}]
set_input_transition 0.1 [get_ports {rst en din}]

set_output_delay 0.5 -clock clk [get_ports {count[*] dout}]
set_load 0.005 [get_ports {count[*] dout}]
