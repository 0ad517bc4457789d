.subckt program_counter_beh vdd vss clk p2 p1 p0 load div_clk
.func high(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}
.func differ(a,b) {a+b-2*a*b}

* terminal count at 1
Bterm terminal vss V=(1-high(v(c2,vss)))*(1-high(v(c1,vss)))*high(v(c0,vss))

* master-slave flops of 2 ps latches; reload p after the terminal count, otherwise count down
Bm0 m0_drive vss V=v(vdd,vss)*((1-high(v(clk,vss)))*(v(terminal,vss)*high(v(p0,vss))
+ +(1-v(terminal,vss))*(1-high(v(c0,vss))))
+ +high(v(clk,vss))*high(v(m0,vss)))
Rm0 m0_drive m0 1k
Cm0 m0 vss 2f
Bs0 c0_drive vss V=v(vdd,vss)*(high(v(clk,vss))*high(v(m0,vss))+(1-high(v(clk,vss)))*high(v(c0,vss)))
Rs0 c0_drive c0 1k
Cs0 c0 vss 2f
Bm1 m1_drive vss V=v(vdd,vss)*((1-high(v(clk,vss)))*(v(terminal,vss)*high(v(p1,vss))
+ +(1-v(terminal,vss))*(1-differ(high(v(c1,vss)),high(v(c0,vss)))))
+ +high(v(clk,vss))*high(v(m1,vss)))
Rm1 m1_drive m1 1k
Cm1 m1 vss 2f
Bs1 c1_drive vss V=v(vdd,vss)*(high(v(clk,vss))*high(v(m1,vss))+(1-high(v(clk,vss)))*high(v(c1,vss)))
Rs1 c1_drive c1 1k
Cs1 c1 vss 2f
Bm2 m2_drive vss V=v(vdd,vss)*((1-high(v(clk,vss)))*(v(terminal,vss)*high(v(p2,vss))
+ +(1-v(terminal,vss))*differ(high(v(c2,vss)),(1-high(v(c1,vss)))*(1-high(v(c0,vss)))))
+ +high(v(clk,vss))*high(v(m2,vss)))
Rm2 m2_drive m2 1k
Cm2 m2 vss 2f
Bs2 c2_drive vss V=v(vdd,vss)*(high(v(clk,vss))*high(v(m2,vss))+(1-high(v(clk,vss)))*high(v(c2,vss)))
Rs2 c2_drive c2 1k
Cs2 c2 vss 2f

Bload load_drive vss V=v(vdd,vss)*v(terminal,vss)
Rload load_drive load 2k
Bdiv div_drive vss V=v(vdd,vss)*v(terminal,vss)
Rdiv div_drive div_clk 2k
.ends
