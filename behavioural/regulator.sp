.subckt regulator_beh vdd vss en ibias vctrl vreg
.func high(x) {0.5*(1+tanh(20*(x/v(vdd,vss)-0.5)))}

* bias termination, 0.2 V at 10 uA
Rterm ibias vss 20k

* gain 1.1, 40 mV dropout, one pole at 300 MHz
Btarget target vss V=high(v(en,vss))*min(1.1*v(vctrl,vss),v(vdd,vss)-0.04)
Rpole target pole 1k
Cpole pole vss 0.53p
Bpass pass vss V=v(pole,vss)
Rpass pass vreg 0.5

* load current drawn from vdd
Bsupply vdd vss I=max(0,v(pass,vreg)/0.5)
.ends
