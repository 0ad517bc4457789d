.subckt loop_filter_beh vdd vss vctrl preset sel_cal vmid vcal
.func high(x) {0.5*(1+tanh(20*(x/v(vdd,vss)-0.5)))}

R1 vctrl nzero {4k*rscale}
C1 nzero vss {20p*cscale}
C2 vctrl vss {0.45p*cscale}

* preset switches, 100 ohm on
Bmid1 vctrl vmid I=high(v(preset,vss))*(1-high(v(sel_cal,vss)))*v(vctrl,vmid)/100
Bcal1 vctrl vcal I=high(v(preset,vss))*high(v(sel_cal,vss))*v(vctrl,vcal)/100
Bmid2 nzero vmid I=high(v(preset,vss))*(1-high(v(sel_cal,vss)))*v(nzero,vmid)/100
Bcal2 nzero vcal I=high(v(preset,vss))*high(v(sel_cal,vss))*v(nzero,vcal)/100
.ends
