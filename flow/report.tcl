# ----------------------------------------------------------------------------
# report.tcl  timing, antenna and electrical checks of the routed adc_ctrl
# ----------------------------------------------------------------------------

# corners
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}
set_cmd_units -time ns

# routed design
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Both corners take the one extraction that the flow writes, because the
# platform has a single set of RC rules.
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

foreach corner {slow fast} {
  foreach check {max min} {
    puts "== slack $corner $check"
    report_checks -scenes $corner -path_delay $check -format slack_only -digits 3
  }
}

# paths behind the figures
set paths $::env(REPORTS_DIR)/figures_paths.rpt
close [open $paths w]
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay min_max -path_group asynchronous \
    -format full -digits 3 >> $paths
  report_checks -scenes $corner -path_delay min_max -format full -digits 3 >> $paths
}

# ----------------------------------------------------------------------------
# Electrical and antenna
# ----------------------------------------------------------------------------

# The violation counts crash this OpenSTA build (signal 11 in the fanout
# check) unless report_check_types has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths

puts "== electrical"
puts "max_slew [sta::max_slew_violation_count]"
puts "max_capacitance [sta::max_capacitance_violation_count]"
puts "max_fanout [sta::max_fanout_violation_count]"

puts "== antenna"
check_antennas

puts "== end"
