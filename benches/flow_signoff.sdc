# the flow rows' own timing conditions, kept apart from the flow's constraints so that a clock, a
# crossing or the derate left out of those is still judged here; times in ps

set ref_period 4000.0
set div_period 934.6
set div_high 280.4

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period -waveform [list 0 $div_high] [get_ports div_clk]
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_input_delay [expr 0.2 * $ref_period] -clock ref_clk [get_ports {rst_n level* level_req cfg_we cfg_addr* cfg_wdata*}]
set_output_delay [expr 0.2 * $ref_period] -clock ref_clk \
    [get_ports {band* icp* bias_en reg_en cp_en preset sel_cal cal_side locked cal_error cfg_error cfg_rdata* ready}]
set_output_delay [expr 0.2 * $div_period] -clock div_clk -clock_fall [get_ports {p[*] s[*]}]
set_false_path -from [get_ports inwin]

# Crossings, as in the flow. No clock-to-clock false path, because in OpenSTA it would override
# these limits.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div_clk] -to [get_pins {gray_meta*/D}]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks ref_clk] -to [get_pins {ps_request_sync[0]*/D}]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks div_clk] -to [get_pins {ps_ack_sync[0]*/D}]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_clk] -to [get_pins {p[*]*/D s[*]*/D}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -from [get_ports rst_n] -to [get_clocks div_clk]
