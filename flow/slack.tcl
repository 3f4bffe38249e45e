# Worst setup and hold slack of the routed block, one Liberty corner a session
foreach name {FLOW_RESULTS CORNER_LIB SDC_FILE} {
  if { ![info exists ::env($name)] } { error "$name is not set" }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# An endpoint without a clock would drop out of the worst slack unseen
check_setup -verbose

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
