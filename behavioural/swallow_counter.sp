.subckt swallow_counter_beh vdd vss clk load s1 s0 mc
.func high(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}
.func either(a,b) {a+b-a*b}

* master-slave flops of 2 ps latches
* load takes s, otherwise count down to zero and hold
Bm0 m0_drive vss V=v(vdd,vss)*((1-high(v(clk,vss)))*(high(v(load,vss))*high(v(s0,vss))
+ +(1-high(v(load,vss)))*(1-high(v(c0,vss)))*either(high(v(c1,vss)),high(v(c0,vss))))
+ +high(v(clk,vss))*high(v(m0,vss)))
Rm0 m0_drive m0 1k
Cm0 m0 vss 2f
Bs0 c0_drive vss V=v(vdd,vss)*(high(v(clk,vss))*high(v(m0,vss))+(1-high(v(clk,vss)))*high(v(c0,vss)))
Rs0 c0_drive c0 1k
Cs0 c0 vss 2f
Bm1 m1_drive vss V=v(vdd,vss)*((1-high(v(clk,vss)))*(high(v(load,vss))*high(v(s1,vss))
+ +(1-high(v(load,vss)))*high(v(c1,vss))*high(v(c0,vss)))
+ +high(v(clk,vss))*high(v(m1,vss)))
Rm1 m1_drive m1 1k
Cm1 m1 vss 2f
Bs1 c1_drive vss V=v(vdd,vss)*(high(v(clk,vss))*high(v(m1,vss))+(1-high(v(clk,vss)))*high(v(c1,vss)))
Rs1 c1_drive c1 1k
Cs1 c1 vss 2f

Bmc mc_drive vss V=v(vdd,vss)*either(high(v(c1,vss)),high(v(c0,vss)))
Rmc mc_drive mc 2k
.ends
