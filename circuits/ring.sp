.subckt ring vreg vss vdd band2 band1 band0 n1 n2 n3

* Each inverter sits on source resistors that carry about a third of its delay.
* They bring K from about 6 to 3.5 per volt at mid-rail and keep most of the
* devices' flicker noise out of the node current. The price is some dependence
* of the frequency on rscale, which the bands absorb.

* band decoder, t<k> high while band < k
Nt1_p1 t1_a band2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt1_p2 t1_b band1 t1_a vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt1_p3 t1 band0 t1_b vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt1_n2 t1 band2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt1_n1 t1 band1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt1_n0 t1 band0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt2_p2 t2_a band2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt2_p1 t2 band1 t2_a vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt2_n2 t2 band2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt2_n1 t2 band1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt3_p2 t3_a band2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt3_p1 t3 band1 t3_a vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt3_p0 t3 band0 t3_a vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt3_n2 t3 band2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt3_n1 t3 band1 t3_b vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt3_n0 t3_b band0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt4_p2 t4 band2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt4_n2 t4 band2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt5_p2 t5 band2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt5_p1 t5_a band1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt5_p0 t5 band0 t5_a vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt5_n2 t5 band2 t5_b vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt5_n1 t5_b band1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt5_n0 t5_b band0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt6_p2 t6 band2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt6_p1 t6 band1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt6_n2 t6 band2 t6_a vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt6_n1 t6_a band1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt7_p2 t7 band2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt7_p1 t7 band1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt7_p0 t7 band0 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt7_n2 t7 band2 t7_a vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt7_n1 t7_a band1 t7_b vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates
Nt7_n0 t7_b band0 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; static, drives only switch gates

* stage 1, n1 to n2
Rp1 vreg sp1 {180*rscale} ; about a third of the stage delay
Rn1 sn1 vss {180*rscale} ; about a third of the stage delay
Np1 n2 n1 sp1 vreg pmos_slvt l=20n nfin=256 asej=2.56e-13 adej=2.56e-13 psej=1.389e-05 pdej=1.389e-05 ; p/n 4:3 for balanced edges, sets band 7 near 6.1 GHz
Nn1 n2 n1 sn1 vss nmos_slvt l=20n nfin=192 asej=1.92e-13 adej=1.92e-13 psej=1.044e-05 pdej=1.044e-05 ; p/n 4:3 for balanced edges, sets band 7 near 6.1 GHz
Cfix1 n2 vss {5.5f*cscale}
* bank, unit k switched in while band < k, 1.16 a band
Cb1_1 n2 c1_1 {21.7f*cscale}
Nsw1_1 c1_1 t1 vss vss nmos_lvt l=20n nfin=50 asej=5e-14 adej=5e-14 psej=2.77e-06 pdej=2.77e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb1_2 n2 c1_2 {18.9f*cscale}
Nsw1_2 c1_2 t2 vss vss nmos_lvt l=20n nfin=44 asej=4.4e-14 adej=4.4e-14 psej=2.446e-06 pdej=2.446e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb1_3 n2 c1_3 {16.4f*cscale}
Nsw1_3 c1_3 t3 vss vss nmos_lvt l=20n nfin=38 asej=3.8e-14 adej=3.8e-14 psej=2.122e-06 pdej=2.122e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb1_4 n2 c1_4 {14.4f*cscale}
Nsw1_4 c1_4 t4 vss vss nmos_lvt l=20n nfin=34 asej=3.4e-14 adej=3.4e-14 psej=1.906e-06 pdej=1.906e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb1_5 n2 c1_5 {12.7f*cscale}
Nsw1_5 c1_5 t5 vss vss nmos_lvt l=20n nfin=30 asej=3e-14 adej=3e-14 psej=1.69e-06 pdej=1.69e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb1_6 n2 c1_6 {11.3f*cscale}
Nsw1_6 c1_6 t6 vss vss nmos_lvt l=20n nfin=26 asej=2.6e-14 adej=2.6e-14 psej=1.474e-06 pdej=1.474e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb1_7 n2 c1_7 {10.2f*cscale}
Nsw1_7 c1_7 t7 vss vss nmos_lvt l=20n nfin=24 asej=2.4e-14 adej=2.4e-14 psej=1.366e-06 pdej=1.366e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small

