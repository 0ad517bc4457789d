.subckt charge_pump vdd vss up upb dn dnb ibias icp2 icp1 icp0 en vctrl

* bias diode
Nbiasa ibias ibias bias_1 vss nmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07 ; stack of 6 like the legs; 12 fins against 10 sets Icp0 near 8.1 uA at tt
Nbiasb bias_1 ibias bias_2 vss nmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
Nbiasc bias_2 ibias bias_3 vss nmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
Nbiasd bias_3 ibias bias_4 vss nmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
Nbiase bias_4 ibias bias_5 vss nmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
Nbiasf bias_5 ibias vss vss nmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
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
* value and both currents are at full value as soon as en releases the switches. Each line
* drives only the output-side device of its stacks.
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
* Code c sets 10, 12, 14, 17, 21, 25, 30 or 36 units, within 3% of 10 x 1.2^c. Every segment is a
* stack of six devices, a long device that runs near 5 uA a fin-length against 0.8 uA for one
* device, so its current moves less for a given threshold offset. The static phase error is
* that share of Icp times the up/dn overlap.
* Only a segment's top device takes the code's gate line, and the five below sit on ibias. An
* off segment's inner nodes are then held near vss by on channels, which gives the operating
* point a path at ss and 0 C and leaves little charge to move at a code step.
Ndn0a sn ibias dn0_1 vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07 ; 10 units, 1 fin a unit, always on
Ndn0b dn0_1 ibias dn0_2 vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Ndn0c dn0_2 ibias dn0_3 vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Ndn0d dn0_3 ibias dn0_4 vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Ndn0e dn0_4 ibias dn0_5 vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Ndn0f dn0_5 ibias vss vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nrdn0a rn ibias rdn0_1 vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nrdn0b rdn0_1 ibias rdn0_2 vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nrdn0c rdn0_2 ibias rdn0_3 vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nrdn0d rdn0_3 ibias rdn0_4 vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nrdn0e rdn0_4 ibias rdn0_5 vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nrdn0f rdn0_5 ibias vss vss nmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Ndn1a sn gn1 dn1_1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 units from code 1
Ndn1b dn1_1 ibias dn1_2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn1c dn1_2 ibias dn1_3 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn1d dn1_3 ibias dn1_4 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn1e dn1_4 ibias dn1_5 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn1f dn1_5 ibias vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn1a rn gn1 rdn1_1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn1b rdn1_1 ibias rdn1_2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn1c rdn1_2 ibias rdn1_3 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn1d rdn1_3 ibias rdn1_4 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn1e rdn1_4 ibias rdn1_5 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn1f rdn1_5 ibias vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn2a sn gn2 dn2_1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 units from code 2
Ndn2b dn2_1 ibias dn2_2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn2c dn2_2 ibias dn2_3 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn2d dn2_3 ibias dn2_4 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn2e dn2_4 ibias dn2_5 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn2f dn2_5 ibias vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn2a rn gn2 rdn2_1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn2b rdn2_1 ibias rdn2_2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn2c rdn2_2 ibias rdn2_3 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn2d rdn2_3 ibias rdn2_4 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn2e rdn2_4 ibias rdn2_5 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Nrdn2f rdn2_5 ibias vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
Ndn3a sn gn3 dn3_1 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 units from code 3
Ndn3b dn3_1 ibias dn3_2 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Ndn3c dn3_2 ibias dn3_3 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Ndn3d dn3_3 ibias dn3_4 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Ndn3e dn3_4 ibias dn3_5 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Ndn3f dn3_5 ibias vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Nrdn3a rn gn3 rdn3_1 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Nrdn3b rdn3_1 ibias rdn3_2 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Nrdn3c rdn3_2 ibias rdn3_3 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Nrdn3d rdn3_3 ibias rdn3_4 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Nrdn3e rdn3_4 ibias rdn3_5 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Nrdn3f rdn3_5 ibias vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07
Ndn4a sn gn4 dn4_1 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07 ; 4 units from code 4
Ndn4b dn4_1 ibias dn4_2 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn4c dn4_2 ibias dn4_3 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn4d dn4_3 ibias dn4_4 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn4e dn4_4 ibias dn4_5 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn4f dn4_5 ibias vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn4a rn gn4 rdn4_1 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn4b rdn4_1 ibias rdn4_2 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn4c rdn4_2 ibias rdn4_3 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn4d rdn4_3 ibias rdn4_4 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn4e rdn4_4 ibias rdn4_5 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn4f rdn4_5 ibias vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn5a sn gn5 dn5_1 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07 ; 4 units from code 5
Ndn5b dn5_1 ibias dn5_2 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn5c dn5_2 ibias dn5_3 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn5d dn5_3 ibias dn5_4 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn5e dn5_4 ibias dn5_5 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn5f dn5_5 ibias vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn5a rn gn5 rdn5_1 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn5b rdn5_1 ibias rdn5_2 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn5c rdn5_2 ibias rdn5_3 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn5d rdn5_3 ibias rdn5_4 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn5e rdn5_4 ibias rdn5_5 vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrdn5f rdn5_5 ibias vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Ndn6a sn gn6 dn6_1 vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07 ; 5 units from code 6
Ndn6b dn6_1 ibias dn6_2 vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Ndn6c dn6_2 ibias dn6_3 vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Ndn6d dn6_3 ibias dn6_4 vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Ndn6e dn6_4 ibias dn6_5 vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Ndn6f dn6_5 ibias vss vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Nrdn6a rn gn6 rdn6_1 vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Nrdn6b rdn6_1 ibias rdn6_2 vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Nrdn6c rdn6_2 ibias rdn6_3 vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Nrdn6d rdn6_3 ibias rdn6_4 vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Nrdn6e rdn6_4 ibias rdn6_5 vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Nrdn6f rdn6_5 ibias vss vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-07 pdej=3.4e-07
Ndn7a sn gn7 dn7_1 vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07 ; 6 units from code 7
Ndn7b dn7_1 ibias dn7_2 vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Ndn7c dn7_2 ibias dn7_3 vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Ndn7d dn7_3 ibias dn7_4 vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Ndn7e dn7_4 ibias dn7_5 vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Ndn7f dn7_5 ibias vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nrdn7a rn gn7 rdn7_1 vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nrdn7b rdn7_1 ibias rdn7_2 vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nrdn7c rdn7_2 ibias rdn7_3 vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nrdn7d rdn7_3 ibias rdn7_4 vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nrdn7e rdn7_4 ibias rdn7_5 vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nrdn7f rdn7_5 ibias vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07

