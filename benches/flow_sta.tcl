# routed pll_ctrl at one corner: FLOW_LIBS, FLOW_NETLIST, FLOW_SPEF, FLOW_SDC from the bench

foreach library $env(FLOW_LIBS) {
  read_liberty $library
}
read_verilog $env(FLOW_NETLIST)
link_design pll_ctrl
read_spef $env(FLOW_SPEF)
read_sdc $env(FLOW_SDC)

puts "setup_slack_ps = [sta::format_time [sta::worst_slack_cmd max] 2]"
puts "hold_slack_ps = [sta::format_time [sta::worst_slack_cmd min] 2]"
puts "clocks = [llength [all_clocks]]"
report_checks -path_delay max -group_path_count 1 -digits 2
report_checks -path_delay min -group_path_count 1 -digits 2
check_setup -verbose
