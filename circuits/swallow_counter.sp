.subckt swallow_counter vdd vss clk load s1 s0 mc

* code and select
Nloadbn loadb load vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, select gates only
Nloadbp loadb load vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, select gates only
Ns1bn s1b s1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns1bp s1b s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns0bn s0b s0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns0bp s0b s0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code

* next count: S on load, else down to 0 and hold
Nnext1na k1 t1 next1_m vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nnext1nb next1_m t0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nnext1pa k1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nnext1pb k1 t0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nnext0na k0 t1 next0_m vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nnext0nb next0_m t0b vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nnext0pa k0 t1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nnext0pb k0 t0b vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, a whole q period to settle
Nd1hn s1b load d1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd1hp s1b loadb d1 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd1ln k1 loadb d1 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd1lp k1 load d1 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd0hn s0b load d0 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd0hp s0b loadb d0 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd0ln k0 loadb d0 vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input
Nd0lp k0 load d0 vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, one flip-flop input

* count
Nf1_1a f1_a d1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_1b f1_x clk f1_a vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_1c f1_x d1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_2a f1_y clk vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_2b f1_y f1_x f1_f vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_2c f1_f clk vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_3a t1 f1_y vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_3b t1 clk f1_j vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf1_3c f1_j f1_y vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_1a f0_a d0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_1b f0_x clk f0_a vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_1c f0_x d0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_2a f0_y clk vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_2b f0_y f0_x f0_f vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_2c f0_f clk vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_3a t0 f0_y vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_3b t0 clk f0_j vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nf0_3c f0_j f0_y vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, q runs at 2.3 GHz at most
Nt1bn t1b t1 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, two gate loads
Nt1bp t1b t1 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, two gate loads
Nt0bn t0b t0 vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, two gate loads
Nt0bp t0b t0 vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, two gate loads

* modulus control
* mc can dip just after q rises while the count steps from 2 to 1, which is
* harmless because the prescaler samples it two input periods later.
Nmcna mc t1b mc_m vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the prescaler's select gates through 1 fF
Nmcnb mc_m t0b vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the prescaler's select gates through 1 fF
Nmcpa mc t1b vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the prescaler's select gates through 1 fF
Nmcpb mc t0b vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the prescaler's select gates through 1 fF

* wire loads
Cw_loadb loadb vss {0.15f*wire}
Cw_s1b s1b vss {0.15f*wire}
Cw_s0b s0b vss {0.15f*wire}
Cw_k1 k1 vss {0.15f*wire}
Cw_t1 t1 vss {0.15f*wire}
Cw_next1_m next1_m vss {0.15f*wire}
Cw_t0 t0 vss {0.15f*wire}
Cw_k0 k0 vss {0.15f*wire}
Cw_next0_m next0_m vss {0.15f*wire}
Cw_t0b t0b vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d0 d0 vss {0.15f*wire}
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
Cw_t1b t1b vss {0.15f*wire}
Cw_mc_m mc_m vss {0.15f*wire}
.ends
