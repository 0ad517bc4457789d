.subckt swallow_counter_beh vdd vss clk load s1 s0 mc
.func high(x) {0.5*(1+tanh(20*(x/v(vdd,vss)-0.5)))}
.func open_low(x) {0.5*(1-tanh(10*(x/v(vdd,vss)-0.35)))}
.func open_high(x) {0.5*(1+tanh(10*(x/v(vdd,vss)-0.65)))}
.func either(a,b) {a+b-a*b}

* master-slave flops with non-overlapping clock thresholds
* state nodes carry 100 fF so that the time step resolves every edge
* load takes s, otherwise count down to zero and hold
Bm0 m0_drive vss V=v(vdd,vss)*(open_low(v(clk,vss))*(high(v(load,vss))*high(v(s0,vss))
+ +(1-high(v(load,vss)))*(1-high(v(c0,vss)))*either(high(v(c1,vss)),high(v(c0,vss))))
+ +(1-open_low(v(clk,vss)))*high(v(m0,vss)))
Rm0 m0_drive m0 20
Cm0 m0 vss 100f
Bs0 c0_drive vss V=v(vdd,vss)*(open_high(v(clk,vss))*high(v(m0,vss))+(1-open_high(v(clk,vss)))*high(v(c0,vss)))
Rs0 c0_drive c0 50
Cs0 c0 vss 100f
Bm1 m1_drive vss V=v(vdd,vss)*(open_low(v(clk,vss))*(high(v(load,vss))*high(v(s1,vss))
+ +(1-high(v(load,vss)))*high(v(c1,vss))*high(v(c0,vss)))
+ +(1-open_low(v(clk,vss)))*high(v(m1,vss)))
Rm1 m1_drive m1 20
Cm1 m1 vss 100f
Bs1 c1_drive vss V=v(vdd,vss)*(open_high(v(clk,vss))*high(v(m1,vss))+(1-open_high(v(clk,vss)))*high(v(c1,vss)))
Rs1 c1_drive c1 50
Cs1 c1 vss 100f

Bmc mc_drive vss V=v(vdd,vss)*either(high(v(c1,vss)),high(v(c0,vss)))
Rmc mc_drive mc_state 50
Cmc mc_state vss 100f
Bmc_out mc vss V=v(mc_state,vss)

* start in state 0, since the latches have no single operating point
.ic v(c0)=0 v(c1)=0
.ends
