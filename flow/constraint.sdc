current_design vref_testctl

# 20 MHz tester clock
create_clock -name sck -period 50 [get_ports sck]

# tester drives every input from 5 to 20 ns after a rising sck edge
set inputs [get_ports {sdi en por_n}]
set_input_delay -clock sck -max 20 $inputs
set_input_delay -clock sck -min 5 $inputs

# the selects only need to settle within one sck period
set_output_delay -clock sck -max 0 [all_outputs]
set_output_delay -clock sck -min 0 [all_outputs]

# tester drivers and level shifter inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5 % derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
