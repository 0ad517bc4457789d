.subckt regulator vdd vss en ibias vctrl vreg

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nbias_off ibias enb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; shorts the bias diode with en low
Ngate_off gate en vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; holds the pass gate at vdd with en low

* error amplifier
* The input pair is deliberately unequal: an slvt stack on vctrl against a wide rvt
* device on fb, about 160 times lower in current density, under an slvt cascode.
* Its offset is the rvt-slvt threshold step (flat in temperature and nearly flat
* over process) less n*kT/q*ln(160), so fb sits near vctrl at 25 C and about
* 30 mV below it at 105 C. vreg then falls about 0.4 mV/C at fixed vctrl,
* which cancels most of the ring's own rise with temperature near threshold. The
* slope is held by the gain rows, since vreg/vctrl may move only between 1.0 and
* 1.2 from 25 C at tt to 105 C at ss.
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; 10 uA in weak inversion, so the tail stays in weak inversion too
* The bias cell's noise reaches vreg through the unequal pair, so the bias node is
* filtered at about 10 MHz. Its supply dependence takes the same path and offsets
* the pass device's own, so the corner must stay well above 1 MHz.
Cfilter ibias vss {5p*cscale} ; about 10 MHz with the diode
Ntail tail ibias vss vss nmos_lvt l=20n nfin=1280 asej=1.28e-12 adej=1.28e-12 psej=6.919e-5 pdej=6.919e-5 ; 400 uA for about 3 nV/rtHz at vreg, still on at vctrl = 0.20 V
Nin_fb_a mirror fb in_fb vss nmos_slvt l=20n nfin=4096 asej=4.096e-12 adej=4.096e-12 psej=2.2125e-4 pdej=2.2125e-4 ; cascode, keeps the mirror node's supply swing off the offset device
Nin_fb_b in_fb fb tail vss nmos_rvt l=20n nfin=30720 asej=3.072e-11 adej=3.072e-11 psej=1.6589e-3 pdej=1.6589e-3 ; sets the offset and its -0.37 mV/C slope
Nin_ctrl_a gate vctrl in_ctrl vss nmos_slvt l=20n nfin=384 asej=3.84e-13 adej=3.84e-13 psej=2.0806e-5 pdej=2.0806e-5 ; stacked for gain, weak inversion at vctrl = 0.20 V
Nin_ctrl_b in_ctrl vctrl tail vss nmos_slvt l=20n nfin=384 asej=3.84e-13 adej=3.84e-13 psej=2.0806e-5 pdej=2.0806e-5 ; stacked for gain, weak inversion at vctrl = 0.20 V
Nload_d_a mirror mirror load_d vdd pmos_slvt l=20n nfin=480 asej=4.8e-13 adej=4.8e-13 psej=2.599e-5 pdej=2.599e-5 ; stacked for gain, weak inversion leaves the mirror node room at vctrl = 0.50 V
Nload_d_b load_d mirror vdd vdd pmos_slvt l=20n nfin=480 asej=4.8e-13 adej=4.8e-13 psej=2.599e-5 pdej=2.599e-5 ; stacked for gain, weak inversion leaves the mirror node room at vctrl = 0.50 V
Nload_a gate mirror load vdd pmos_slvt l=20n nfin=480 asej=4.8e-13 adej=4.8e-13 psej=2.599e-5 pdej=2.599e-5 ; stacked for gain, weak inversion leaves the mirror node room at vctrl = 0.50 V
Nload_b load mirror vdd vdd pmos_slvt l=20n nfin=480 asej=4.8e-13 adej=4.8e-13 psej=2.599e-5 pdej=2.599e-5 ; stacked for gain, weak inversion leaves the mirror node room at vctrl = 0.50 V
* Compensation goes from vreg to the cascode source in_ctrl (about 1/gm), not to the
* pass gate, so the gate can be held to vdd by Cgate and a supply step stays off the
* pass device's source-gate voltage.
Ccomp in_ctrl comp {4p*cscale} ; a rising vreg lifts the gate through Nin_ctrl_a, the fast answer to ring load steps
Rzero comp vreg {1*rscale} ; in_ctrl's own 1/gm sets the zero, more resistance adds peaking at ff
Cgate gate vdd {2p*cscale} ; about three times the pass gate's own, keeps the local loop damped at ff

* pass device and feedback
* G = 1 + rtop/rbottom = 1.18 with the pair's offset on top. rtop is kept small because
* its noise reaches vreg whole, and the divider's 0.2 to 0.6 mA is the light-load
* floor that keeps the pass gate inside the amplifier's swing. The bleed adds to that
* floor: without it the pass gate sits within 50 mV of vdd at vctrl = 0.20 V when hot,
* the gate-side load stack falls into triode and rejection is lost. A larger bleed also
* removes the offset that the starved load gives there, which the gain rows need, and
* slows the ring's settling at the top of the window.
Npass_a pass_mid gate vdd vdd pmos_slvt l=20n nfin=14400 asej=1.44e-11 adej=1.44e-11 psej=7.7767e-4 pdej=7.7767e-4 ; upper half twice as wide, so the lower half keeps its saturation at vctrl = 0.50 V
Npass_b vreg gate pass_mid vdd pmos_slvt l=20n nfin=7200 asej=7.2e-12 adej=7.2e-12 psej=3.8887e-4 pdej=3.8887e-4 ; stacked for the output resistance that rejection needs at the top of the window
Rtop vreg fb {150*rscale}
Rbottom fb vss {855*rscale}
Cdecouple vreg vss {2p*cscale}
Nbleed vreg ibias vss vss nmos_lvt l=20n nfin=120 asej=1.2e-13 adej=1.2e-13 psej=6.55e-6 pdej=6.55e-6 ; about 35 uA, enough for 40 dB at ss, while twice this slowed the ring bench at ss

Cw_enb enb vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_in_fb in_fb vss {0.15f*wire}
Cw_in_ctrl in_ctrl vss {0.15f*wire}
Cw_load_d load_d vss {0.15f*wire}
Cw_load load vss {0.15f*wire}
Cw_comp comp vss {0.15f*wire}
Cw_fb fb vss {0.15f*wire}
Cw_mirror mirror vss {0.15f*wire}
Cw_gate gate vss {0.15f*wire}
Cw_pass_mid pass_mid vss {0.15f*wire}
.ends
