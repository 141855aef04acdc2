current_design hatchring_logic
set_timing_derate -late 1.0500
set_timing_derate -early 0.9500 [get_cells {reset.stage$_DFF_PN0_}]
