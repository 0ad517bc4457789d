.subckt prescaler_beh vdd vss clk mc q
.func high(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}

* master-slave flops of 2 ps latches, so edges keep their analog timing
* q1 takes not q2; q2 takes q1, except that state 11 goes to 00 with mc low
Bm1 m1_drive vss V=v(vdd,vss)*((1-high(v(clk,vss)))*(1-high(v(q2,vss)))+high(v(clk,vss))*high(v(m1,vss)))
Rm1 m1_drive m1 1k
Cm1 m1 vss 2f
Bs1 s1_drive vss V=v(vdd,vss)*(high(v(clk,vss))*high(v(m1,vss))+(1-high(v(clk,vss)))*high(v(q1,vss)))
Rs1 s1_drive q1 1k
Cs1 q1 vss 2f
Bm2 m2_drive vss V=v(vdd,vss)*((1-high(v(clk,vss)))*high(v(q1,vss))
+ *(high(v(mc,vss))+(1-high(v(q2,vss)))-high(v(mc,vss))*(1-high(v(q2,vss))))
+ +high(v(clk,vss))*high(v(m2,vss)))
Rm2 m2_drive m2 1k
Cm2 m2 vss 2f
Bs2 s2_drive vss V=v(vdd,vss)*(high(v(clk,vss))*high(v(m2,vss))+(1-high(v(clk,vss)))*high(v(q2,vss)))
Rs2 s2_drive q2 1k
Cs2 q2 vss 2f

Bq q_drive vss V=v(vdd,vss)*high(v(q2,vss))
Rq q_drive q 2k
.ends
