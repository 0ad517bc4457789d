regulator bench: vctrl sweep under the ring load, supply rejection and bandwidth

* the ring is a switching load, so each vctrl step is held for 6 ns and its figures
* are averaged over the last 3 ns of the step rather than taken from .dc. both
* transients start from zero (uic): an operating point of the whole deck with the
* ring in it does not converge reliably.

vdd vdd 0 {vdd}
ven ven 0 {vdd}
vsweep vctrl 0 pwl(0 0.20 12n 0.20 12.5n 0.25 18n 0.25 18.5n 0.30 24n 0.30 24.5n 0.35 30n 0.35
+ 30.5n 0.40 36n 0.40 36.5n 0.45 42n 0.45 42.5n 0.50 48n 0.50)

* regulator under test, bias from the bias cell
xbias vdd 0 vdd 0 0 ibias_cp ibias_ota vmid vcal bias
Ncp_diode ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; stands in for the pump's bias diode
xreg vdd 0 ven ibias_ota vctrl vreg regulator
vring vreg vring_sense 0
Rsplit vring_sense vring 1m

* ring in band 7 with the output buffer and prescaler after it
xring vring 0 vdd vdd vdd vdd n1 n2 n3 ring
xbuffer vdd 0 vring n1 n2 clk_out clk_div output_buffer
xprescaler vdd 0 clk_div vdd prescaled prescaler
Cload clk_out 0 {20f*cscale}
* consistent start for the ring: n1 low, n2 high, n3 low
.ic v(n1)=0 v(n2)=0.2 v(n3)=0

Cw_vctrl vctrl 0 {1f*wire}
Cw_vreg vreg 0 {1f*wire}
Cw_ibias_cp ibias_cp 0 {1f*wire}
Cw_ibias_ota ibias_ota 0 {1f*wire}
Cw_n1 n1 0 {1f*wire}
Cw_n2 n2 0 {1f*wire}
Cw_n3 n3 0 {1f*wire}
Cw_clk_out clk_out 0 {1f*wire}
Cw_clk_div clk_div 0 {1f*wire}
Cw_prescaled prescaled 0 {1f*wire}

* small-signal copies at vctrl = 0.20, 0.35 and 0.50 V, each loaded by the ring's
* dynamic resistance from the sweep: a 10 mV supply step at 20 ns and a 5 mV vctrl
* step at 45 ns give the transfers by Fourier transform in the post script
vdd_step020 vdd_step020 0 pwl(0 {vdd} 20n {vdd} 20.02n {vdd+0.01})
vctrl_step020 vctrl_step020 0 pwl(0 0.20 45n 0.20 45.02n 0.205)
xbias_step020 vdd_step020 0 vdd_step020 0 0 cp_step020 ota_step020 vmid_step020 vcal_step020 bias
Ncp_step020 cp_step020 cp_step020 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; stands in for the pump's bias diode
xreg_step020 vdd_step020 0 vdd_step020 ota_step020 vctrl_step020 vreg_step020 regulator
Rload_step020 vreg_step020 0 1k
Cw_vreg_step020 vreg_step020 0 {1f*wire}
Cw_ota_step020 ota_step020 0 {1f*wire}
Cw_cp_step020 cp_step020 0 {1f*wire}
Cw_vctrl_step020 vctrl_step020 0 {1f*wire}

vdd_step035 vdd_step035 0 pwl(0 {vdd} 20n {vdd} 20.02n {vdd+0.01})
vctrl_step035 vctrl_step035 0 pwl(0 0.35 45n 0.35 45.02n 0.355)
xbias_step035 vdd_step035 0 vdd_step035 0 0 cp_step035 ota_step035 vmid_step035 vcal_step035 bias
Ncp_step035 cp_step035 cp_step035 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; stands in for the pump's bias diode
xreg_step035 vdd_step035 0 vdd_step035 ota_step035 vctrl_step035 vreg_step035 regulator
Rload_step035 vreg_step035 0 1k
Cw_vreg_step035 vreg_step035 0 {1f*wire}
Cw_ota_step035 ota_step035 0 {1f*wire}
Cw_cp_step035 cp_step035 0 {1f*wire}
Cw_vctrl_step035 vctrl_step035 0 {1f*wire}

vdd_step050 vdd_step050 0 pwl(0 {vdd} 20n {vdd} 20.02n {vdd+0.01})
vctrl_step050 vctrl_step050 0 pwl(0 0.50 45n 0.50 45.02n 0.505)
xbias_step050 vdd_step050 0 vdd_step050 0 0 cp_step050 ota_step050 vmid_step050 vcal_step050 bias
Ncp_step050 cp_step050 cp_step050 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; stands in for the pump's bias diode
xreg_step050 vdd_step050 0 vdd_step050 ota_step050 vctrl_step050 vreg_step050 regulator
Rload_step050 vreg_step050 0 1k
Cw_vreg_step050 vreg_step050 0 {1f*wire}
Cw_ota_step050 ota_step050 0 {1f*wire}
Cw_cp_step050 cp_step050 0 {1f*wire}
Cw_vctrl_step050 vctrl_step050 0 {1f*wire}

.options method=trap
.control
set wr_singlescale
set wr_vecnames

* sweep
save v(vctrl) v(vreg) v(xreg.pass_mid) i(vring) @n.xreg.npass_b[vdssat]
tran 4p 48n 0 4p uic
* margin of the lower, saturated half of the stacked pass device
let vsd = v(xreg.pass_mid) - v(vreg)
let vdsat = @n.xreg.npass_b[vdssat]
let iring = i(vring)
wrdata sweep.txt v(vctrl) v(vreg) vsd vdsat iring

* dynamic resistance of the ring between neighbouring steps
linearize v(vreg) i(vring)
let v0 = mean(v(vreg)[2250,2999])
let v1 = mean(v(vreg)[3750,4499])
let v2 = mean(v(vreg)[5250,5999])
let v4 = mean(v(vreg)[8250,8999])
let v5 = mean(v(vreg)[9750,10499])
let v6 = mean(v(vreg)[11250,11999])
let i0 = mean(i(vring)[2250,2999])
let i1 = mean(i(vring)[3750,4499])
let i2 = mean(i(vring)[5250,5999])
let i4 = mean(i(vring)[8250,8999])
let i5 = mean(i(vring)[9750,10499])
let i6 = mean(i(vring)[11250,11999])
let rload_020 = (v1 - v0) / (i1 - i0)
let rload_035 = (v4 - v2) / (i4 - i2)
let rload_050 = (v6 - v5) / (i6 - i5)
echo ring dynamic resistance $&rload_020 $&rload_035 $&rload_050 ohm
alter rload_step020 = $&rload_020
alter rload_step035 = $&rload_035
alter rload_step050 = $&rload_050

* steps on the copies, ring and regulator under test switched off
alter ven dc = 0
alter rsplit = 1g
save v(vdd_step020) v(vctrl_step020) v(vreg_step020) v(vdd_step035) v(vctrl_step035) v(vreg_step035) v(vdd_step050) v(vctrl_step050) v(vreg_step050)
tran 20p 70n 0 20p uic
linearize
wrdata steps.txt v(vdd_step020) v(vctrl_step020) v(vreg_step020) v(vdd_step035) v(vctrl_step035) v(vreg_step035) v(vdd_step050) v(vctrl_step050) v(vreg_step050)
.endc
.end
