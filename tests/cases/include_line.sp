* an include inside a cell
.subckt case_inverter a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins to match the nmos
Nn y a vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins for 1 fF
.ends

.subckt good_cell vdd vss a y
.include ../../circuits/ring.sp
xfirst a mid vdd vss case_inverter
R1 mid filtered {4k*rscale}
C1 filtered vss {20f * cscale}
Np1 y filtered stack vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 2 stacked for rout
Np2 stack filtered vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 2 stacked for rout
Nn1 y filtered vss vss nmos_slvt l=20n nfin=3
+ asej=3e-15 adej=3e-15 psej=2.32e-7 pdej=2.32e-7 ; 3 fins to balance the stack
Cw_mid mid vss {0.15f*wire}
Cw_filtered filtered vss {0.15f*wire}
Cw_stack stack vss {0.15f*wire}
.ends
