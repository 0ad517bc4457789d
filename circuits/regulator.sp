.subckt regulator vdd vss en ibias vctrl vreg

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nbias_off ibias enb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; shorts the bias diode with en low
Ngate_off gate en vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; holds the pass device off with en low

* error amplifier
* The nmos slvt pair runs in weak inversion (vgs near 0.12 V), so its tail stays
* near saturation at vctrl = 0.20 V. The pmos mirror load makes the pass gate follow
* vdd, which gives most of the supply rejection. The output must stay between
* vctrl and about 0.1 V below vdd, and the pass device and the bleeder are sized to
* keep the pass gate inside that range over the whole load.
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 10 uA in weak inversion, low tail vdsat
Ntail tail ibias vss vss nmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; 20 uA tail
Nin_fb_a mirror fb in_fb vss nmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked pair, weak inversion down to vctrl = 0.20 V
Nin_fb_b in_fb fb tail vss nmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked pair, weak inversion down to vctrl = 0.20 V
Nin_ctrl_a gate vctrl in_ctrl vss nmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked pair, weak inversion down to vctrl = 0.20 V
Nin_ctrl_b in_ctrl vctrl tail vss nmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked pair, weak inversion down to vctrl = 0.20 V
Nload_d_a mirror mirror load_d vdd pmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked for gain, low vsd at light load
Nload_d_b load_d mirror vdd vdd pmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked for gain, low vsd at light load
Nload_a gate mirror load vdd pmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked for gain, low vsd at light load
Nload_b load mirror vdd vdd pmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked for gain, low vsd at light load
Ccomp gate vreg {80f*cscale}

* pass device, bleeder and feedback
Npass vreg gate vdd vdd pmos_slvt l=20n nfin=1600 asej=1.6e-12 adej=1.6e-12 psej=8.647e-5 pdej=8.647e-5 ; 1.3 mA at vsg 0.17 V, saturated with 0.15 V at ss
Nbleed vreg ibias vss vss nmos_lvt l=20n nfin=240 asej=2.4e-13 adej=2.4e-13 psej=1.303e-5 pdej=1.303e-5 ; 0.3 mA floor keeps the pass gate off the top rail at light load
Rtop vreg fb {0.75k*rscale}
Rbottom fb vss {50k*rscale}
Cdecouple vreg vss {2p*cscale}

Cw_enb enb vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_in_fb in_fb vss {0.15f*wire}
Cw_in_ctrl in_ctrl vss {0.15f*wire}
Cw_load_d load_d vss {0.15f*wire}
Cw_load load vss {0.15f*wire}
Cw_fb fb vss {0.15f*wire}
Cw_mirror mirror vss {0.15f*wire}
Cw_gate gate vss {0.15f*wire}
.ends
