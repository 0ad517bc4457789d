.subckt output_buffer_beh vdd vss vreg n1 n2 clk_out clk_div
.func switched(x) {0.5*(1+tanh(6*(x/max(v(vreg,vss),0.05)-0.5)))}

* 10 ps edges on 100 fF, so that the time step resolves them
Bedge edge_drive vss V=v(vdd,vss)*switched(v(n1,vss))
Redge edge_drive edge 100
Cedge edge vss 100f
Bout drive_out vss V=v(edge,vss)
Rout drive_out clk_out 100
Bdiv drive_div vss V=v(edge,vss)
Rdiv drive_div clk_div 100
.ends
