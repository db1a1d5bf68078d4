current_design calquad_dec

# sta.tcl reads both back to refer the slacks to the pins, and the flow takes
# clk_period by that name as the synthesis clock
set clk_period 8.0
set input_delay 1.0

create_clock -name sclk -period $clk_period [get_ports SCLK]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# the data and the reset change on the falling edge, half a period before capture
set_input_delay $input_delay -clock sclk -clock_fall [get_ports {DI[*] DQ[*] RST_N}]
set_input_transition 0.2 [get_ports {SCLK DI[*] DQ[*] RST_N}]

# each output drives the static driver of one tail cell, which holds no state
# -max leaves the driver and the steering pair 2 ns of the period, seven time
# constants of the model bench's code step (at most 0.28 ns), to settle before the next edge
# -min 0 because nothing downstream is clocked, so there is no hold need beyond the edge itself
set_output_delay -max 2.0 -clock sclk [get_ports {TI[*] TQ[*]}]
set_output_delay -min 0.0 -clock sclk [get_ports {TI[*] TQ[*]}]
set_load 0.015 [get_ports {TI[*] TQ[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
# recovery and removal on RST_N count as setup and hold
set sta_recovery_removal_checks_enabled 1
