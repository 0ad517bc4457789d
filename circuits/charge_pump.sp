.subckt charge_pump vdd vss up upb dn dnb ibias icp2 icp1 icp0 en vctrl

* bias diode
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=13 asej=1.3e-14 adej=1.3e-14 psej=7.72e-7 pdej=7.72e-7 ; 13 fins against 10 for the code-0 legs, so Icp0 is near 8.3 uA at tt
Nenbp e0b en vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; minimum size, static control
Nenbn e0b en vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* code decode
* Segment k is on for codes k and above, so the current rises with the code whatever the
* rounding of its units.
Nt1_pa t1_x icp2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; minimum size, static decode
Nt1_pb t1_y icp1 t1_x vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt1_pc t1b icp0 t1_y vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt1_na t1b icp2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt1_nb t1b icp1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt1_nc t1b icp0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt2_pa t2_x icp2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt2_pb t2b icp1 t2_x vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt2_na t2b icp2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt2_nb t2b icp1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt3_pa t3_x icp2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt3_pb t3b icp1 t3_x vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt3_pc t3b icp0 t3_x vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt3_na t3b icp2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt3_nb t3b icp1 t3_y vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt3_nc t3_y icp0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt4_p t4b icp2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt4_n t4b icp2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt5_pa t5b icp2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt5_pb t5_x icp1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt5_pc t5b icp0 t5_x vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt5_na t5b icp2 t5_y vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt5_nb t5_y icp1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt5_nc t5_y icp0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt6_pa t6b icp2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt6_pb t6b icp1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt6_na t6b icp2 t6_x vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt6_nb t6_x icp1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt7_pa t7b icp2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt7_pb t7b icp1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt7_pc t7b icp0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt7_na t7b icp2 t7_x vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt7_nb t7_x icp1 t7_y vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt7_nc t7_y icp0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt1i_p t1 t1b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt1i_n t1 t1b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt2i_p t2 t2b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt2i_n t2 t2b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt3i_p t3 t3b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt3i_n t3 t3b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt4i_p t4 t4b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt4i_n t4 t4b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt5i_p t5 t5b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt5i_n t5 t5b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt6i_p t6 t6b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt6i_n t6 t6b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt7i_p t7 t7b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Nt7i_n t7 t7b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* segment gates, passed from ibias and vbp while selected, else tied to the rails
* Only the code selects them. The replica loop stays biased with en low, so vbp holds its
* value and both currents are at full value as soon as en releases the switches.
Ngn1n ibias t1 gn1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; minimum size, gate lines carry no current
Ngn1p ibias t1b gn1 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn1o gn1 t1b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp1n vbp t1 gp1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp1p vbp t1b gp1 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp1o gp1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn2n ibias t2 gn2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn2p ibias t2b gn2 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn2o gn2 t2b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp2n vbp t2 gp2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp2p vbp t2b gp2 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp2o gp2 t2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn3n ibias t3 gn3 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn3p ibias t3b gn3 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn3o gn3 t3b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp3n vbp t3 gp3 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp3p vbp t3b gp3 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp3o gp3 t3 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn4n ibias t4 gn4 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn4p ibias t4b gn4 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn4o gn4 t4b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp4n vbp t4 gp4 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp4p vbp t4b gp4 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp4o gp4 t4 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn5n ibias t5 gn5 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn5p ibias t5b gn5 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn5o gn5 t5b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp5n vbp t5 gp5 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp5p vbp t5b gp5 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp5o gp5 t5 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn6n ibias t6 gn6 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn6p ibias t6b gn6 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn6o gn6 t6b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp6n vbp t6 gp6 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp6p vbp t6b gp6 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp6o gp6 t6 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn7n ibias t7 gn7 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn7p ibias t7b gn7 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngn7o gn7 t7b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp7n vbp t7 gp7 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp7p vbp t7b gp7 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ngp7o gp7 t7 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* down legs, main and replica
* Code c sets 10, 12, 14, 17, 21, 25, 30 or 36 units, within 3% of 10 x 1.2^c.
Ndn0 sn ibias vss vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-7 pdej=6.1e-7 ; 10 units, 1 fin a unit, always on
Nrdn0 rn ibias vss vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-7 pdej=6.1e-7
Ndn1 sn gn1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 units from code 1
Nrdn1 rn gn1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndn2 sn gn2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 units from code 2
Nrdn2 rn gn2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndn3 sn gn3 vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 units from code 3
Nrdn3 rn gn3 vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Ndn4 sn gn4 vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 4 units from code 4
Nrdn4 rn gn4 vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Ndn5 sn gn5 vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 4 units from code 5
Nrdn5 rn gn5 vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Ndn6 sn gn6 vss vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-7 pdej=3.4e-7 ; 5 units from code 6
Nrdn6 rn gn6 vss vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-7 pdej=3.4e-7
Ndn7 sn gn7 vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7 ; 6 units from code 7
Nrdn7 rn gn7 vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7

