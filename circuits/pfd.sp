.subckt pfd vdd vss ref div up upb dn dnb inwin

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
* Reset is taken from the latch nodes, ahead of the output buffers. The nand sets the
* up/dn overlap, about 39 ps at tt, 33 ps at ff and 52 ps at ss. The overlap multiplies the
* pump's up/down mismatch into static phase error, so it is kept near its 30 ps floor at ff.
Nrgp1 rstb uq vdd vdd pmos_slvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-7 pdej=3.4e-7 ; 5 fins slvt, the fastest reset that keeps 30 ps at ff
Nrgp2 rstb dq vdd vdd pmos_slvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-7 pdej=3.4e-7
Nrgn1 rstb uq rg_s1 vss nmos_slvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-7 pdej=3.4e-7
Nrgn2 rg_s1 dq vss vss nmos_slvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-7 pdej=3.4e-7

* window taps
Nwtup wut up vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1-fin taps keep the load on up and dn small
Nwtun wut up vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwtdp wdt dn vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwtdn wdt dn vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* ref early: dn sampled at the delayed up edge
Nwac1p wac1 wut vdd vdd pmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; slvt chain, the reference delay; least spread over the corners
Nwac1n wac1 wut vss vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwac2p wac2 wac1 vdd vdd pmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwac2n wac2 wac1 vss vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwac3p wac3 wac2 vdd vdd pmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwac3n wac3 wac2 vss vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwac4p wac4 wac3 vdd vdd pmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwac4n wac4 wac3 vss vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwac5p wac5 wac4 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2-fin stages see the wire load less, so the window moves less with it
Nwac5n wac5 wac4 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwac6p wac6 wac5 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwac6n wac6 wac5 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwac7p wack wac6 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwac7n wack wac6 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwae1p wadd wdt vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; data takes the same tap and one stage
Nwae1n wadd wdt vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwat1n wadd wac6 wam vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwat1p wadd wack wam vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; master passes while the delayed up is low
Nwai1p wamb wam vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwai1n wamb wam vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwai2p wamf wamb vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; master keeper through the clocked gate
Nwai2n wamf wamb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwat2n wamf wack wam vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwat2p wamf wac6 wam vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwai5p wami wamb vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; isolates the master from the slave's charge
Nwai5n wami wamb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwat3n wami wack was vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwat3p wami wac6 was vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwai3p waqn was vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; slave holds the result for the cycle
Nwai3n waqn was vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwai4p wasf waqn vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwai4n wasf waqn vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwat4n wasf wac6 was vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwat4p wasf wack was vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* ref late: up sampled at the delayed dn edge
Nwbc1p wbc1 wdt vdd vdd pmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; same first stage as the up side, so the taps load alike
Nwbc1n wbc1 wdt vss vss nmos_slvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbc2p wbc2 wbc1 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; two more stages than the up side centre the window on the pfd's own offset
Nwbc2n wbc2 wbc1 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc3p wbc3 wbc2 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc3n wbc3 wbc2 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc4p wbc4 wbc3 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc4n wbc4 wbc3 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc5p wbc5 wbc4 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc5n wbc5 wbc4 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc6p wbc6 wbc5 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc6n wbc6 wbc5 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc7p wbc7 wbc6 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc7n wbc7 wbc6 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc8p wbc8 wbc7 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc8n wbc8 wbc7 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc9p wbck wbc8 vdd vdd pmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbc9n wbck wbc8 vss vss nmos_slvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwbe1p wbdd wut vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbe1n wbdd wut vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbt1n wbdd wbc8 wbm vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbt1p wbdd wbck wbm vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbi1p wbmb wbm vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbi1n wbmb wbm vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbi2p wbmf wbmb vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbi2n wbmf wbmb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbt2n wbmf wbck wbm vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbt2p wbmf wbc8 wbm vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbi5p wbmi wbmb vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbi5n wbmi wbmb vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbt3n wbmi wbck wbs vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbt3p wbmi wbc8 wbs vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbi3p wbqn wbs vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbi3n wbqn wbs vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbi4p wbsf wbqn vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbi4n wbsf wbqn vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbt4n wbsf wbc8 wbs vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nwbt4p wbsf wbck wbs vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* inwin high when both samples saw the other edge in time
Nwop1 wo_s1 waqn vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins drive the 1 fF wire and a flop input
Nwop2 inwin wbqn wo_s1 vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwon1 inwin waqn vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nwon2 inwin wbqn vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7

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
Cw_wut wut vss {0.15f*wire}
Cw_wdt wdt vss {0.15f*wire}
Cw_wac1 wac1 vss {0.15f*wire}
Cw_wac2 wac2 vss {0.15f*wire}
Cw_wac3 wac3 vss {0.15f*wire}
Cw_wac4 wac4 vss {0.15f*wire}
Cw_wac5 wac5 vss {0.15f*wire}
Cw_wac6 wac6 vss {0.15f*wire}
Cw_wack wack vss {0.15f*wire}
Cw_wadd wadd vss {0.15f*wire}
Cw_wam wam vss {0.15f*wire}
Cw_wamb wamb vss {0.15f*wire}
Cw_wamf wamf vss {0.15f*wire}
Cw_wami wami vss {0.15f*wire}
Cw_was was vss {0.15f*wire}
Cw_waqn waqn vss {0.15f*wire}
Cw_wasf wasf vss {0.15f*wire}
Cw_wbc1 wbc1 vss {0.15f*wire}
Cw_wbc2 wbc2 vss {0.15f*wire}
Cw_wbc3 wbc3 vss {0.15f*wire}
Cw_wbc4 wbc4 vss {0.15f*wire}
Cw_wbc5 wbc5 vss {0.15f*wire}
Cw_wbc6 wbc6 vss {0.15f*wire}
Cw_wbc7 wbc7 vss {0.15f*wire}
Cw_wbc8 wbc8 vss {0.15f*wire}
Cw_wbck wbck vss {0.15f*wire}
Cw_wbdd wbdd vss {0.15f*wire}
Cw_wbm wbm vss {0.15f*wire}
Cw_wbmb wbmb vss {0.15f*wire}
Cw_wbmf wbmf vss {0.15f*wire}
Cw_wbmi wbmi vss {0.15f*wire}
Cw_wbs wbs vss {0.15f*wire}
Cw_wbqn wbqn vss {0.15f*wire}
Cw_wbsf wbsf vss {0.15f*wire}
Cw_wo_s1 wo_s1 vss {0.15f*wire}
.ends
