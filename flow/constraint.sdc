current_design dulbq_ctrl

# CLOCKS
# CSB is the load clock. It is timed as rising half an SCK period after an SCK rise and falling
# 20 ns before the next one, which is tighter than the port allows in a frame, because CSB also
# reaches the SCK registers as their shift enable.
create_clock -name sck -period 100 [get_ports sck]
create_clock -name load -period 100 -waveform {50 80} [get_ports csb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {rstb sck sdi csb}]
set_load 0.02 [all_outputs]

# SDI changes on SCK's falling edge
set_input_delay -clock sck -clock_fall -max 10 [get_ports sdi]
set_input_delay -clock sck -clock_fall -min 0 [get_ports sdi]

# RSTB is released while SCK is low and CSB high, between 20 and 30 ns after an SCK rise, so
# that recovery and removal are checked against both clocks.
set_input_delay -clock sck -max 30 [get_ports rstb]
set_input_delay -clock sck -min 20 [get_ports rstb]

set_output_delay -clock load -max 20 [all_outputs]
set_output_delay -clock load -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
