.subckt output_buffer_beh vdd vss vreg n1 n2 clk_out clk_div
.func switched(x) {0.5*(1+tanh(30*(x/max(v(vreg,vss),0.05)-0.5)))}

Bout drive_out vss V=v(vdd,vss)*switched(v(n1,vss))
Rout drive_out clk_out 300
Bdiv drive_div vss V=v(vdd,vss)*switched(v(n1,vss))
Rdiv drive_div clk_div 300
.ends
