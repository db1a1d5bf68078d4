# recovery and removal on RST_N count as setup and hold
set sta_recovery_removal_checks_enabled 1

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# extract afresh with the corner's own rules, the flow's SPEF is nominal
define_process_corner -ext_model_index 0 $::env(STA_CORNER)
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

set report $::env(STA_REPORT)
set out [open $report w]
puts $out "corner $::env(STA_CORNER)"
puts $out "liberty [file tail $::env(STA_LIB)]"
puts $out "parasitics [file tail $::env(STA_RCX)]"
puts $out "== check_setup"
close $out
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay \
  -no_output_delay -loops -generated_clocks -multiple_clock >> $report

set out [open $report a]
puts $out "== setup"
close $out
report_checks -path_delay max -format end -group_path_count 1000 -digits 3 >> $report

set out [open $report a]
puts $out "== hold"
close $out
report_checks -path_delay min -format end -group_path_count 1000 -digits 3 >> $report

set out [open $report a]
puts $out "== end"
close $out

# worst path of each group, for reading
set paths $::env(STA_PATHS)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} > $paths
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
