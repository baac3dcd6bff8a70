# Routed logic timing at one corner

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)

# Read the load before the parasitics, which time it from then on.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Apply the sign-off derate whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the paths for the reader
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# List what is left untimed
set setup_clean [check_setup -verbose]

# Print the figures
puts "result check_setup $setup_clean"
puts "result endpoints [llength [sta::endpoints]]"
puts "result setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "result hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
