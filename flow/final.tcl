# FINAL TIMING
# Each report names its corner, so its slack comes from that corner's Liberty alone. The
# derate is set again here so that the final figures carry it whatever the SDC says.
set report_dir $::env(REPORTS_DIR)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
write_sdc -no_timestamp $report_dir/garvo_final.sdc

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $report_dir/garvo_setup_$corner.rpt
  report_checks -corner $corner -path_delay min -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $report_dir/garvo_hold_$corner.rpt
}

# ANTENNAS ON THE FINAL LAYOUT
check_antennas -report_file $report_dir/garvo_antennas.rpt
