# ---------------------------------------------------------------------------
# timing.tcl  worst slack and antennas of the final sequencer
# ---------------------------------------------------------------------------

foreach library $::env(LIBERTY_FILES) {
    read_liberty $library
}
read_db   $::env(FINAL_ODB)
read_sdc  $::env(SEQUENCER_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# slack
puts "worst setup slack = [format %.4f [worst_slack -max]] ns"
puts "worst hold slack = [format %.4f [worst_slack -min]] ns"

# antennas
check_antennas