* up legs, main and replica
Nup0 sp vbp vdd vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-6 pdej=1.15e-6 ; 10 units, 2 fins a unit for headroom at vctrl 0.5 V and ss
Nrup0 rp vbp vdd vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-6 pdej=1.15e-6
Nup1 sp gp1 vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 2 units from code 1
Nrup1 rp gp1 vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nup2 sp gp2 vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 2 units from code 2
Nrup2 rp gp2 vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nup3 sp gp3 vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7 ; 3 units from code 3
Nrup3 rp gp3 vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7
Nup4 sp gp4 vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 4 units from code 4
Nrup4 rp gp4 vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nup5 sp gp5 vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 4 units from code 5
Nrup5 rp gp5 vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nup6 sp gp6 vdd vdd pmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-7 pdej=6.1e-7 ; 5 units from code 6
Nrup6 rp gp6 vdd vdd pmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-7 pdej=6.1e-7
Nup7 sp gp7 vdd vdd pmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-7 pdej=7.18e-7 ; 6 units from code 7
Nrup7 rp gp7 vdd vdd pmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-7 pdej=7.18e-7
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
Nswu vctrl gu sp vdd pmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; slvt, 30 uA with sp only 0.2 V above vss
Nswud vdum gud sp vdd pmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7
Nswd vctrl gd sn vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; slvt, 30 uA with sn only 0.2 V below vdd
Nswdd vdum gdd sn vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nswur r vss rp vdd pmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; copy of an on switch
Nswdr r vdd rn vss nmos_slvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; copy of an on switch

* replica amplifier
* vbp is set so that the replica's up current equals its down current with r held at
* vctrl. The main up legs share vbp, so up matches down wherever vctrl sits.
Nra1 ram r rat vss nmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; wide slvt pair still works with 0.2 V in
Nra2 vbp vctrl rat vss nmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7
Nra3 ram ram vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7 ; as dense as an up unit, so vbp rests near its need
Nra4 vbp ram vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7
Nra5 rat ibias vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7 ; 5 uA tail, on whenever the bias runs
Cbp vbp vdd {1p*cscale}

* dummy follower
* Holds vdum at vctrl for the dummy switches. With en low it carries both currents, which
* then meet at vdum.
Nfa1 fam vctrl fat vss nmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; wide slvt pair still works with 0.2 V in
Nfa2 vdum vdum fat vss nmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; wide slvt pair still works with 0.2 V in
Nfa3 fam fam vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; carries up to 45 uA
Nfa4 vdum fam vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nft0 fat ibias vss vss nmos_lvt l=20n nfin=15 asej=1.5e-14 adej=1.5e-14 psej=8.8e-7 pdej=8.8e-7 ; tail of 1.5 Icp, follows the code
Nft1 fat gn1 vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Nft2 fat gn2 vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7
Nft3 fat gn3 vss vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-7 pdej=3.4e-7
Nft4 fat gn4 vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7
Nft5 fat gn5 vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7
Nft6 fat gn6 vss vss nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nft7 fat gn7 vss vss nmos_lvt l=20n nfin=9 asej=9e-15 adej=9e-15 psej=5.56e-7 pdej=5.56e-7
Cdum vdum vss {0.5p*cscale}

Cw_e0b e0b vss {0.15f*wire}
Cw_t1b t1b vss {0.15f*wire}
Cw_t2b t2b vss {0.15f*wire}
Cw_t3b t3b vss {0.15f*wire}
Cw_t4b t4b vss {0.15f*wire}
Cw_t5b t5b vss {0.15f*wire}
Cw_t6b t6b vss {0.15f*wire}
Cw_t7b t7b vss {0.15f*wire}
Cw_t1 t1 vss {0.15f*wire}
Cw_t2 t2 vss {0.15f*wire}
Cw_t3 t3 vss {0.15f*wire}
Cw_t4 t4 vss {0.15f*wire}
Cw_t5 t5 vss {0.15f*wire}
Cw_t6 t6 vss {0.15f*wire}
Cw_t7 t7 vss {0.15f*wire}
Cw_t1_x t1_x vss {0.15f*wire}
Cw_t1_y t1_y vss {0.15f*wire}
Cw_t2_x t2_x vss {0.15f*wire}
Cw_t3_x t3_x vss {0.15f*wire}
Cw_t3_y t3_y vss {0.15f*wire}
Cw_t5_x t5_x vss {0.15f*wire}
Cw_t5_y t5_y vss {0.15f*wire}
Cw_t6_x t6_x vss {0.15f*wire}
Cw_t7_x t7_x vss {0.15f*wire}
Cw_t7_y t7_y vss {0.15f*wire}
Cw_gn1 gn1 vss {0.15f*wire}
Cw_gp1 gp1 vss {0.15f*wire}
Cw_gn2 gn2 vss {0.15f*wire}
Cw_gp2 gp2 vss {0.15f*wire}
Cw_gn3 gn3 vss {0.15f*wire}
Cw_gp3 gp3 vss {0.15f*wire}
Cw_gn4 gn4 vss {0.15f*wire}
Cw_gp4 gp4 vss {0.15f*wire}
Cw_gn5 gn5 vss {0.15f*wire}
Cw_gp5 gp5 vss {0.15f*wire}
Cw_gn6 gn6 vss {0.15f*wire}
Cw_gp6 gp6 vss {0.15f*wire}
Cw_gn7 gn7 vss {0.15f*wire}
Cw_gp7 gp7 vss {0.15f*wire}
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
