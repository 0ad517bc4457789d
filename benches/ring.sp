ring bench: every band across the control window, on clk_out

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* supplies measured apart
vsense_ring vdd vdd_ring 0
vsense_buffer vdd vdd_buffer 0

* stimulus, replaced by the bench script for each run
vctrl vctrl 0 0.2

* band code through two inverters each
vband2 band2_in 0 0
vband1 band1_in 0 0
vband0 band0_in 0 0
Nd2a_p band2_mid band2_in vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd2a_n band2_mid band2_in 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd2b_p band2 band2_mid vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd2b_n band2 band2_mid 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd1a_p band1_mid band1_in vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd1a_n band1_mid band1_in 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd1b_p band1 band1_mid vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd1b_n band1 band1_mid 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd0a_p band0_mid band0_in vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd0a_n band0_mid band0_in 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd0b_p band0 band0_mid vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nd0b_n band0 band0_mid 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7

* blocks under test
xbias vdd 0 vdd 0 0 ibias_cp ibias_ota vmid vcal bias
Ncp_diode ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; stands in for the pump's bias diode
xregulator vdd_ring 0 vdd ibias_ota vctrl vreg regulator
xring vreg 0 vdd_ring band2 band1 band0 n1 n2 n3 ring
xbuffer vdd_buffer 0 vreg n1 n2 clk_out clk_div output_buffer

* loads: tile clock and the prescaler in divide-by-4
Ctile clk_out 0 {20f*cscale}
xprescaler vdd 0 clk_div vdd q prescaler

* The operating point leaves the ring balanced at its metastable point with the
* coupling capacitors of the buffer at their mean, so a small charge kick on n3,
* which the buffer does not see, starts it without a duty-cycle transient.
ikick 0 n3 pulse(0 100u 20p 5p 5p 20p 1)

* wires between blocks
Cw_vctrl vctrl 0 {1f*wire}
Cw_vreg vreg 0 {1f*wire}
Cw_n1 n1 0 {1f*wire}
Cw_n2 n2 0 {1f*wire}
Cw_n3 n3 0 {1f*wire}
Cw_band2 band2 0 {1f*wire}
Cw_band1 band1 0 {1f*wire}
Cw_band0 band0 0 {1f*wire}
Cw_clk_out clk_out 0 {1f*wire}
Cw_clk_div clk_div 0 {1f*wire}
Cw_q q 0 {1f*wire}
Cw_ibias_cp ibias_cp 0 {1f*wire}
Cw_ibias_ota ibias_ota 0 {1f*wire}
Cw_vmid vmid 0 {1f*wire}
Cw_vcal vcal 0 {1f*wire}

* rshunt gives the floating nodes (bank plates behind open switches, the
* prescaler's dynamic nodes) a path at DC; without it the operating point
* diverges at 0 C.
.options method=trap rshunt=1e9
.control
save v(clk_out) v(vreg) i(vsense_ring) i(vsense_buffer)
.endc
.end
