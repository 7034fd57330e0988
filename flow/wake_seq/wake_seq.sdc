# CLOCK
create_clock -name clock -period 5000 [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks clock]
set_clock_uncertainty -hold 0.1 [get_clocks clock]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The chip clock has 5 ns edges; EN and RESET_N are taken to be no faster.
set_input_transition 5.0 [all_inputs]

# EN and RESET_N are asynchronous to CLK. EN enters through the two-flop synchroniser and opens
# only that gate directly. RESET_N is released while the synchroniser's cleared flops hold the
# core and output gates closed, so an edge near the release reaches only the synchroniser.
# Each keeps a bound of 1% of the period, and no hold or removal check.
set_max_delay 50 -ignore_clock_latency -from [get_ports {EN RESET_N}]
set_false_path -hold -from [get_ports {EN RESET_N}]

# OUTPUTS
# PON, ISO_ON and READY leave a fifth of the period to the logic that takes them. CKG is a clock to the
# phase generator and has no output delay.
set_load 0.01 [all_outputs]
set_output_delay -max 1000 -clock clock [get_ports {PON ISO_ON READY}]
set_output_delay -min 0 -clock clock [get_ports {PON ISO_ON READY}]
