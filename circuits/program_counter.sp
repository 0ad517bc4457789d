.subckt program_counter vdd vss clk p2 p1 p0 load div_clk

* reload code
Np2bn p2b p2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np2bp p2b p2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np1bn p1b p1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np1bp p1b p1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np0bn p0b p0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np0bp p0b p0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code

* count - 1, modulo 8
Ndec1na k1 c1 dec1_m1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec1nb dec1_m1 c0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec1nd k1 c1b dec1_m2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec1ne dec1_m2 c0b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec1pa dec1_t c1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec1pb dec1_t c0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec1pd k1 c1b dec1_t vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec1pe k1 c0b dec1_t vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nanyna low0 c1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nanynb low0 c0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nanypa any_m c1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nanypb low0 c0 any_m vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nany_bn high0 low0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nany_bp high0 low0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec2na k2 c2 dec2_m1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec2nb dec2_m1 high0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec2nd k2 c2b dec2_m2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec2ne dec2_m2 low0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec2pa dec2_t c2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec2pb dec2_t high0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec2pd k2 c2b dec2_t vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ndec2pe k2 low0 dec2_t vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle

* next count: P on the terminal count
Nd0hn p0b ld d0 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd0hp p0b ldb d0 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd0ln c0 ldb d0 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd0lp c0 ld d0 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd1hn p1b ld d1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd1hp p1b ldb d1 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd1ln k1 ldb d1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd1lp k1 ld d1 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd2hn p2b ld d2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd2hp p2b ldb d2 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd2ln k2 ldb d2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd2lp k2 ld d2 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input

* terminal count
* count = 1 has a flip-flop of its own, set when the count is 2, because a
* decode of the count would glitch on the step from 4 to 3.
Ntwona dld c2b two_m1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ntwonb two_m1 c1 two_m2 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ntwonc two_m2 c0b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ntwopa dld c2b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ntwopb dld c1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Ntwopc dld c0b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle

* count
Nf2_1a f2_a d2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf2_1b f2_x clk f2_a vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf2_1c f2_x d2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf2_2a f2_y clk vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf2_2b f2_y f2_x f2_f vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf2_2c f2_f clk vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf2_3a c2 f2_y vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf2_3b c2 clk f2_j vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf2_3c f2_j f2_y vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_1a f1_a d1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_1b f1_x clk f1_a vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_1c f1_x d1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_2a f1_y clk vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_2b f1_y f1_x f1_f vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_2c f1_f clk vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_3a c1 f1_y vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_3b c1 clk f1_j vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_3c f1_j f1_y vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_1a f0_a d0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_1b f0_x clk f0_a vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_1c f0_x d0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_2a f0_y clk vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_2b f0_y f0_x f0_f vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_2c f0_f clk vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_3a c0 f0_y vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_3b c0 clk f0_j vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_3c f0_j f0_y vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nfl_1a fl_a dld vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nfl_1b fl_x clk fl_a vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nfl_1c fl_x dld vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nfl_2a fl_y clk vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nfl_2b fl_y fl_x fl_f vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, fl_y falls first on the way to div_clk
Nfl_2c fl_f clk vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, fl_y falls first on the way to div_clk
Nfl_3a ld fl_y vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, ld rises into seven gates on the way to div_clk
Nfl_3b ld clk fl_j vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nfl_3c fl_j fl_y vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nc2bn c2b c2 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, two gate loads
Nc2bp c2b c2 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, two gate loads
Nc1bn c1b c1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, two gate loads
Nc1bp c1b c1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, two gate loads
Nc0bn c0b c0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, two gate loads
Nc0bp c0b c0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, two gate loads
Nldbn ldb ld vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, the select gates and the load buffer
Nldbp ldb ld vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, the select gates and the load buffer

* outputs
Nloadn load ldb vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins into 1 fF and the swallow counter's select
Nloadp load ldb vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins into 1 fF and the swallow counter's select
Ndivn divb ld vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins into the 8 fins of the div_clk stage
Ndivp divb ld vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins into the 8 fins of the div_clk stage
Ndiv_clkn div_clk divb vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 4 fins, leaves the divider for the phase detector
Ndiv_clkp div_clk divb vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 4 fins, leaves the divider for the phase detector

* wire loads
Cw_p2b p2b vss {0.15f*wire}
Cw_p1b p1b vss {0.15f*wire}
Cw_p0b p0b vss {0.15f*wire}
Cw_k1 k1 vss {0.15f*wire}
Cw_c1 c1 vss {0.15f*wire}
Cw_dec1_m1 dec1_m1 vss {0.15f*wire}
Cw_c0 c0 vss {0.15f*wire}
Cw_c1b c1b vss {0.15f*wire}
Cw_dec1_m2 dec1_m2 vss {0.15f*wire}
Cw_c0b c0b vss {0.15f*wire}
Cw_dec1_t dec1_t vss {0.15f*wire}
Cw_low0 low0 vss {0.15f*wire}
Cw_any_m any_m vss {0.15f*wire}
Cw_high0 high0 vss {0.15f*wire}
Cw_k2 k2 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_dec2_m1 dec2_m1 vss {0.15f*wire}
Cw_c2b c2b vss {0.15f*wire}
Cw_dec2_m2 dec2_m2 vss {0.15f*wire}
Cw_dec2_t dec2_t vss {0.15f*wire}
Cw_ld ld vss {0.15f*wire}
Cw_d0 d0 vss {0.15f*wire}
Cw_ldb ldb vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_dld dld vss {0.15f*wire}
Cw_two_m1 two_m1 vss {0.15f*wire}
Cw_two_m2 two_m2 vss {0.15f*wire}
Cw_f2_a f2_a vss {0.15f*wire}
Cw_f2_x f2_x vss {0.15f*wire}
Cw_f2_y f2_y vss {0.15f*wire}
Cw_f2_f f2_f vss {0.15f*wire}
Cw_f2_j f2_j vss {0.15f*wire}
Cw_f1_a f1_a vss {0.15f*wire}
Cw_f1_x f1_x vss {0.15f*wire}
Cw_f1_y f1_y vss {0.15f*wire}
Cw_f1_f f1_f vss {0.15f*wire}
Cw_f1_j f1_j vss {0.15f*wire}
Cw_f0_a f0_a vss {0.15f*wire}
Cw_f0_x f0_x vss {0.15f*wire}
Cw_f0_y f0_y vss {0.15f*wire}
Cw_f0_f f0_f vss {0.15f*wire}
Cw_f0_j f0_j vss {0.15f*wire}
Cw_fl_a fl_a vss {0.15f*wire}
Cw_fl_x fl_x vss {0.15f*wire}
Cw_fl_y fl_y vss {0.15f*wire}
Cw_fl_f fl_f vss {0.15f*wire}
Cw_fl_j fl_j vss {0.15f*wire}
Cw_divb divb vss {0.15f*wire}
.ends
