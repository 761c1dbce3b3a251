create_clock -name clk -period 20 [get_ports clk]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# therm settles within 14.5 ns of the capture edge (half a period, then the
# 0.5 ns clock buffer and the 4 ns latch) and holds for 9 ns after it
set_input_delay -clock clk -max 14.5 [get_ports {therm[*]}]
set_input_delay -clock clk -min 9 [get_ports {therm[*]}]

# half a period for the core on rst_n, code and ready
set_input_delay -clock clk -max 10 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max 10 [get_ports {code[*] ready}]
set_output_delay -clock clk -min 0 [get_ports {code[*] ready}]

# The bias detector is asynchronous to clk. It only clears the two flops of
# the reset synchroniser, whose release they time themselves.
set_false_path -from [get_ports bias_ok]
