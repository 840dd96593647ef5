# ==============================================================================
# timing.tcl  final setup and hold slack at one corner
# ==============================================================================

# One corner is loaded in each session, so the clock latency of one corner
# never meets the data of another.
set results $::env(FLOW_RESULTS)
read_liberty $::env(TIMING_LIB)
read_db      $results/6_final.odb
read_spef    $results/6_final.spef
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -violators

# Unclocked registers, unconstrained endpoints and loops would leave paths
# untimed, so every line that check_setup prints counts against the run.
with_output_to_variable issues { check_setup -verbose }
puts $issues
set untimed [llength [lsearch -all -inline -not [split $issues "\n"] {}]]

puts [format "timing %s setup %.4f hold %.4f endpoints %d untimed %d" \
          $::env(TIMING_CORNER) [worst_slack -max] [worst_slack -min] \
          [llength [sta::endpoints]] $untimed]
