.subckt output_buffer vdd vss vreg n1 n2 clk_out clk_div

* The ring nodes swing only to vreg, so each path is ac-coupled and its first
* inverter is biased at its own switching point by a replica. Any input swing
* then crosses the threshold at the waveform's mean, from vreg = 0.2 V upwards.

* switching point replica
Nref_p vm vm vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; same p/n ratio as the first inverters
Nref_n vm vm vss vss nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; same p/n ratio as the first inverters

* clk_out path
Cc_out n1 xo {10f*cscale}
Rb_out vm xo {200k*rscale}
Nxo_p ao xo vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins keep the coupling loss small
Nxo_n ao xo vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins keep the coupling loss small
Nbo_p bo ao vdd vdd pmos_lvt l=20n nfin=6 asej=6e-15 adej=6e-15 psej=3.94e-7 pdej=3.94e-7 ; taper of about 3, p a little wider for the slow corner
Nbo_n bo ao vss vss nmos_lvt l=20n nfin=5 asej=5e-15 adej=5e-15 psej=3.4e-7 pdej=3.4e-7 ; taper of about 3
Nout_p clk_out bo vdd vdd pmos_lvt l=20n nfin=20 asej=2e-14 adej=2e-14 psej=1.15e-6 pdej=1.15e-6 ; 20:16 holds the duty cycle within 2% at ss and ff
Nout_n clk_out bo vss vss nmos_lvt l=20n nfin=16 asej=1.6e-14 adej=1.6e-14 psej=9.34e-7 pdej=9.34e-7 ; 20 fF tile clock in about 20 ps

* clk_div path
* Its bias sits 25 mV under the first inverter's threshold, so clk_div rests
* low while the ring is stopped and the prescaler never sees a mid-rail clock.
* Its duty cycle is about 45% across the window.
Nrd_p vd vd vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1:2 p/n sets the 25 mV offset
Nrd_n vd vd vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 1:2 p/n sets the 25 mV offset
Cc_div n2 xd {10f*cscale}
Rb_div vd xd {200k*rscale}
Nxd_p ad xd vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; matches the clk_out path's first stage
Nxd_n ad xd vss vss nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; matches the clk_out path's first stage
Ndiv_p clk_div ad vdd vdd pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; prescaler clock gates, a few fF
Ndiv_n clk_div ad vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; prescaler clock gates, a few fF

Cw_vm vm vss {0.15f*wire}
Cw_vd vd vss {0.15f*wire}
Cw_xo xo vss {0.15f*wire}
Cw_ao ao vss {0.15f*wire}
Cw_bo bo vss {0.15f*wire}
Cw_xd xd vss {0.15f*wire}
Cw_ad ad vss {0.15f*wire}
.ends
