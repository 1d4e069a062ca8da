# ------------------------------------------------------------------------------
# constraint.sdc    Timing of the test register
# ------------------------------------------------------------------------------

current_design karto_ctrl

# clocks
# A tester drives SCLK at 50 MHz or slower.
set period 20.0
create_clock -name sclk -period $period [get_ports sclk]

# SLE loads the active register with SCLK stopped, so the shift to active
# transfer is static and the two clocks are never timed against each other.
create_clock -name sle -period $period [get_ports sle]
set_clock_groups -asynchronous -group sclk -group sle

# serial data, launched by the tester on the falling SCLK edge
set_input_delay [expr {0.5 * $period}] -clock sclk [get_ports sdi]

# static inputs
# RST_N is asserted and released with both clocks stopped, and MODE0 and
# MODE1 are straps, so none of them is timed.
set_false_path -from [get_ports {rst_n mode0 mode1}]

# outputs
# The enables and selects drive static analog switches, so they are given a
# whole period after either clock.
set_output_delay 0 -clock sclk [all_outputs]
set_output_delay 0 -clock sle  [all_outputs] -add_delay

# derate
# Every corner is timed with 5% on each side of the library delays.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
