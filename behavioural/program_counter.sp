.subckt program_counter_beh vdd vss clk p2 p1 p0 load div_clk
.func high(x) {0.5*(1+tanh(20*(x/v(vdd,vss)-0.5)))}
.func open_low(x) {0.5*(1-tanh(10*(x/v(vdd,vss)-0.35)))}
.func open_high(x) {0.5*(1+tanh(10*(x/v(vdd,vss)-0.65)))}
.func differ(a,b) {a+b-2*a*b}

* master-slave flops with non-overlapping clock thresholds
* state nodes carry 100 fF so that the time step resolves every edge
* terminal count at 1; reload p after it, otherwise count down
Bterm term_drive vss V=v(vdd,vss)*(1-high(v(c2,vss)))*(1-high(v(c1,vss)))*high(v(c0,vss))
Rterm term_drive terminal 50
Cterm terminal vss 100f
Bm0 m0_drive vss V=v(vdd,vss)*(open_low(v(clk,vss))*(high(v(terminal,vss))*high(v(p0,vss))
+ +(1-high(v(terminal,vss)))*(1-high(v(c0,vss))))
+ +(1-open_low(v(clk,vss)))*high(v(m0,vss)))
Rm0 m0_drive m0 20
Cm0 m0 vss 100f
Bs0 c0_drive vss V=v(vdd,vss)*(open_high(v(clk,vss))*high(v(m0,vss))+(1-open_high(v(clk,vss)))*high(v(c0,vss)))
Rs0 c0_drive c0 50
Cs0 c0 vss 100f
Bm1 m1_drive vss V=v(vdd,vss)*(open_low(v(clk,vss))*(high(v(terminal,vss))*high(v(p1,vss))
+ +(1-high(v(terminal,vss)))*(1-differ(high(v(c1,vss)),high(v(c0,vss)))))
+ +(1-open_low(v(clk,vss)))*high(v(m1,vss)))
Rm1 m1_drive m1 20
Cm1 m1 vss 100f
Bs1 c1_drive vss V=v(vdd,vss)*(open_high(v(clk,vss))*high(v(m1,vss))+(1-open_high(v(clk,vss)))*high(v(c1,vss)))
Rs1 c1_drive c1 50
Cs1 c1 vss 100f
Bm2 m2_drive vss V=v(vdd,vss)*(open_low(v(clk,vss))*(high(v(terminal,vss))*high(v(p2,vss))
+ +(1-high(v(terminal,vss)))*differ(high(v(c2,vss)),(1-high(v(c1,vss)))*(1-high(v(c0,vss)))))
+ +(1-open_low(v(clk,vss)))*high(v(m2,vss)))
Rm2 m2_drive m2 20
Cm2 m2 vss 100f
Bs2 c2_drive vss V=v(vdd,vss)*(open_high(v(clk,vss))*high(v(m2,vss))+(1-open_high(v(clk,vss)))*high(v(c2,vss)))
Rs2 c2_drive c2 50
Cs2 c2 vss 100f

Bload load vss V=v(terminal,vss)
Bdiv div_clk vss V=v(terminal,vss)

* start in state 0, since the latches have no single operating point
.ic v(c0)=0 v(c1)=0 v(c2)=0
.ends
