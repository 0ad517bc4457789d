current_design pll_ctrl

# times in ps
set ref_period 4000.0
# band 7 at 10.7 GHz divided by 10, high for three ring periods
set div_period 934.6
set div_high 280.4

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period -waveform [list 0 $div_high] [get_ports div_clk]

set_clock_uncertainty 20 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_input_delay [expr 0.2 * $ref_period] -clock ref_clk [get_ports {rst_n level* level_req cfg_we cfg_addr* cfg_wdata*}]
set_output_delay [expr 0.2 * $ref_period] -clock ref_clk \
    [get_ports {band* icp* bias_en reg_en cp_en preset sel_cal cal_side locked cal_error cfg_error cfg_rdata* ready}]

# P and S leave on div_clk's falling edge
set_output_delay [expr 0.2 * $div_period] -clock div_clk -clock_fall [get_ports {p[*] s[*]}]

# inwin comes from the PFD's sampler at any phase and meets only its synchroniser
set_false_path -from [get_ports inwin]

# The clocks meet only in synchronisers. Each crossing is held to a data-path delay measured from
# the launching clock pin, with no clock latency, and a false path would override these limits in
# OpenSTA, so no clock-to-clock false path or clock group is declared. The Gray count must settle
# within one div_clk period so that only one of its bits is ever in flight. The handshakes get one
# reference period. p and s can take the staged codes two div_clk periods after the request
# arrives, so the staged codes are held to one div_clk period as well.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div_clk] -to [get_pins {gray_meta*/D}]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks ref_clk] -to [get_pins {ps_request_sync[0]*/D}]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks div_clk] -to [get_pins {ps_ack_sync[0]*/D}]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_clk] -to [get_pins {p[*]*/D s[*]*/D}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# the div_clk reset synchroniser takes rst_n at any phase
set_false_path -from [get_ports rst_n] -to [get_clocks div_clk]
