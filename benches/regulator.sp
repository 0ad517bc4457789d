regulator bench: vctrl sweep under the ring load

* the ring is a switching load, so each vctrl step is held for 6 ns and its figures
* are averaged over the last 3 ns of the step rather than taken from .dc. the
* steps and the noise run on copies in a deck of their own (benches/regulator.py).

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

.control
set wr_singlescale
set wr_vecnames

* sweep
save v(vctrl) v(vreg) v(xreg.pass_mid) i(vring) @n.xreg.npass_b[vdssat]
tran 4p 48n 0 4p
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
.endc
.end
