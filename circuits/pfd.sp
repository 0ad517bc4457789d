.subckt pfd vdd vss ref div up upb dn dnb

* ref flop, d tied high
Nug1p1 u1 u4 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, logic speed at ss
Nug1p2 u1 u2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug1n1 u1 u4 ug1_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug1n2 ug1_s1 u2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug2p1 u2 u1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug2p2 u2 ref vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug2p3 u2 rstb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug2n1 u2 u1 ug2_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug2n2 ug2_s1 ref ug2_s2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug2n3 ug2_s2 rstb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug3p1 u3 u2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug3p2 u3 ref vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug3p3 u3 u4 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug3n1 u3 u2 ug3_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug3n2 ug3_s1 ref ug3_s2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug3n3 ug3_s2 u4 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug4p1 u4 u3 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug4p2 u4 rstb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug4n1 u4 u3 ug4_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug4n2 ug4_s1 rstb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug5p1 uq u2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug5p2 uq uqb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug5n1 uq u2 ug5_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug5n2 ug5_s1 uqb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug6p1 uqb uq vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug6p2 uqb u3 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug6p3 uqb rstb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug6n1 uqb uq ug6_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug6n2 ug6_s1 u3 ug6_s2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nug6n3 ug6_s2 rstb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7

* div flop, d tied high
Ndg1p1 d1 d4 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg1p2 d1 d2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg1n1 d1 d4 dg1_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg1n2 dg1_s1 d2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg2p1 d2 d1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg2p2 d2 div vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg2p3 d2 rstb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg2n1 d2 d1 dg2_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg2n2 dg2_s1 div dg2_s2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg2n3 dg2_s2 rstb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg3p1 d3 d2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg3p2 d3 div vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg3p3 d3 d4 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg3n1 d3 d2 dg3_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg3n2 dg3_s1 div dg3_s2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg3n3 dg3_s2 d4 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg4p1 d4 d3 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg4p2 d4 rstb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg4n1 d4 d3 dg4_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg4n2 dg4_s1 rstb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg5p1 dq d2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg5p2 dq dqb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg5n1 dq d2 dg5_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg5n2 dg5_s1 dqb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg6p1 dqb dq vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg6p2 dqb d3 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg6p3 dqb rstb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg6n1 dqb dq dg6_s1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg6n2 dg6_s1 d3 dg6_s2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndg6n3 dg6_s2 rstb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7

* up and upb
Nui1p ua uq vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; light load on the latch
Nui1n ua uq vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nui2p up ua vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; pump switch gate and 1 fF of wire
Nui2n up ua vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Nui3p uc uq vdd vdd pmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-7 pdej=3.4e-7 ; 5-fin pmos evens the rising edge through the pass gate
Nui3n uc uq vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Nutn uc vdd upb vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; stands in for the second inverter
Nutp uc vss upb vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Nuk1p upb up vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; weak cross-coupled pair aligns the crossings
Nuk1n upb up vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nuk2p up upb vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nuk2n up upb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* dn and dnb
Ndi1p da dq vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndi1n da dq vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndi2p dn da vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Ndi2n dn da vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Ndi3p dc dq vdd vdd pmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-7 pdej=3.4e-7
Ndi3n dc dq vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Ndtn dc vdd dnb vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Ndtp dc vss dnb vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Ndk1p dnb dn vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndk1n dnb dn vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndk2p dn dnb vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ndk2n dn dnb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* reset
* Reset is taken from the latch nodes, ahead of the output buffers. The rvt nand is
* the delay that sets the up/dn overlap, about 49 ps at tt, 40 ps at ff and 65 ps at ss.
Nrgp1 rstb uq vdd vdd pmos_rvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins rvt, sized for the overlap
Nrgp2 rstb dq vdd vdd pmos_rvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Nrgn1 rstb uq rg_s1 vss nmos_rvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Nrgn2 rg_s1 dq vss vss nmos_rvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7

Cw_u1 u1 vss {0.15f*wire}
Cw_u2 u2 vss {0.15f*wire}
Cw_u3 u3 vss {0.15f*wire}
Cw_u4 u4 vss {0.15f*wire}
Cw_uq uq vss {0.15f*wire}
Cw_uqb uqb vss {0.15f*wire}
Cw_ug1_s1 ug1_s1 vss {0.15f*wire}
Cw_ug2_s1 ug2_s1 vss {0.15f*wire}
Cw_ug2_s2 ug2_s2 vss {0.15f*wire}
Cw_ug3_s1 ug3_s1 vss {0.15f*wire}
Cw_ug3_s2 ug3_s2 vss {0.15f*wire}
Cw_ug4_s1 ug4_s1 vss {0.15f*wire}
Cw_ug5_s1 ug5_s1 vss {0.15f*wire}
Cw_ug6_s1 ug6_s1 vss {0.15f*wire}
Cw_ug6_s2 ug6_s2 vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_d4 d4 vss {0.15f*wire}
Cw_dq dq vss {0.15f*wire}
Cw_dqb dqb vss {0.15f*wire}
Cw_dg1_s1 dg1_s1 vss {0.15f*wire}
Cw_dg2_s1 dg2_s1 vss {0.15f*wire}
Cw_dg2_s2 dg2_s2 vss {0.15f*wire}
Cw_dg3_s1 dg3_s1 vss {0.15f*wire}
Cw_dg3_s2 dg3_s2 vss {0.15f*wire}
Cw_dg4_s1 dg4_s1 vss {0.15f*wire}
Cw_dg5_s1 dg5_s1 vss {0.15f*wire}
Cw_dg6_s1 dg6_s1 vss {0.15f*wire}
Cw_dg6_s2 dg6_s2 vss {0.15f*wire}
Cw_ua ua vss {0.15f*wire}
Cw_uc uc vss {0.15f*wire}
Cw_da da vss {0.15f*wire}
Cw_dc dc vss {0.15f*wire}
Cw_rstb rstb vss {0.15f*wire}
Cw_rg_s1 rg_s1 vss {0.15f*wire}
.ends