* stage 2, n2 to n3
Rp2 vreg sp2 {180*rscale} ; about a third of the stage delay
Rn2 sn2 vss {180*rscale} ; about a third of the stage delay
Np2 n3 n2 sp2 vreg pmos_slvt l=20n nfin=256 asej=2.56e-13 adej=2.56e-13 psej=1.389e-05 pdej=1.389e-05 ; p/n 4:3 for balanced edges, sets band 7 near 6.1 GHz
Nn2 n3 n2 sn2 vss nmos_slvt l=20n nfin=192 asej=1.92e-13 adej=1.92e-13 psej=1.044e-05 pdej=1.044e-05 ; p/n 4:3 for balanced edges, sets band 7 near 6.1 GHz
Cfix2 n3 vss {5.5f*cscale}
Cb2_1 n3 c2_1 {21.7f*cscale}
Nsw2_1 c2_1 t1 vss vss nmos_lvt l=20n nfin=50 asej=5e-14 adej=5e-14 psej=2.77e-06 pdej=2.77e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb2_2 n3 c2_2 {18.9f*cscale}
Nsw2_2 c2_2 t2 vss vss nmos_lvt l=20n nfin=44 asej=4.4e-14 adej=4.4e-14 psej=2.446e-06 pdej=2.446e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb2_3 n3 c2_3 {16.4f*cscale}
Nsw2_3 c2_3 t3 vss vss nmos_lvt l=20n nfin=38 asej=3.8e-14 adej=3.8e-14 psej=2.122e-06 pdej=2.122e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb2_4 n3 c2_4 {14.4f*cscale}
Nsw2_4 c2_4 t4 vss vss nmos_lvt l=20n nfin=34 asej=3.4e-14 adej=3.4e-14 psej=1.906e-06 pdej=1.906e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb2_5 n3 c2_5 {12.7f*cscale}
Nsw2_5 c2_5 t5 vss vss nmos_lvt l=20n nfin=30 asej=3e-14 adej=3e-14 psej=1.69e-06 pdej=1.69e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb2_6 n3 c2_6 {11.3f*cscale}
Nsw2_6 c2_6 t6 vss vss nmos_lvt l=20n nfin=26 asej=2.6e-14 adej=2.6e-14 psej=1.474e-06 pdej=1.474e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb2_7 n3 c2_7 {10.2f*cscale}
Nsw2_7 c2_7 t7 vss vss nmos_lvt l=20n nfin=24 asej=2.4e-14 adej=2.4e-14 psej=1.366e-06 pdej=1.366e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small