* up legs, main and replica
* Stacks of four with 2 fins a unit. Deeper or narrower stacks leave the replica amplifier short of
* vbp swing at vctrl 0.50 V and ss, where up fell 4 to 11% below down. As in the down legs, only
* the device at sp or rp is switched, and the three above it stay on vbp, so an off segment's
* inner nodes rest near vdd instead of drifting to vss.
Nup0a sp vbp up0_1 vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-06 pdej=1.15e-06 ; 10 units, 2 fins a unit
Nup0b up0_1 vbp up0_2 vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-06 pdej=1.15e-06
Nup0c up0_2 vbp up0_3 vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-06 pdej=1.15e-06
Nup0d up0_3 vbp vdd vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-06 pdej=1.15e-06
Nrup0a rp vbp rup0_1 vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-06 pdej=1.15e-06
Nrup0b rup0_1 vbp rup0_2 vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-06 pdej=1.15e-06
Nrup0c rup0_2 vbp rup0_3 vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-06 pdej=1.15e-06
Nrup0d rup0_3 vbp vdd vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-06 pdej=1.15e-06
Nup1a sp gp1 up1_1 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07 ; 2 units from code 1
Nup1b up1_1 vbp up1_2 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nup1c up1_2 vbp up1_3 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nup1d up1_3 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrup1a rp gp1 rup1_1 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrup1b rup1_1 vbp rup1_2 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrup1c rup1_2 vbp rup1_3 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrup1d rup1_3 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nup2a sp gp2 up2_1 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07 ; 2 units from code 2
Nup2b up2_1 vbp up2_2 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nup2c up2_2 vbp up2_3 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nup2d up2_3 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrup2a rp gp2 rup2_1 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrup2b rup2_1 vbp rup2_2 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrup2c rup2_2 vbp rup2_3 vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nrup2d rup2_3 vbp vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-07 pdej=2.86e-07
Nup3a sp gp3 up3_1 vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07 ; 3 units from code 3
Nup3b up3_1 vbp up3_2 vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nup3c up3_2 vbp up3_3 vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nup3d up3_3 vbp vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nrup3a rp gp3 rup3_1 vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nrup3b rup3_1 vbp rup3_2 vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nrup3c rup3_2 vbp rup3_3 vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nrup3d rup3_3 vbp vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07
Nup4a sp gp4 up4_1 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07 ; 4 units from code 4
Nup4b up4_1 vbp up4_2 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nup4c up4_2 vbp up4_3 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nup4d up4_3 vbp vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nrup4a rp gp4 rup4_1 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nrup4b rup4_1 vbp rup4_2 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nrup4c rup4_2 vbp rup4_3 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nrup4d rup4_3 vbp vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nup5a sp gp5 up5_1 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07 ; 4 units from code 5
Nup5b up5_1 vbp up5_2 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nup5c up5_2 vbp up5_3 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nup5d up5_3 vbp vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nrup5a rp gp5 rup5_1 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nrup5b rup5_1 vbp rup5_2 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nrup5c rup5_2 vbp rup5_3 vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nrup5d rup5_3 vbp vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-07 pdej=5.02e-07
Nup6a sp gp6 up6_1 vdd pmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07 ; 5 units from code 6
Nup6b up6_1 vbp up6_2 vdd pmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nup6c up6_2 vbp up6_3 vdd pmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nup6d up6_3 vbp vdd vdd pmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nrup6a rp gp6 rup6_1 vdd pmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nrup6b rup6_1 vbp rup6_2 vdd pmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nrup6c rup6_2 vbp rup6_3 vdd pmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nrup6d rup6_3 vbp vdd vdd pmos_lvt l=20n nfin=10 asej=1e-14 adej=1e-14 psej=6.1e-07 pdej=6.1e-07
Nup7a sp gp7 up7_1 vdd pmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07 ; 6 units from code 7
Nup7b up7_1 vbp up7_2 vdd pmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
Nup7c up7_2 vbp up7_3 vdd pmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
Nup7d up7_3 vbp vdd vdd pmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
Nrup7a rp gp7 rup7_1 vdd pmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
Nrup7b rup7_1 vbp rup7_2 vdd pmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
Nrup7c rup7_2 vbp rup7_3 vdd pmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
Nrup7d rup7_3 vbp vdd vdd pmos_lvt l=20n nfin=12 asej=1.2e-14 adej=1.2e-14 psej=7.18e-07 pdej=7.18e-07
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
Nra5 rat ibias vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07 ; about 5 uA tail on the stacked diode, on whenever the bias runs
Cbp vbpz vdd {1p*cscale}
Rbpz vbp vbpz {10k*rscale} ; zero near 16 MHz, else vbp rings for over 2 ns after a code step at ff
* The stacked legs leave r at several megohms, and the solver then finds no operating point for
* the preset deck at ss and 0 C. 200 kohm to vdum brings r near a single leg's impedance and
* costs about 0.1 uA of replica imbalance per 20 mV between r and vdum.
Rrep r vdum {200k*rscale}

