read_db $::env(AMPCAL_ODB)
read_liberty $::env(AMPCAL_LIB)

# PARASITICS
# The rules are nominal. Capacitance is scaled to the corner, 12% up at slow and down at fast, as the sign-off
# extraction does.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(AMPCAL_RCX)
adjust_rc -res_factor 1.0 -cc_factor $::env(AMPCAL_CAP_SCALE) -gndc_factor $::env(AMPCAL_CAP_SCALE)
set spef $::env(AMPCAL_REPORTS)/parasitics.spef
write_spef $spef
read_spef $spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(AMPCAL_SDC)
set_propagated_clock [all_clocks]

# REPORTS
set reports $::env(AMPCAL_REPORTS)
check_setup -verbose > $reports/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

puts "setup_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
