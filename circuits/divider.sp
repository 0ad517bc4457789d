.subckt divider vdd vss clk p2 p1 p0 s1 s0 div_clk
xprescaler vdd vss clk mc q prescaler
xswallow vdd vss q load s1 s0 mc swallow_counter
xprogram vdd vss q p2 p1 p0 load div_clk program_counter

* nets between blocks
Cw_q q vss {1f*wire}
Cw_mc mc vss {1f*wire}
Cw_load load vss {1f*wire}
.ends
