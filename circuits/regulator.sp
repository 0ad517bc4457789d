.subckt regulator vdd vss en ibias vctrl vreg

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nbias_off ibias enb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; shorts the bias diode with en low
Ngate_off gate en vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; holds the pass device off with en low

* error amplifier
* An nmos slvt pair in weak inversion (vgs near 0.12 V) keeps the tail in saturation
* down to vctrl = 0.20 V, and its pmos mirror load lets the pass gate follow vdd,
* which gives the supply rejection. At vctrl = 0.50 V the pass gate still needs only
* about 0.2 V below vdd because the pass device is wide.
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 10 uA in weak inversion, low tail vdsat
Ntail tail ibias vss vss nmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; 20 uA tail
Nin_fb mirror fb tail vss nmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; weak inversion down to vctrl = 0.20 V
Nin_ctrl gate vctrl tail vss nmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; weak inversion down to vctrl = 0.20 V
Nload_d mirror mirror vdd vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; vsg close to the pass device's
Nload gate mirror vdd vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; vsg close to the pass device's

* pass device and feedback
Npass vreg gate vdd vdd pmos_slvt l=20n nfin=3000 asej=3e-12 adej=3e-12 psej=0.0001621 pdej=0.0001621 ; 3 mA at vsg 0.2 V, saturated with 0.15 V at ss
Rtop vreg fb {1.5k*rscale}
Rbottom fb vss {50k*rscale}
Cdecouple vreg vss {2p*cscale}

Cw_enb enb vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_fb fb vss {0.15f*wire}
Cw_mirror mirror vss {0.15f*wire}
Cw_gate gate vss {0.15f*wire}
.ends
