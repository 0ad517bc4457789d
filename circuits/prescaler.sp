.subckt prescaler vdd vss clk mc q

* mode select
* With mc low the transmission gate passes qb2 to s, and state 01 is skipped.
* mc is sampled only in state 11, two input periods after q rises.
Nmode_n mcb mc vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives only the select gates
Nmode_p mcb mc vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives only the select gates
Nselect_n o2 mcb s vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, in the divide-by-3 feedback path
Nselect_p o2 mc s vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, in the divide-by-3 feedback path
Ntie s mcb vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, only holds s high in divide-by-4

* first flip-flop, d = qb2
Nsample1_a a1 o2 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, two in series charge x1 in half a period
Nsample1_b x1 clk a1 vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, two in series charge x1 in half a period
Nsample1_n x1 o2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, pulls down alone
Nprecharge1 y1 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, precharge has the whole low phase
Nevaluate1_x y1 x1 f1 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, a fast evaluation keeps the output dip short
Nevaluate1_c f1 clk vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, a fast evaluation keeps the output dip short
Noutput1_p o1 y1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the q1 inverter
Noutput1_c o1 clk j1 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the q1 inverter
Noutput1_y j1 y1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the q1 inverter
Nq1_n q1 o1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the second flip-flop and the output buffer
Nq1_p q1 o1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the second flip-flop and the output buffer

* second flip-flop, d = q1 and s
Nsample2_q a2 q1 vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, charges x2 through the clocked device
Nsample2_s a2 s vdd vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, charges x2 through the clocked device
Nsample2_b x2 clk a2 vdd pmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, charges x2 through the clocked device
Nsample2_nq x2 q1 m2 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, two in series
Nsample2_ns m2 s vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, two in series
Nprecharge2 y2 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, precharge has the whole low phase
Nevaluate2_x y2 x2 f2 vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, a fast evaluation keeps the output dip short
Nevaluate2_c f2 clk vss vss nmos_lvt l=20n nfin=3 asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins, a fast evaluation keeps the output dip short
Noutput2_p o2 y2 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the first flip-flop and the select gate
Noutput2_c o2 clk j2 vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the first flip-flop and the select gate
Noutput2_y j2 y2 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, drives the first flip-flop and the select gate

* output, kept off the feedback path
Nbuffer_n qn q1 vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, taper of three
Nbuffer_p qn q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, taper of three
Nq_n q qn vss vss nmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7 ; 6 fins for both counters' clock inputs and 1 fF
Nq_p q qn vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7 ; 6 fins for both counters' clock inputs and 1 fF

* wire loads
Cw_mcb mcb vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_a1 a1 vss {0.15f*wire}
Cw_x1 x1 vss {0.15f*wire}
Cw_f1 f1 vss {0.15f*wire}
Cw_y1 y1 vss {0.15f*wire}
Cw_j1 j1 vss {0.15f*wire}
Cw_o1 o1 vss {0.15f*wire}
Cw_q1 q1 vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_f2 f2 vss {0.15f*wire}
Cw_y2 y2 vss {0.15f*wire}
Cw_j2 j2 vss {0.15f*wire}
Cw_o2 o2 vss {0.15f*wire}
Cw_qn qn vss {0.15f*wire}
.ends
