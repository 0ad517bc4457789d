.subckt ring_beh vreg vss vdd band2 band1 band0 n1 n2 n3
.func high(x) {0.5*(1+tanh(20*(x/v(vdd,vss)-0.5)))}

* 2.1 GHz in band 0 at vreg 0.385 V, 1.16 a band, K of 3 per volt of vctrl through a gain of 1.1
Bfreq freq vss V=2.1*pwr(1.16,4*high(v(band2,vss))+2*high(v(band1,vss))+high(v(band0,vss)))
+ *exp(2.727*(v(vreg,vss)-0.385))

* quadrature integrators, phase rate 2 pi f with 1 V amplitude held
Cx x vss 1p
Cy y vss 1p
Rx x vss 1g
Ry y vss 1g
Bx vss x I=1p*(-6.2832e9*v(freq,vss)*v(y,vss)+1e9*(1-v(x,vss)^2-v(y,vss)^2)*v(x,vss))
+ +0.1*(time/10p)*exp(-time/10p)
By vss y I=1p*(6.2832e9*v(freq,vss)*v(x,vss)+1e9*(1-v(x,vss)^2-v(y,vss)^2)*v(y,vss))

* three taps 120 degrees apart, each swinging 0 to vreg
Bn1 n1 vss V=v(vreg,vss)*0.5*(1+tanh(4*v(y,vss)/sqrt(v(x,vss)^2+v(y,vss)^2+1e-6)))
Bn2 n2 vss V=v(vreg,vss)*0.5*(1+tanh(4*(0.866*v(x,vss)-0.5*v(y,vss))/sqrt(v(x,vss)^2+v(y,vss)^2+1e-6)))
Bn3 n3 vss V=v(vreg,vss)*0.5*(1+tanh(4*(-0.866*v(x,vss)-0.5*v(y,vss))/sqrt(v(x,vss)^2+v(y,vss)^2+1e-6)))

* supply current of 1 pF switched at f
Bload vreg vss I=1p*v(vreg,vss)*v(freq,vss)*1e9
.ends
