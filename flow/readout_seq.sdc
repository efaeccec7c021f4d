# 2 MHz sequencer clock, 5% derate
current_design readout_seq

create_clock -name clock -period 500.0 [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clock]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs and outputs
set_input_delay 100.0 -clock clock [get_ports {RST_N START}]
set_output_delay 100.0 -clock clock [get_ports {SEL[*] SH ROW[*] VALID DONE}]
set_load 0.02 [all_outputs]

# The reset outputs have no relation to the clock. They only reach the catch flop's clear while
# the window is open, and the catch is sampled 250 ns after the window closes.
set_false_path -from [get_ports {PIXRST[*]}]
