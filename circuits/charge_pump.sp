.subckt charge_pump vdd vss up upb dn dnb ibias icp2 icp1 icp0 en vctrl
* bias and leg enables
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07 ; twice a unit leg, 10 uA in gives 5 uA a unit
Nenbp e0b en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Nenbn e0b en vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne1gp1 e1b en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne1gp2 e1b icp0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne1gn1 e1b en e1g_s1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne1gn2 e1g_s1 icp0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne1ip e1 e1b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne1in e1 e1b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne2gp1 e2b en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne2gp2 e2b icp1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne2gn1 e2b en e2g_s1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne2gn2 e2g_s1 icp1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne2ip e2 e2b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne2in e2 e2b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne3gp1 e3b en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne3gp2 e3b icp2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne3gn1 e3b en e3g_s1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne3gn2 e3g_s1 icp2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne3ip e3 e3b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ne3in e3 e3b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07

* leg gates
Ngn0t ibias en gn0 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07 ; gate lines carry no current
Ngn0tp ibias e0b gn0 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngn0o gn0 e0b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp0t vbp en gp0 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp0tp vbp e0b gp0 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp0o gp0 en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngn1t ibias e1 gn1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngn1tp ibias e1b gn1 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngn1o gn1 e1b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp1t vbp e1 gp1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp1tp vbp e1b gp1 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp1o gp1 e1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngn2t ibias e2 gn2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngn2tp ibias e2b gn2 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngn2o gn2 e2b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp2t vbp e2 gp2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp2tp vbp e2b gp2 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp2o gp2 e2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngn3t ibias e3 gn3 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngn3tp ibias e3b gn3 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngn3o gn3 e3b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp3t vbp e3 gp3 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp3tp vbp e3b gp3 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Ngp3o gp3 e3 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Nvbpo vbp en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07 ; holds the up sources off

* down sources, main and replica
Ndn0 sn gn0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 1 unit of 5 uA
Nrdn0 rn gn0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn1 sn gn1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 1 unit of 5 uA
Nrdn1 rn gn1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn2 sn gn2 vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07 ; 2 units of 5 uA
Nrdn2 rn gn2 vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn3 sn gn3 vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07 ; 4 units of 5 uA
Nrdn3 rn gn3 vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07

* up sources, main and replica
Nup0 sp gp0 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 1 unit of 5 uA
Nrup0 rp gp0 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nup1 sp gp1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 1 unit of 5 uA
Nrup1 rp gp1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nup2 sp gp2 vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07 ; 2 units of 5 uA
Nrup2 rp gp2 vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nup3 sp gp3 vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07 ; 4 units of 5 uA
Nrup3 rp gp3 vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07

* steering switches
Nswu vctrl upb sp vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07 ; slvt, 40 uA at 0.2 V of gate drive
Nswud vdum up sp vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nswd vctrl dn sn vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07 ; slvt, 40 uA at 0.2 V of gate drive
Nswdd vdum dnb sn vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nswur r vss rp vdd pmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07 ; replica of an on switch
Nswdr r vdd rn vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07

* replica amplifier, sets the up current
Nra1 ram r rat vss nmos_slvt l=20n nfin=16 asej=16e-15 adej=16e-15 psej=9.34e-07 pdej=9.34e-07 ; wide slvt pair works down to 0.2 V in
Nra2 vbp vctrl rat vss nmos_slvt l=20n nfin=16 asej=16e-15 adej=16e-15 psej=9.34e-07 pdej=9.34e-07
Nra3 ram ram vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; same density as an up unit
Nra4 vbp ram vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nra5 rat gn0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 5 uA tail
Cbp vbp vdd {1p*cscale}

* dummy follower
Nfa1 fam vctrl fat vss nmos_slvt l=20n nfin=16 asej=16e-15 adej=16e-15 psej=9.34e-07 pdej=9.34e-07 ; wide slvt pair works down to 0.2 V in
Nfa2 vdum vdum fat vss nmos_slvt l=20n nfin=16 asej=16e-15 adej=16e-15 psej=9.34e-07 pdej=9.34e-07
Nfa3 fam fam vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07 ; carries up to 30 uA
Nfa4 vdum fam vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nfa50 fat gn0 vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; tail of 1.5 Icp, follows the code
Nfa51 fat gn1 vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Nfa52 fat gn2 vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nfa53 fat gn3 vss vss nmos_lvt l=20n nfin=12 asej=12e-15 adej=12e-15 psej=7.18e-07 pdej=7.18e-07
Cdum vdum vss {0.5p*cscale}

Cw_e0b e0b vss {0.15f*wire}
Cw_e1b e1b vss {0.15f*wire}
Cw_e1 e1 vss {0.15f*wire}
Cw_e1g_s1 e1g_s1 vss {0.15f*wire}
Cw_e2b e2b vss {0.15f*wire}
Cw_e2 e2 vss {0.15f*wire}
Cw_e2g_s1 e2g_s1 vss {0.15f*wire}
Cw_e3b e3b vss {0.15f*wire}
Cw_e3 e3 vss {0.15f*wire}
Cw_e3g_s1 e3g_s1 vss {0.15f*wire}
Cw_gn0 gn0 vss {0.15f*wire}
Cw_gp0 gp0 vss {0.15f*wire}
Cw_gn1 gn1 vss {0.15f*wire}
Cw_gp1 gp1 vss {0.15f*wire}
Cw_gn2 gn2 vss {0.15f*wire}
Cw_gp2 gp2 vss {0.15f*wire}
Cw_gn3 gn3 vss {0.15f*wire}
Cw_gp3 gp3 vss {0.15f*wire}
Cw_sp sp vss {0.15f*wire}
Cw_sn sn vss {0.15f*wire}
Cw_rp rp vss {0.15f*wire}
Cw_rn rn vss {0.15f*wire}
Cw_r r vss {0.15f*wire}
Cw_vdum vdum vss {0.15f*wire}
Cw_vbp vbp vss {0.15f*wire}
Cw_ram ram vss {0.15f*wire}
Cw_rat rat vss {0.15f*wire}
Cw_fam fam vss {0.15f*wire}
Cw_fat fat vss {0.15f*wire}
.ends
