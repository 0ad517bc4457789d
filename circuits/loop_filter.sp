.subckt loop_filter vdd vss vctrl preset sel_cal vmid vcal

R1 vctrl nzero {4k*rscale}
C1 nzero vss {20p*cscale}
C2 vctrl vss {0.45p*cscale}

* switch decode
Nselb_p sel_b sel_cal vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nselb_n sel_b sel_cal vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nmidb_p0 mid_b preset vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; nand into the 16-fin driver
Nmidb_p1 mid_b sel_b vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; nand into the 16-fin driver
Nmidb_n0 mid_b preset mid_x vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; series nmos of the nand
Nmidb_n1 mid_x sel_b vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; series nmos of the nand
Nmid_p mid mid_b vdd vdd pmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; drives 1312 switch fins
Nmid_n mid mid_b vss vss nmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; drives 1312 switch fins
Ncalb_p0 cal_b preset vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; nand into the 16-fin driver
Ncalb_p1 cal_b sel_cal vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; nand into the 16-fin driver
Ncalb_n0 cal_b preset cal_x vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; series nmos of the nand
Ncalb_n1 cal_x sel_cal vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; series nmos of the nand
Ncal_p cal cal_b vdd vdd pmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; drives 1312 switch fins
Ncal_n cal cal_b vss vss nmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; drives 1312 switch fins

* preset switches
* nmos only, because between presets the bias cell parks vmid and vcal at vdd:
* every switch then sits at negative vgs and leaks little into the filter
Nzero_mid vmid mid nzero vss nmos_lvt l=20n nfin=1280 asej=1.28e-12 adej=1.28e-12 psej=6.919e-5 pdej=6.919e-5 ; 40 ohm at ss, C1 settles well within 16 ns
Nzero_cal vcal cal nzero vss nmos_lvt l=20n nfin=1280 asej=1.28e-12 adej=1.28e-12 psej=6.919e-5 pdej=6.919e-5 ; 40 ohm at ss, C1 settles well within 16 ns
Nctrl_mid vmid mid vctrl vss nmos_lvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; 1.5 kohm, C2 settles within 1 ns
Nctrl_cal vcal cal vctrl vss nmos_lvt l=20n nfin=32 asej=3.2e-14 adej=3.2e-14 psej=1.798e-6 pdej=1.798e-6 ; 1.5 kohm, C2 settles within 1 ns

Cw_nzero nzero vss {0.15f*wire}
Cw_sel_b sel_b vss {0.15f*wire}
Cw_mid_b mid_b vss {0.15f*wire}
Cw_mid_x mid_x vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_cal_b cal_b vss {0.15f*wire}
Cw_cal_x cal_x vss {0.15f*wire}
Cw_cal cal vss {0.15f*wire}
.ends
