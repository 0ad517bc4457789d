.subckt bias vdd vss en preset ibias_cp ibias_ota vmid vcal

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* reference divider, vdd/2
Nrsw rtop enb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; off with en low
Rr1 rtop vr {100k*rscale}
Rr2 vr vss {100k*rscale}

* error amplifier forces vr across rref
Ntail tail nb vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 2x the tail bias diode
Nin1 amp vres tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; weak inversion at 0.35 V common mode
Nin2 pbias vr tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; weak inversion at 0.35 V common mode
Nld1 amp amp vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nld2 pbias amp vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Cc pbias vss {200f*cscale}

* reference leg, I = vr/rref
Nref_a sref pbias vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; stacked pair for rout
Nref_b vres pbias sref vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; stacked pair for rout
Rref vres vss {35k*rscale}

* tail bias
Nnb_a snb pbias vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; mirror of the reference leg
Nnb_b nb pbias snb vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; mirror of the reference leg
Nnb nb nb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 10 uA diode

* outputs
Ncp_a scp pbias vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 1:1 with the reference leg
Ncp_b ibias_cp pbias scp vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 1:1 with the reference leg
Nota_a sota pbias vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 1:1 with the reference leg
Nota_b ibias_ota pbias sota vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 1:1 with the reference leg

* start-up
Nst_p1 st1 enb vdd vdd pmos_rvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; four in series keep the pull-up near 1 uA
Nst_p2 st2 enb st1 vdd pmos_rvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; four in series keep the pull-up near 1 uA
Nst_p3 st3 enb st2 vdd pmos_rvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; four in series keep the pull-up near 1 uA
Nst_p4 st enb st3 vdd pmos_rvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; four in series keep the pull-up near 1 uA
Ndet st nb vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; sinks 10 uA once the tail bias runs
Nst_off st enb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nkick pbias st vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Npoff pbias en vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; holds the mirrors off with en low

* preset divider
* With preset low the bottom switch is off and the top switch holds vmid and vcal
* at vdd, so the filter's nmos switches sit at negative vgs and leak little. The
* bottom switch turns off after the delay chain, once the filter switches are open.
Ndl1_p dl1 preset vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl1_n dl1 preset vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl2_p dl2 dl1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl2_n dl2 dl1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl3_p dl3 dl2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl3_n dl3 dl2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl4_p dl4 dl3 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl4_n dl4 dl3 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nidle_p0 idle_x preset vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nidle_p1 idle dl4 idle_x vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nidle_n0 idle preset vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nidle_n1 idle dl4 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nready_p0 ready_x idle vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nready_p1 ready enb ready_x vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nready_n0 ready idle vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nready_n1 ready enb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nsel_p sel_b ready vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nsel_n sel_b ready vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nseld_p sel sel_b vdd vdd pmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; drives the 640-fin switch
Nseld_n sel sel_b vss vss nmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; drives the 640-fin switch
Ndiv_p dtop enb vdd vdd pmos_lvt l=20n nfin=512 asej=5.12e-13 adej=5.12e-13 psej=2.772e-5 pdej=2.772e-5 ; 20 ohm at ss
Rdiv_a dtop vcal {118*rscale}
Rdiv_b vcal vmid {22*rscale}
Rdiv_c vmid dbot {150*rscale}
Ndiv_n dbot sel vss vss nmos_rvt l=20n nfin=640 asej=6.4e-13 adej=6.4e-13 psej=3.463e-5 pdej=3.463e-5 ; 20 ohm at ss, rvt for the idle leakage

Cw_enb enb vss {0.15f*wire}
Cw_rtop rtop vss {0.15f*wire}
Cw_vr vr vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_amp amp vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_sref sref vss {0.15f*wire}
Cw_vres vres vss {0.15f*wire}
Cw_snb snb vss {0.15f*wire}
Cw_nb nb vss {0.15f*wire}
Cw_scp scp vss {0.15f*wire}
Cw_sota sota vss {0.15f*wire}
Cw_st1 st1 vss {0.15f*wire}
Cw_st2 st2 vss {0.15f*wire}
Cw_st3 st3 vss {0.15f*wire}
Cw_st st vss {0.15f*wire}
Cw_dl1 dl1 vss {0.15f*wire}
Cw_dl2 dl2 vss {0.15f*wire}
Cw_dl3 dl3 vss {0.15f*wire}
Cw_dl4 dl4 vss {0.15f*wire}
Cw_idle_x idle_x vss {0.15f*wire}
Cw_idle idle vss {0.15f*wire}
Cw_ready_x ready_x vss {0.15f*wire}
Cw_ready ready vss {0.15f*wire}
Cw_sel_b sel_b vss {0.15f*wire}
Cw_sel sel vss {0.15f*wire}
Cw_dtop dtop vss {0.15f*wire}
Cw_dbot dbot vss {0.15f*wire}
.ends
