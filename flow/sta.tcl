read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# extract afresh with the corner's own rules, the flow's SPEF is nominal
define_process_corner -ext_model_index 0 $::env(STA_CORNER)
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

proc section {report name} {
  set out [open $report a]
  puts $out "== $name"
  close $out
}

set report $::env(STA_REPORT)
set out [open $report w]
puts $out "corner $::env(STA_CORNER)"
puts $out "liberty [file tail $::env(STA_LIB)]"
puts $out "parasitics [file tail $::env(STA_RCX)]"
puts $out [format "period_ns %.3f" $::clk_period]
# the inputs are launched from the falling edge of a 50 % clock
puts $out [format "input_change_ns %.3f" [expr {$::clk_period / 2.0 + $::input_delay}]]
close $out

section $report check_setup
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay \
  -no_output_delay -loops -generated_clocks -multiple_clock >> $report

section $report setup
report_checks -path_delay max -format end -group_path_count 1000 -digits 3 >> $report
section $report hold
report_checks -path_delay min -format end -group_path_count 1000 -digits 3 >> $report

# the same checks from each kind of input pin alone, for the pin times
set data [get_ports {DI[*] DQ[*]}]
set reset [get_ports RST_N]
section $report data_setup
report_checks -from $data -path_delay max -format end -group_path_count 1000 -digits 3 >> $report
section $report data_hold
report_checks -from $data -path_delay min -format end -group_path_count 1000 -digits 3 >> $report
section $report reset_setup
report_checks -from $reset -path_delay max -format end -group_path_count 1000 -digits 3 >> $report
section $report reset_hold
report_checks -from $reset -path_delay min -format end -group_path_count 1000 -digits 3 >> $report

section $report limits
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 >> $report
section $report end

# worst path of each group, for reading
set paths $::env(STA_PATHS)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} > $paths
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} >> $paths
