.subckt pll_core vdd vss ref en_bias en_reg en_cp preset sel_cal cal_side band2 band1 band0 icp2 icp1 icp0
+ p2 p1 p0 s1 s0 clk_out div_clk inwin
xbias vdd vss en_bias preset cal_side ibias_cp ibias_ota vmid vcal bias
xpfd vdd vss ref div_clk up upb dn dnb inwin pfd
xpump vdd vss up upb dn dnb ibias_cp icp2 icp1 icp0 en_cp vctrl charge_pump
xfilter vdd vss vctrl preset sel_cal vmid vcal loop_filter
xregulator vdd vss en_reg ibias_ota vctrl vreg regulator
xring vreg vss vdd band2 band1 band0 n1 n2 n3 ring
xbuffer vdd vss vreg n1 n2 clk_out clk_div output_buffer
xdivider vdd vss clk_div p2 p1 p0 s1 s0 div_clk divider

* wires between blocks
Cw_up up vss {1f*wire}
Cw_upb upb vss {1f*wire}
Cw_dn dn vss {1f*wire}
Cw_dnb dnb vss {1f*wire}
Cw_vctrl vctrl vss {1f*wire}
Cw_ibias_cp ibias_cp vss {1f*wire}
Cw_ibias_ota ibias_ota vss {1f*wire}
Cw_vmid vmid vss {1f*wire}
Cw_vcal vcal vss {1f*wire}
Cw_vreg vreg vss {1f*wire}
Cw_n1 n1 vss {1f*wire}
Cw_n2 n2 vss {1f*wire}
Cw_n3 n3 vss {1f*wire}
Cw_clk_div clk_div vss {1f*wire}
Cw_div_clk div_clk vss {1f*wire}
Cw_inwin inwin vss {1f*wire}
.ends
