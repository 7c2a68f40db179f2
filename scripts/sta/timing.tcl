read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design deltank_logic
read_sdc $::env(STA_SDC)

report_checks -path_delay max -group_path_count 3 -fields {fanout} -digits 3
report_checks -path_delay min -digits 3
report_tns
report_wns

set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
