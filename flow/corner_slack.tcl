# Routed slack at one corner

# Load the routed block with one corner's Liberty
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report the parasitics and the worst paths
report_parasitic_annotation
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
