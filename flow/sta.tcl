# sta: one corner of the final layout
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc flow/sar_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
puts "corner $::env(FLOW_CORNER)"

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# antennas
check_antennas
