.subckt regulator vdd vss en ibias vctrl vreg

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nbias_off ibias enb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; shorts the bias diode with en low
Ngate_off gate en vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; holds the pass gate at vdd with en low

* error amplifier
* both inputs sit at vctrl, 0.20 to 0.50 V. an nmos slvt pair in weak inversion
* (vgs near 0.12 V) keeps its tail out of deep triode at 0.20 V, and its pmos load
* makes the pass gate follow vdd, which gives the supply rejection. the output can
* only swing between about vctrl and vdd - 0.1 V, so the pass device and the bleeder
* are sized to hold the pass gate inside that range from the lightest load to the heaviest.
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 10 uA in weak inversion, low tail vdsat
Ntail tail ibias vss vss nmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; 20 uA tail
Nin_fb_a mirror fb in_fb vss nmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked for gain, weak inversion at vctrl = 0.20 V
Nin_fb_b in_fb fb tail vss nmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked for gain, weak inversion at vctrl = 0.20 V
Nin_ctrl_a gate vctrl in_ctrl vss nmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked for gain, weak inversion at vctrl = 0.20 V
Nin_ctrl_b in_ctrl vctrl tail vss nmos_slvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; stacked for gain, weak inversion at vctrl = 0.20 V
Nload_d_a mirror mirror load_d vdd pmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; stacked for gain, sized so the balanced output sits near the full-load pass gate
Nload_d_b load_d mirror vdd vdd pmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; stacked for gain, sized so the balanced output sits near the full-load pass gate
Nload_a gate mirror load vdd pmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; stacked for gain, sized so the balanced output sits near the full-load pass gate
Nload_b load mirror vdd vdd pmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; stacked for gain, sized so the balanced output sits near the full-load pass gate
Ccomp gate vreg {40f*cscale}

* pass device, bleeder and feedback
* G = 1 + rtop/rbottom = 1.01, kept small so the pass device stays saturated at
* vctrl = 0.50 V and vdd = 0.665 V. the pass device is two in series: the lower
* half saturates with about 0.11 V, and the pair has the output resistance that
* the supply rejection needs at the top of the window.
Npass_a pass_mid gate vdd vdd pmos_slvt l=20n nfin=4800 asej=4.8e-12 adej=4.8e-12 psej=2.5927e-4 pdej=2.5927e-4 ; stacked pair, 1.2 mA at vsg 0.14 V at ss
Npass_b vreg gate pass_mid vdd pmos_slvt l=20n nfin=4800 asej=4.8e-12 adej=4.8e-12 psej=2.5927e-4 pdej=2.5927e-4 ; stacked pair, 1.2 mA at vsg 0.14 V at ss
Nbleed vreg ibias vss vss nmos_lvt l=20n nfin=320 asej=3.2e-13 adej=3.2e-13 psej=1.735e-5 pdej=1.735e-5 ; 0.4 mA floor keeps the pass gate below the top of the swing
Rtop vreg fb {0.5k*rscale}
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
Cw_pass_mid pass_mid vss {0.15f*wire}
.ends
