current_design hatchring_logic
create_clock -name ref -period 20.0000 [get_ports {ref_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_transition 1.5000 [current_design]
