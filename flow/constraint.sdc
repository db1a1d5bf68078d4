current_design calquad_dec

create_clock -name sclk -period 8.0 [get_ports SCLK]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# the data and the reset change on the falling edge, half a period before capture
set_input_delay 1.0 -clock sclk -clock_fall [get_ports {DI[*] DQ[*] RST_N}]
set_input_transition 0.2 [get_ports {SCLK DI[*] DQ[*] RST_N}]

# each output drives one tail-cell driver in the analog core
set_output_delay 2.0 -clock sclk [get_ports {TI[*] TQ[*]}]
set_load 0.015 [get_ports {TI[*] TQ[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
