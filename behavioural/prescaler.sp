.subckt prescaler_beh vdd vss clk mc q
.func high(x) {0.5*(1+tanh(20*(x/v(vdd,vss)-0.5)))}
.func open_low(x) {0.5*(1-tanh(10*(x/v(vdd,vss)-0.35)))}
.func open_high(x) {0.5*(1+tanh(10*(x/v(vdd,vss)-0.65)))}

* master-slave flops with non-overlapping clock thresholds
* state nodes carry 100 fF so that the time step resolves every edge
* q1 takes not q2; q2 takes q1, except that state 11 goes to 00 with mc low
Bm1 m1_drive vss V=v(vdd,vss)*(open_low(v(clk,vss))*(1-high(v(q2,vss)))+(1-open_low(v(clk,vss)))*high(v(m1,vss)))
Rm1 m1_drive m1 20
Cm1 m1 vss 100f
Bs1 s1_drive vss V=v(vdd,vss)*(open_high(v(clk,vss))*high(v(m1,vss))+(1-open_high(v(clk,vss)))*high(v(q1,vss)))
Rs1 s1_drive q1 50
Cs1 q1 vss 100f
Bm2 m2_drive vss V=v(vdd,vss)*(open_low(v(clk,vss))*high(v(q1,vss))
+ *(high(v(mc,vss))+(1-high(v(q2,vss)))-high(v(mc,vss))*(1-high(v(q2,vss))))
+ +(1-open_low(v(clk,vss)))*high(v(m2,vss)))
Rm2 m2_drive m2 20
Cm2 m2 vss 100f
Bs2 s2_drive vss V=v(vdd,vss)*(open_high(v(clk,vss))*high(v(m2,vss))+(1-open_high(v(clk,vss)))*high(v(q2,vss)))
Rs2 s2_drive q2 50
Cs2 q2 vss 100f

Bq q vss V=v(q2,vss)

* start in state 0, since the latches have no single operating point
.ic v(q1)=0 v(q2)=0
.ends
