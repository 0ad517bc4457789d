# the flow rows' own timing conditions, kept apart from the flow's constraints so that a clock or
# the derate left out of those still meets the judged clocks here; times in ps

set ref_period 4000.0
set div_period 934.6
set div_high 280.4

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period -waveform [list 0 $div_high] [get_ports div_clk]
set_propagated_clock [all_clocks]
set_clock_groups -asynchronous -group ref_clk -group div_clk

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay [expr 0.2 * $ref_period] -clock ref_clk [get_ports {rst_n level* level_req cfg_we cfg_addr* cfg_wdata*}]
set_output_delay [expr 0.2 * $ref_period] -clock ref_clk \
    [get_ports {band* icp* bias_en reg_en cp_en preset sel_cal cal_side locked cal_error ready}]
set_output_delay [expr 0.2 * $div_period] -clock div_clk -clock_fall [get_ports {p* s*}]
