.subckt prescaler vdd vss clk mc q

* mode select
Nmcb_n mcb mc vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins, drives the select gates only
Nmcb_p mcb mc vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins, drives the select gates only
Ntg_n o2 mcb s vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; critical path, 2 fins each side
Ntg_p o2 mc s vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; critical path, 2 fins each side
Ntie s mcb vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-07 pdej=1.24e-07 ; 1 fin, holds s high in divide-by-4

* first flip-flop, d = qb2
Na1 a1 o2 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins, charges x1 in half a period
Nb1 x1 clk a1 vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins, in series with a1
Nc1 x1 o2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins
Nd1 y1 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins, precharge
Ne1 y1 x1 f1 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins, fast evaluate keeps the output dip small
Ng1 f1 clk vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins, in series with e1
Nh1 o1 y1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins
Ni1 o1 clk j1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins
Nk1 j1 y1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins
Nq1_n q1 o1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins
Nq1_p q1 o1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins

* second flip-flop, d = q1 and s
Na2 a2 q1 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins
Nl2 a2 s vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins
Nb2 x2 clk a2 vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins
Nc2 x2 q1 m2 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins, two in series
Nn2 m2 s vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins, two in series
Nd2 y2 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins, precharge
Ne2 y2 x2 f2 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins
Ng2 f2 clk vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-07 pdej=2.32e-07 ; 3 fins
Nh2 o2 y2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins
Ni2 o2 clk j2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins
Nk2 j2 y2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins

* output buffer
Nqn_n qn q1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins
Nqn_p qn q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-07 pdej=1.78e-07 ; 2 fins
Nq_n q qn vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07 ; 6 fins for the counters' clock load
Nq_p q qn vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-07 pdej=3.94e-07 ; 6 fins for the counters' clock load

* wire loads
Cw_mcb mcb vss {0.15f*wire}
Cw_o2 o2 vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_a1 a1 vss {0.15f*wire}
Cw_x1 x1 vss {0.15f*wire}
Cw_y1 y1 vss {0.15f*wire}
Cw_f1 f1 vss {0.15f*wire}
Cw_o1 o1 vss {0.15f*wire}
Cw_j1 j1 vss {0.15f*wire}
Cw_q1 q1 vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_y2 y2 vss {0.15f*wire}
Cw_f2 f2 vss {0.15f*wire}
Cw_j2 j2 vss {0.15f*wire}
Cw_qn qn vss {0.15f*wire}
.ends
