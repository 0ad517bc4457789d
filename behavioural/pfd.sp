.subckt pfd_beh vdd vss ref div up upb dn dnb
.func high(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}
.func sharp(x) {0.5*(1+tanh(20*(x-0.5)))}

* rising-edge pulses about 14 ps wide
Bref ref_copy vss V=v(vdd,vss)*high(v(ref,vss))
Rref ref_copy ref_late 20k
Cref ref_late vss 1f
Bdiv div_copy vss V=v(vdd,vss)*high(v(div,vss))
Rdiv div_copy div_late 20k
Cdiv div_late vss 1f

* set-dominant latches, 2 ps
Bup up_drive vss V=v(vdd,vss)*sharp(high(v(ref,vss))*(1-high(v(ref_late,vss)))
+ +high(v(up_state,vss))*(1-high(v(reset,vss))))
Rup up_drive up_state 1k
Cup up_state vss 2f
Bdn dn_drive vss V=v(vdd,vss)*sharp(high(v(div,vss))*(1-high(v(div_late,vss)))
+ +high(v(dn_state,vss))*(1-high(v(reset,vss))))
Rdn dn_drive dn_state 1k
Cdn dn_state vss 2f

* reset after about 40 ps of overlap
Band and_drive vss V=v(vdd,vss)*high(v(up_state,vss))*high(v(dn_state,vss))
Rand and_drive and_late 50k
Cand and_late vss 1f
Breset reset vss V=v(vdd,vss)*high(v(and_late,vss))

Bupo up vss V=v(vdd,vss)*high(v(up_state,vss))
Bupb upb vss V=v(vdd,vss)*(1-high(v(up_state,vss)))
Bdno dn vss V=v(vdd,vss)*high(v(dn_state,vss))
Bdnb dnb vss V=v(vdd,vss)*(1-high(v(dn_state,vss)))
.ends
