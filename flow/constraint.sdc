current_design tomvara_ctrl

# CLOCKS
# ref_half at the fastest reference (128.125 MHz halved). fb_half is the
# oscillator divided by 64, and runs fastest during the band search, at the top
# of the bank (4.41 GHz), so it gets 14.4 ns rather than ref_half's period.
set ref_period 15.6
set fb_period 14.4
create_clock -name ref_half -period $ref_period [get_ports ref_half]
create_clock -name fb_half -period $fb_period [get_ports fb_half]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SYNCHRONOUS PORTS
# The register bus and the outputs are budgeted against the mean clock arrival
# at the registers, taken from the tree once it is built (the sign-off helper).
source $::env(SIGNOFF_SDC)
set outside [at_mean_arrival ref_half]
set bus_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay {*}$outside -max [expr {0.3 * $ref_period}] $bus_inputs
set_input_delay {*}$outside -min 0.0 $bus_inputs
set_output_delay {*}$outside -max [expr {0.3 * $ref_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# The reset and the analog flags enter through two-flop synchronisers, so they
# are bounded to one ref_half period and have no hold check.
set async_inputs [get_ports {rst_n vi_hi vi_lo duty_hi}]
set_max_delay $ref_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# GRAY CROSSING
# Only the Gray count crosses from fb_half into ref_half. One bit changes per
# count, so its skew must stay under one fb_half period, and there is no hold check.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb_half] -to [get_clocks ref_half]
set_false_path -hold -from [get_clocks fb_half] -to [get_clocks ref_half]
