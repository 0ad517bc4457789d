.subckt bias_beh vdd vss en preset cal_side ibias_cp ibias_ota vmid vcal
.func high(x) {0.5*(1+tanh(20*(x/v(vdd,vss)-0.5)))}

* mirror outputs with 50 mV of compliance
Bcp vdd ibias_cp I={10u/rscale}*high(v(en,vss))*min(1,max(0,v(vdd,ibias_cp)/0.05))
Bota vdd ibias_ota I={10u/rscale}*high(v(en,vss))*min(1,max(0,v(vdd,ibias_ota)/0.05))

* preset references, 150 ohm each; 150 Gohm while off, so that the nodes never float.
* vcal sits 50 mV above vmid, or 50 mV below it with cal_side high.
Bmid vmid vss I=(high(v(en,vss))*high(v(preset,vss))+1e-9)*(v(vmid,vss)-0.5*v(vdd,vss))/150
Bcal vcal vss I=(high(v(en,vss))*high(v(preset,vss))+1e-9)*(v(vcal,vss)-0.5*v(vdd,vss)-0.05+0.1*high(v(cal_side,vss)))/150
.ends