* stage 3, n3 to n1
Rp3 vreg sp3 {180*rscale} ; about a third of the stage delay
Rn3 sn3 vss {180*rscale} ; about a third of the stage delay
Np3 n1 n3 sp3 vreg pmos_slvt l=20n nfin=256 asej=2.56e-13 adej=2.56e-13 psej=1.389e-05 pdej=1.389e-05 ; p/n 4:3 for balanced edges, sets band 7 near 6.1 GHz
Nn3 n1 n3 sn3 vss nmos_slvt l=20n nfin=192 asej=1.92e-13 adej=1.92e-13 psej=1.044e-05 pdej=1.044e-05 ; p/n 4:3 for balanced edges, sets band 7 near 6.1 GHz
Cfix3 n1 vss {5.5f*cscale}
Cb3_1 n1 c3_1 {21.7f*cscale}
Nsw3_1 c3_1 t1 vss vss nmos_lvt l=20n nfin=50 asej=5e-14 adej=5e-14 psej=2.77e-06 pdej=2.77e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb3_2 n1 c3_2 {18.9f*cscale}
Nsw3_2 c3_2 t2 vss vss nmos_lvt l=20n nfin=44 asej=4.4e-14 adej=4.4e-14 psej=2.446e-06 pdej=2.446e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb3_3 n1 c3_3 {16.4f*cscale}
Nsw3_3 c3_3 t3 vss vss nmos_lvt l=20n nfin=38 asej=3.8e-14 adej=3.8e-14 psej=2.122e-06 pdej=2.122e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb3_4 n1 c3_4 {14.4f*cscale}
Nsw3_4 c3_4 t4 vss vss nmos_lvt l=20n nfin=34 asej=3.4e-14 adej=3.4e-14 psej=1.906e-06 pdej=1.906e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb3_5 n1 c3_5 {12.7f*cscale}
Nsw3_5 c3_5 t5 vss vss nmos_lvt l=20n nfin=30 asej=3e-14 adej=3e-14 psej=1.69e-06 pdej=1.69e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb3_6 n1 c3_6 {11.3f*cscale}
Nsw3_6 c3_6 t6 vss vss nmos_lvt l=20n nfin=26 asej=2.6e-14 adej=2.6e-14 psej=1.474e-06 pdej=1.474e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small
Cb3_7 n1 c3_7 {10.2f*cscale}
Nsw3_7 c3_7 t7 vss vss nmos_lvt l=20n nfin=24 asej=2.4e-14 adej=2.4e-14 psej=1.366e-06 pdej=1.366e-06 ; ron*c near 2 ps, keeps the bank's own drift with temperature small

Cw_t1_a t1_a vss {0.15f*wire}
Cw_t1_b t1_b vss {0.15f*wire}
Cw_t2_a t2_a vss {0.15f*wire}
Cw_t3_a t3_a vss {0.15f*wire}
Cw_t3_b t3_b vss {0.15f*wire}
Cw_t5_a t5_a vss {0.15f*wire}
Cw_t5_b t5_b vss {0.15f*wire}
Cw_t6_a t6_a vss {0.15f*wire}
Cw_t7_a t7_a vss {0.15f*wire}
Cw_t7_b t7_b vss {0.15f*wire}
Cw_t1 t1 vss {0.15f*wire}
Cw_t2 t2 vss {0.15f*wire}
Cw_t3 t3 vss {0.15f*wire}
Cw_t4 t4 vss {0.15f*wire}
Cw_t5 t5 vss {0.15f*wire}
Cw_t6 t6 vss {0.15f*wire}
Cw_t7 t7 vss {0.15f*wire}
Cw_sp1 sp1 vss {0.15f*wire}
Cw_sn1 sn1 vss {0.15f*wire}
Cw_c1_1 c1_1 vss {0.15f*wire}
Cw_c1_2 c1_2 vss {0.15f*wire}
Cw_c1_3 c1_3 vss {0.15f*wire}
Cw_c1_4 c1_4 vss {0.15f*wire}
Cw_c1_5 c1_5 vss {0.15f*wire}
Cw_c1_6 c1_6 vss {0.15f*wire}
Cw_c1_7 c1_7 vss {0.15f*wire}
Cw_sp2 sp2 vss {0.15f*wire}
Cw_sn2 sn2 vss {0.15f*wire}
Cw_c2_1 c2_1 vss {0.15f*wire}
Cw_c2_2 c2_2 vss {0.15f*wire}
Cw_c2_3 c2_3 vss {0.15f*wire}
Cw_c2_4 c2_4 vss {0.15f*wire}
Cw_c2_5 c2_5 vss {0.15f*wire}
Cw_c2_6 c2_6 vss {0.15f*wire}
Cw_c2_7 c2_7 vss {0.15f*wire}
Cw_sp3 sp3 vss {0.15f*wire}
Cw_sn3 sn3 vss {0.15f*wire}
Cw_c3_1 c3_1 vss {0.15f*wire}
Cw_c3_2 c3_2 vss {0.15f*wire}
Cw_c3_3 c3_3 vss {0.15f*wire}
Cw_c3_4 c3_4 vss {0.15f*wire}
Cw_c3_5 c3_5 vss {0.15f*wire}
Cw_c3_6 c3_6 vss {0.15f*wire}
Cw_c3_7 c3_7 vss {0.15f*wire}
.ends
