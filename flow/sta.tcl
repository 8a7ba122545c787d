# ============================================================================
# sta.tcl    worst slack of the routed sequencer at one corner
# ============================================================================

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_spef    $::env(FLOW_SPEF)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end -digits 4
exit
