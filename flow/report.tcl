# ============================================================================
# report.tcl  Slack and checks of the routed band search at one corner
# ============================================================================
# One corner is loaded a session, with R and C scaled from the kit's
# nominal extraction rules by RC_SCALE.
set corner $::env(REPORT_CORNER)
set scale  $::env(RC_SCALE)
set out    $::env(REPORT_DIR)

read_db $::env(RESULTS_DIR)/6_final.odb
foreach lib $::env(CORNER_LIB_FILES) {
  read_liberty $lib
}
read_sdc $::env(BAND_SEARCH_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/band_search_$corner.spef
read_spef $out/band_search_$corner.spef

# ----------------------------------------------------------------------------
# Paths and checks
# ----------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                        + [sta::max_fanout_violation_count]}]
set antennas [check_antennas -report_file $out/antennas_$corner.log]

puts "result $corner setup_ns [format %.4f [worst_slack -max]]"
puts "result $corner hold_ns [format %.4f [worst_slack -min]]"
puts "result $corner electrical [expr {$electrical}]"
puts "result $corner antennas $antennas"
