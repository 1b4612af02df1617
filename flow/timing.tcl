if {[catch {
  # One Liberty corner a session, so that no clock latency mixes corners.
  read_liberty $::env(TIMING_LIB)
  read_db $::env(TIMING_ODB)
  read_sdc $::env(TIMING_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(TIMING_SPEF)

  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  puts "clocks [llength [all_clocks]]"
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
} message]} {
  puts "timing failed: $message"
  exit 1
}
exit 0
