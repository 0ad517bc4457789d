.subckt charge_pump vdd vss up upb dn dnb ibias icp2 icp1 icp0 en vctrl

* bias diode and leg enables
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; two down units, so 10 uA in gives 5 uA a unit
Nenbp e0b en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; minimum size, static control
Nenbn e0b en vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne1gp1 e1b en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne1gp2 e1b icp0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne1gn1 e1b en e1g_s1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne1gn2 e1g_s1 icp0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne1ip e1 e1b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne1in e1 e1b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne2gp1 e2b en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne2gp2 e2b icp1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne2gn1 e2b en e2g_s1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne2gn2 e2g_s1 icp1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne2ip e2 e2b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne2in e2 e2b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne3gp1 e3b en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne3gp2 e3b icp2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne3gn1 e3b en e3g_s1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne3gn2 e3g_s1 icp2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne3ip e3 e3b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ne3in e3 e3b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* leg gates, passed from ibias and vbp while enabled, else tied to the rails
Ngn0n ibias en gn0 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; minimum size, gate lines carry no current
Ngn0p ibias e0b gn0 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn0o gn0 e0b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp0n vbp en gp0 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp0p vbp e0b gp0 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp0o gp0 en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn1n ibias e1 gn1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn1p ibias e1b gn1 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn1o gn1 e1b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp1n vbp e1 gp1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp1p vbp e1b gp1 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp1o gp1 e1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn2n ibias e2 gn2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn2p ibias e2b gn2 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn2o gn2 e2b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp2n vbp e2 gp2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp2p vbp e2b gp2 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp2o gp2 e2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn3n ibias e3 gn3 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn3p ibias e3b gn3 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn3o gn3 e3b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp3n vbp e3 gp3 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp3p vbp e3b gp3 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp3o gp3 e3 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nvbpo vbp en vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; pulls the 1 pF on vbp up within 2 ns

* down legs, main and replica
Ndn0 sn gn0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 1 unit, 2 fins a unit
Nrdn0 rn gn0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndn1 sn gn1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 1 unit, 2 fins a unit
Nrdn1 rn gn1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndn2 sn gn2 vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 2 units, 2 fins a unit
Nrdn2 rn gn2 vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Ndn3 sn gn3 vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 4 units, 2 fins a unit
Nrdn3 rn gn3 vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7

* up legs, main and replica
Nup0 sp gp0 vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 1 unit, 4 fins a unit for headroom at vctrl 0.5 V and ss
Nrup0 rp gp0 vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nup1 sp gp1 vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 1 unit
Nrup1 rp gp1 vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nup2 sp gp2 vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 2 units
Nrup2 rp gp2 vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nup3 sp gp3 vdd vdd pmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; 4 units
Nrup3 rp gp3 vdd vdd pmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7

* switch gates
* With en low the main switches are held off and the dummies on, so sp and sn sit at
* vdum and the off switches see almost no drain voltage (leakage in the pA range).
Ngun upb en gu vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; pass gate, 2 fins into a 16-fin switch
Ngup upb e0b gu vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nguo gu en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngudn up en gud vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ngudp up e0b gud vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ngudo gud e0b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngdn dn en gd vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; pass gate, 1 fin into an 8-fin switch
Ngdp dn e0b gd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngdo gd e0b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngddn dnb en gdd vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngddp dnb e0b gdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngddo gdd en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* steering switches and the replica's on switches
Nswu vctrl gu sp vdd pmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; slvt, 40 uA with sp only 0.2 V above vss
Nswud vdum gud sp vdd pmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7
Nswd vctrl gd sn vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; slvt, 40 uA with sn only 0.2 V below vdd
Nswdd vdum gdd sn vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nswur r vss rp vdd pmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; copy of an on switch
Nswdr r vdd rn vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; copy of an on switch

* replica amplifier
* vbp is set so that the replica's up current equals its down current with r held at
* vctrl. The main up legs share vbp, so up matches down wherever vctrl sits.
Nra1 ram r rat vss nmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; wide slvt pair still works with 0.2 V in
Nra2 vbp vctrl rat vss nmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7
Nra3 ram ram vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; as dense as an up unit, so vbp rests near its need
Nra4 vbp ram vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nra5 rat gn0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; one down unit, 5 uA tail
Cbp vbp vdd {1p*cscale}

* dummy follower
* Holds vdum at vctrl for the dummy switches. The unit tail runs straight from ibias,
* so vdum still tracks vctrl with en low.
Nfa1 fam vctrl fat vss nmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; wide slvt pair still works with 0.2 V in
Nfa2 vdum vdum fat vss nmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7
Nfa3 fam fam vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; carries up to 30 uA
Nfa4 vdum fam vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nfa50 fat ibias vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; tail of 1.5 Icp, follows the code
Nfa51 fat gn1 vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Nfa52 fat gn2 vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7
Nfa53 fat gn3 vss vss nmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-7 pdej=7.18e-7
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
Cw_gu gu vss {0.15f*wire}
Cw_gud gud vss {0.15f*wire}
Cw_gd gd vss {0.15f*wire}
Cw_gdd gdd vss {0.15f*wire}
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
