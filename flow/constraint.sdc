current_design hatchring_logic

# clocks
create_clock -name ref -period 20.0 [get_ports ref_clk]

# in lock div runs at the reference rate with its rising edge within 2 ns of
# ref's, so the gray count is timed into the falling-edge sampler against ref
create_clock -name div -period 20.0 [get_ports div]

# During calibration div can run at the ring's fastest point (2123.5 MHz at
# ff, top band, vctrl at 0 V) over N = 10, so the div domain is bounded by
# that period. A second clock on the div port would say the same, but clock
# tree synthesis refuses two clocks on one net.
set_max_delay [expr {10 / 2.1235}] -from [get_clocks div] -to [get_clocks div]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_uncertainty -from [get_clocks div] -to [get_clocks ref] 2.0

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref]

# port budgets
# the lines into the analog blocks get half a period, since nothing clocks
# them on the analog side; up and dn run from the pfd to the pump and never
# pass through here
set host_inputs [get_ports {address[*] write_data[*] write_strobe}]
set async_inputs [get_ports {rst_n bandgap_ready pgood}]
set analog_outputs [get_ports {reg_en pump_en cal calb band[*] n[*] bw[*] filter_switch[*] rstb}]

set_input_delay {*}$outside -max 6.0 $host_inputs
set_input_delay {*}$outside -min 0.5 $host_inputs
set_output_delay {*}$outside -max 6.0 [get_ports {read_data[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {read_data[*]}]
set_output_delay {*}$outside -max 10.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# rst_n, bandgap_ready and pgood are asynchronous and land on synchronisers,
# so they keep only a bound of one period and no hold check
set_input_delay {*}$outside -max 0.0 $async_inputs
set_input_delay {*}$outside -min 0.0 $async_inputs
set_max_delay 20.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
