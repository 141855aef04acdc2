current_design hatchring_logic
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -late -net_delay 1.0200
set_timing_derate -early 0.8000 [get_cells {lock.ref_count[0]$_DFF_PN0_}]
