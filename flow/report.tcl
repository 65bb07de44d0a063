# one library per session, so that every report belongs to one corner
read_liberty $::env(LIBERTY)
read_db $::env(ROUTED)
set ::clock_tree_built 1
read_sdc $::env(SDC)

# parasitics of the routed design
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# Random t is the worst case for the logic's supply current. pd stays low.
set_power_activity -input_ports [get_ports {t[*]}] -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports pd] -activity 0 -duty 0

# reports
report_units
report_clock_properties
report_design_area
puts "die area [ord::get_die_area]"
report_clock_latency -clocks ckd -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4
report_power -digits 6
report_check_types -max_slew -max_capacitance -max_fanout -violators
