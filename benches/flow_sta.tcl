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

# crossings, each endpoint once
set crossings {
  gray_count div_clk {gray_meta*/D}
  ps_request ref_clk {ps_request_sync[0]*/D}
  ps_ack     div_clk {ps_ack_sync[0]*/D}
  ps_code    ref_clk {p[*]*/D s[*]*/D}
}
foreach {name clock pins} $crossings {
  set ends [find_timing_paths -from [get_clocks $clock] -to [get_pins $pins] -path_delay max \
              -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint]
  set paths 0
  set worst ""
  foreach end $ends {
    if { [$end is_path_delay] } {
      incr paths
      set slack [$end slack]
      if { $worst == "" || $slack < $worst } {
        set worst $slack
      }
    }
  }
  if { $paths == 0 } {
    puts "crossing $name paths = 0 slack_ps = none"
  } else {
    puts "crossing $name paths = $paths slack_ps = [sta::format_time $worst 2]"
  }
}

# inter-clock paths timed at the clocks' phase, which no crossing limit covers
set unlimited 0
foreach {launch capture} {ref_clk div_clk div_clk ref_clk} {
  foreach end [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] -path_delay max \
                 -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
    if { ![$end is_path_delay] } {
      incr unlimited
      puts "unlimited crossing: [get_full_name [[$end path] pin]]"
    }
  }
}
puts "crossing_unlimited = $unlimited"

report_checks -path_delay max -group_path_count 1 -digits 2
report_checks -path_delay min -group_path_count 1 -digits 2
check_setup -verbose
