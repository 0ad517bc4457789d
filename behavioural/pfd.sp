.subckt pfd_beh vdd vss ref div up upb dn dnb
.func high(x) {0.5*(1+tanh(20*(x/v(vdd,vss)-0.5)))}

* state nodes carry 100 fF so that the time step resolves every edge
* rising-edge pulses about 14 ps wide
Bref ref_copy vss V=v(vdd,vss)*high(v(ref,vss))
Rref ref_copy ref_late 200
Cref ref_late vss 100f
Bdiv div_copy vss V=v(vdd,vss)*high(v(div,vss))
Rdiv div_copy div_late 200
Cdiv div_late vss 100f

* set-dominant latches, 3 ps
Bup up_drive vss V=v(vdd,vss)*high(v(vdd,vss)*(high(v(ref,vss))*(1-high(v(ref_late,vss)))
+ +high(v(uq,vss))*(1-high(v(reset,vss)))))
Rup up_drive uq 30
Cup uq vss 100f
Bdn dn_drive vss V=v(vdd,vss)*high(v(vdd,vss)*(high(v(div,vss))*(1-high(v(div_late,vss)))
+ +high(v(dq,vss))*(1-high(v(reset,vss)))))
Rdn dn_drive dq 30
Cdn dq vss 100f

* reset after about 40 ps of overlap
Band and_drive vss V=v(vdd,vss)*high(v(uq,vss))*high(v(dq,vss))
Rand and_drive and_late 500
Cand and_late vss 100f
Breset reset_drive vss V=v(vdd,vss)*high(v(and_late,vss))
Rreset reset_drive reset 30
Creset reset vss 100f

Bupo up vss V=v(uq,vss)
Bupb upb vss V=v(vdd,vss)-v(uq,vss)
Bdno dn vss V=v(dq,vss)
Bdnb dnb vss V=v(vdd,vss)-v(dq,vss)

* start with both outputs low, since the latches have no single operating point
.ic v(uq)=0 v(dq)=0
.ends