* dummy follower
* Holds vdum at vctrl for the dummy switches. With en low it carries both currents, which
* then meet at vdum.
Nfa1 fam vctrl fat vss nmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; wide slvt pair still works with 0.2 V in
Nfa2 vdum vdum fat vss nmos_slvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; wide slvt pair still works with 0.2 V in
Nfa3 fam fam vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; carries up to 45 uA
Nfa4 vdum fam vdd vdd pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nft0 fat ibias vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; tail of about 1.5 Icp, follows the code; one device carries about six times a stack's share
Nft1 fat gn1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Nft2 fat gn2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Nft3 fat gn3 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Nft4 fat gn4 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Nft5 fat gn5 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Nft6 fat gn6 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07
Nft7 fat gn7 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07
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
Cw_vbpz vbpz vss {0.15f*wire}
Cw_ram ram vss {0.15f*wire}
Cw_rat rat vss {0.15f*wire}
Cw_fam fam vss {0.15f*wire}
Cw_fat fat vss {0.15f*wire}
Cw_dn0_1 dn0_1 vss {0.15f*wire}
Cw_dn0_2 dn0_2 vss {0.15f*wire}
Cw_dn0_3 dn0_3 vss {0.15f*wire}
Cw_dn0_4 dn0_4 vss {0.15f*wire}
Cw_dn0_5 dn0_5 vss {0.15f*wire}
Cw_rdn0_1 rdn0_1 vss {0.15f*wire}
Cw_rdn0_2 rdn0_2 vss {0.15f*wire}
Cw_rdn0_3 rdn0_3 vss {0.15f*wire}
Cw_rdn0_4 rdn0_4 vss {0.15f*wire}
Cw_rdn0_5 rdn0_5 vss {0.15f*wire}
Cw_dn1_1 dn1_1 vss {0.15f*wire}
Cw_dn1_2 dn1_2 vss {0.15f*wire}
Cw_dn1_3 dn1_3 vss {0.15f*wire}
Cw_dn1_4 dn1_4 vss {0.15f*wire}
Cw_dn1_5 dn1_5 vss {0.15f*wire}
Cw_rdn1_1 rdn1_1 vss {0.15f*wire}
Cw_rdn1_2 rdn1_2 vss {0.15f*wire}
Cw_rdn1_3 rdn1_3 vss {0.15f*wire}
Cw_rdn1_4 rdn1_4 vss {0.15f*wire}
Cw_rdn1_5 rdn1_5 vss {0.15f*wire}
Cw_dn2_1 dn2_1 vss {0.15f*wire}
Cw_dn2_2 dn2_2 vss {0.15f*wire}
Cw_dn2_3 dn2_3 vss {0.15f*wire}
Cw_dn2_4 dn2_4 vss {0.15f*wire}
Cw_dn2_5 dn2_5 vss {0.15f*wire}
Cw_rdn2_1 rdn2_1 vss {0.15f*wire}
Cw_rdn2_2 rdn2_2 vss {0.15f*wire}
Cw_rdn2_3 rdn2_3 vss {0.15f*wire}
Cw_rdn2_4 rdn2_4 vss {0.15f*wire}
Cw_rdn2_5 rdn2_5 vss {0.15f*wire}
Cw_dn3_1 dn3_1 vss {0.15f*wire}
Cw_dn3_2 dn3_2 vss {0.15f*wire}
Cw_dn3_3 dn3_3 vss {0.15f*wire}
Cw_dn3_4 dn3_4 vss {0.15f*wire}
Cw_dn3_5 dn3_5 vss {0.15f*wire}
Cw_rdn3_1 rdn3_1 vss {0.15f*wire}
Cw_rdn3_2 rdn3_2 vss {0.15f*wire}
Cw_rdn3_3 rdn3_3 vss {0.15f*wire}
Cw_rdn3_4 rdn3_4 vss {0.15f*wire}
Cw_rdn3_5 rdn3_5 vss {0.15f*wire}
Cw_dn4_1 dn4_1 vss {0.15f*wire}
Cw_dn4_2 dn4_2 vss {0.15f*wire}
Cw_dn4_3 dn4_3 vss {0.15f*wire}
Cw_dn4_4 dn4_4 vss {0.15f*wire}
Cw_dn4_5 dn4_5 vss {0.15f*wire}
Cw_rdn4_1 rdn4_1 vss {0.15f*wire}
Cw_rdn4_2 rdn4_2 vss {0.15f*wire}
Cw_rdn4_3 rdn4_3 vss {0.15f*wire}
Cw_rdn4_4 rdn4_4 vss {0.15f*wire}
Cw_rdn4_5 rdn4_5 vss {0.15f*wire}
Cw_dn5_1 dn5_1 vss {0.15f*wire}
Cw_dn5_2 dn5_2 vss {0.15f*wire}
Cw_dn5_3 dn5_3 vss {0.15f*wire}
Cw_dn5_4 dn5_4 vss {0.15f*wire}
Cw_dn5_5 dn5_5 vss {0.15f*wire}
Cw_rdn5_1 rdn5_1 vss {0.15f*wire}
Cw_rdn5_2 rdn5_2 vss {0.15f*wire}
Cw_rdn5_3 rdn5_3 vss {0.15f*wire}
Cw_rdn5_4 rdn5_4 vss {0.15f*wire}
Cw_rdn5_5 rdn5_5 vss {0.15f*wire}
Cw_dn6_1 dn6_1 vss {0.15f*wire}
Cw_dn6_2 dn6_2 vss {0.15f*wire}
Cw_dn6_3 dn6_3 vss {0.15f*wire}
Cw_dn6_4 dn6_4 vss {0.15f*wire}
Cw_dn6_5 dn6_5 vss {0.15f*wire}
Cw_rdn6_1 rdn6_1 vss {0.15f*wire}
Cw_rdn6_2 rdn6_2 vss {0.15f*wire}
Cw_rdn6_3 rdn6_3 vss {0.15f*wire}
Cw_rdn6_4 rdn6_4 vss {0.15f*wire}
Cw_rdn6_5 rdn6_5 vss {0.15f*wire}
Cw_dn7_1 dn7_1 vss {0.15f*wire}
Cw_dn7_2 dn7_2 vss {0.15f*wire}
Cw_dn7_3 dn7_3 vss {0.15f*wire}
Cw_dn7_4 dn7_4 vss {0.15f*wire}
Cw_dn7_5 dn7_5 vss {0.15f*wire}
Cw_rdn7_1 rdn7_1 vss {0.15f*wire}
Cw_rdn7_2 rdn7_2 vss {0.15f*wire}
Cw_rdn7_3 rdn7_3 vss {0.15f*wire}
Cw_rdn7_4 rdn7_4 vss {0.15f*wire}
Cw_rdn7_5 rdn7_5 vss {0.15f*wire}
Cw_up0_1 up0_1 vss {0.15f*wire}
Cw_up0_2 up0_2 vss {0.15f*wire}
Cw_up0_3 up0_3 vss {0.15f*wire}
Cw_rup0_1 rup0_1 vss {0.15f*wire}
Cw_rup0_2 rup0_2 vss {0.15f*wire}
Cw_rup0_3 rup0_3 vss {0.15f*wire}
Cw_up1_1 up1_1 vss {0.15f*wire}
Cw_up1_2 up1_2 vss {0.15f*wire}
Cw_up1_3 up1_3 vss {0.15f*wire}
Cw_rup1_1 rup1_1 vss {0.15f*wire}
Cw_rup1_2 rup1_2 vss {0.15f*wire}
Cw_rup1_3 rup1_3 vss {0.15f*wire}
Cw_up2_1 up2_1 vss {0.15f*wire}
Cw_up2_2 up2_2 vss {0.15f*wire}
Cw_up2_3 up2_3 vss {0.15f*wire}
Cw_rup2_1 rup2_1 vss {0.15f*wire}
Cw_rup2_2 rup2_2 vss {0.15f*wire}
Cw_rup2_3 rup2_3 vss {0.15f*wire}
Cw_up3_1 up3_1 vss {0.15f*wire}
Cw_up3_2 up3_2 vss {0.15f*wire}
Cw_up3_3 up3_3 vss {0.15f*wire}
Cw_rup3_1 rup3_1 vss {0.15f*wire}
Cw_rup3_2 rup3_2 vss {0.15f*wire}
Cw_rup3_3 rup3_3 vss {0.15f*wire}
Cw_up4_1 up4_1 vss {0.15f*wire}
Cw_up4_2 up4_2 vss {0.15f*wire}
Cw_up4_3 up4_3 vss {0.15f*wire}
Cw_rup4_1 rup4_1 vss {0.15f*wire}
Cw_rup4_2 rup4_2 vss {0.15f*wire}
Cw_rup4_3 rup4_3 vss {0.15f*wire}
Cw_up5_1 up5_1 vss {0.15f*wire}
Cw_up5_2 up5_2 vss {0.15f*wire}
Cw_up5_3 up5_3 vss {0.15f*wire}
Cw_rup5_1 rup5_1 vss {0.15f*wire}
Cw_rup5_2 rup5_2 vss {0.15f*wire}
Cw_rup5_3 rup5_3 vss {0.15f*wire}
Cw_up6_1 up6_1 vss {0.15f*wire}
Cw_up6_2 up6_2 vss {0.15f*wire}
Cw_up6_3 up6_3 vss {0.15f*wire}
Cw_rup6_1 rup6_1 vss {0.15f*wire}
Cw_rup6_2 rup6_2 vss {0.15f*wire}
Cw_rup6_3 rup6_3 vss {0.15f*wire}
Cw_up7_1 up7_1 vss {0.15f*wire}
Cw_up7_2 up7_2 vss {0.15f*wire}
Cw_up7_3 up7_3 vss {0.15f*wire}
Cw_rup7_1 rup7_1 vss {0.15f*wire}
Cw_rup7_2 rup7_2 vss {0.15f*wire}
Cw_rup7_3 rup7_3 vss {0.15f*wire}
Cw_bias_1 bias_1 vss {0.15f*wire}
Cw_bias_2 bias_2 vss {0.15f*wire}
Cw_bias_3 bias_3 vss {0.15f*wire}
Cw_bias_4 bias_4 vss {0.15f*wire}
Cw_bias_5 bias_5 vss {0.15f*wire}
.ends
