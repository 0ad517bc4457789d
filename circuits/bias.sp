.subckt bias vdd vss en preset cal_side ibias_cp ibias_ota vmid vcal

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* reference divider, vdd/2
Nref_on rtop enb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 3.5 uA divider, negligible drop
Rref_top rtop vr {100k*rscale}
Rref_bottom vr vss {100k*rscale}

* error amplifier, forces vr across rref
Ntail tail nb vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; twice the tail bias diode, 20 uA
Nin_res amp vres tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; weak inversion at 0.35 V common mode
Nin_ref pbias vr tail vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; weak inversion at 0.35 V common mode
Nload_d amp amp vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 10 uA near vsg 0.35 V
Nload pbias amp vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 10 uA near vsg 0.35 V
Ccomp pbias vss {200f*cscale}

* reference leg, vr/rref
Nref_a sref pbias vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; stacked pair for rout
Nref_b vres pbias sref vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; stacked pair for rout
Rref vres vss {35k*rscale}

* tail bias
Ntb_a stb pbias vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; copy of the reference leg
Ntb_b nb pbias stb vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; copy of the reference leg
Ntb_d nb nb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 10 uA diode

* outputs
Ncp_a scp pbias vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 1:1 with the reference leg
Ncp_b ibias_cp pbias scp vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 1:1 with the reference leg
Nota_a sota pbias vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 1:1 with the reference leg
Nota_b ibias_ota pbias sota vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 1:1 with the reference leg

* start-up
* the pull-up gate sits on vres, so the pull-up is strong from power-up and drops
* to about 1 uA once the reference runs
Nst_en st_en enb vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nst_a st_a vres st_en vdd pmos_rvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; two rvt in series, weak once running
Nst_b st vres st_a vdd pmos_rvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; two rvt in series, weak once running
Nst_sense st nb vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; twice the tail bias diode, overrides the pull-up
Nst_off st enb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nst_kick pbias st vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nmirror_off pbias en vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; holds every mirror off with en low

* preset divider
* with preset low the bottom switch is off and the top switch parks vmid and vcal
* at vdd, so the filter's nmos switches sit at negative vgs and leak little. the
* bottom switch opens only after the delay chain, once the filter switches are off.
Ndl1_p dl1 preset vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl1_n dl1 preset vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl2_p dl2 dl1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl2_n dl2 dl1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl3_p dl3 dl2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl3_n dl3 dl2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl4_p dl4 dl3 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndl4_n dl4 dl3 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nidle_p0 idle_x preset vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; series pmos of the nor
Nidle_p1 idle dl4 idle_x vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; series pmos of the nor
Nidle_n0 idle preset vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nidle_n1 idle dl4 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nready_p0 ready_x idle vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; series pmos of the nor
Nready_p1 ready enb ready_x vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; series pmos of the nor
Nready_n0 ready idle vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nready_n1 ready enb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nsel_p sel_b ready vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; taper to the switch driver
Nsel_n sel_b ready vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; taper to the switch driver
Nseld_p sel sel_b vdd vdd pmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; drives the 640-fin switch
Nseld_n sel sel_b vss vss nmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; drives the 640-fin switch
Ndiv_top dtop enb vdd vdd pmos_lvt l=20n nfin=512 asej=5.12e-13 adej=5.12e-13 psej=2.7718e-5 pdej=2.7718e-5 ; 20 ohm at ss
Rdiv_a dtop vhigh {118*rscale}
Rdiv_b vhigh vmid {22*rscale}
Rdiv_c vmid vlow {22*rscale}
Rdiv_d vlow dbot {123*rscale}
Ndiv_bottom dbot sel vss vss nmos_rvt l=20n nfin=640 asej=6.4e-13 adej=6.4e-13 psej=3.463e-5 pdej=3.463e-5 ; 20 ohm at ss, rvt for the idle leakage

* vcal side select
* vcal is taken from the tap 22 ohm above vmid, or with cal_side high from the tap 22 ohm
* below it. Both taps park at vdd between presets, and the selected gate passes it.
Nside_p side_0b cal_side vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; static select, minimum size
Nside_n side_0b cal_side vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nsided_p side side_0b vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; drives 512 fins of gate
Nsided_n side side_0b vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nsidebd_p side_b side vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; drives 512 fins of gate
Nsidebd_n side_b side vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nhigh_n vhigh side_b vcal vss nmos_lvt l=20n nfin=256 asej=2.56e-13 adej=2.56e-13 psej=1.389e-5 pdej=1.389e-5 ; 40 ohm at ss with the pmos at 0.3 to 0.4 V
Nhigh_p vhigh side vcal vdd pmos_lvt l=20n nfin=256 asej=2.56e-13 adej=2.56e-13 psej=1.389e-5 pdej=1.389e-5 ; 40 ohm at ss with the nmos, and passes vdd while parked
Nlow_n vlow side vcal vss nmos_lvt l=20n nfin=256 asej=2.56e-13 adej=2.56e-13 psej=1.389e-5 pdej=1.389e-5 ; 40 ohm at ss with the pmos at 0.3 to 0.4 V
Nlow_p vlow side_b vcal vdd pmos_lvt l=20n nfin=256 asej=2.56e-13 adej=2.56e-13 psej=1.389e-5 pdej=1.389e-5 ; 40 ohm at ss with the nmos, and passes vdd while parked

Cw_enb enb vss {0.15f*wire}
Cw_rtop rtop vss {0.15f*wire}
Cw_vr vr vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_amp amp vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_sref sref vss {0.15f*wire}
Cw_vres vres vss {0.15f*wire}
Cw_stb stb vss {0.15f*wire}
Cw_nb nb vss {0.15f*wire}
Cw_scp scp vss {0.15f*wire}
Cw_sota sota vss {0.15f*wire}
Cw_st_en st_en vss {0.15f*wire}
Cw_st_a st_a vss {0.15f*wire}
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
Cw_vhigh vhigh vss {0.15f*wire}
Cw_vlow vlow vss {0.15f*wire}
Cw_side_0b side_0b vss {0.15f*wire}
Cw_side side vss {0.15f*wire}
Cw_side_b side_b vss {0.15f*wire}
.ends
