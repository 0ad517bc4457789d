.subckt charge_pump_beh vdd vss up upb dn dnb ibias icp2 icp1 icp0 en vctrl
.func high(x) {0.5*(1+tanh(20*(x/v(vdd,vss)-0.5)))}

* bias termination, 0.2 V at 10 uA
Rterm ibias vss 20k

* 8.3 uA x 1.2^code for 10 uA of bias
Bout vss vctrl I=high(v(en,vss))*0.83*v(ibias,vss)/20k
+ *pow(1.2, 4*high(v(icp2,vss))+2*high(v(icp1,vss))+high(v(icp0,vss)))
+ *(high(v(up,vss))*min(1,max(0,v(vdd,vctrl)/0.1))-high(v(dn,vss))*min(1,max(0,v(vctrl,vss)/0.1)))
.ends
