regulator bench: vctrl sweep under the ring load, supply rejection and bandwidth

vdd vdd 0 {vdd}
vsweep vctrl 0 pwl(0 0.20 6n 0.20 6.5n 0.25 12n 0.25 12.5n 0.30 18n 0.30 18.5n 0.35 24n 0.35
+ 24.5n 0.40 30n 0.40 30.5n 0.45 36n 0.45 36.5n 0.50 42n 0.50)

* regulator under test, bias from the bias cell
xbias vdd 0 vdd 0 ibias_cp ibias_ota vmid vcal bias
Ncp_diode ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; stands in for the pump's bias diode
xreg vdd 0 vdd ibias_ota vctrl vreg regulator
vring vreg vring_sense 0
Rsplit vring_sense vring 1m

* ring in band 7, its heaviest load, with the output buffer and prescaler after it
xring vring 0 vdd vdd vdd vdd n1 n2 n3 ring
xbuffer vdd 0 vring n1 n2 clk_out clk_div output_buffer
xprescaler vdd 0 clk_div vdd prescaled prescaler
Cload clk_out 0 {20f*cscale}
Cw_n1 n1 0 {1f*wire}
Cw_n2 n2 0 {1f*wire}
Cw_n3 n3 0 {1f*wire}
Cw_clk_out clk_out 0 {1f*wire}
Cw_clk_div clk_div 0 {1f*wire}
Cw_prescaled prescaled 0 {1f*wire}
* consistent start for the ring: n1 low, n2 high at the first vreg, n3 low
.ic v(n1)=0 v(n2)=0.2 v(n3)=0

Cw_vctrl vctrl 0 {1f*wire}
Cw_vreg vreg 0 {1f*wire}
Cw_ibias_cp ibias_cp 0 {1f*wire}
Cw_ibias_ota ibias_ota 0 {1f*wire}

* small-signal copies: the ring is replaced by its measured large-signal
* resistance, since an oscillating load has no operating point for .ac
vdd_ps vdd_ps 0 {vdd} ac 1
vctrl_ps vctrl_ps 0 {vdd/2}
xbias_ps vdd_ps 0 vdd_ps 0 ibias_cp_ps ibias_ota_ps vmid_ps vcal_ps bias
Ncp_diode_ps ibias_cp_ps ibias_cp_ps 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; stands in for the pump's bias diode
xreg_ps vdd_ps 0 vdd_ps ibias_ota_ps vctrl_ps vreg_ps regulator
Rload_ps vreg_ps 0 170
Cw_vreg_ps vreg_ps 0 {1f*wire}
Cw_ibias_ota_ps ibias_ota_ps 0 {1f*wire}

vdd_bw vdd_bw 0 {vdd}
vctrl_bw vctrl_bw 0 {vdd/2} ac 1
xbias_bw vdd_bw 0 vdd_bw 0 ibias_cp_bw ibias_ota_bw vmid_bw vcal_bw bias
Ncp_diode_bw ibias_cp_bw ibias_cp_bw 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; stands in for the pump's bias diode
xreg_bw vdd_bw 0 vdd_bw ibias_ota_bw vctrl_bw vreg_bw regulator
Rload_bw vreg_bw 0 170
Cw_vreg_bw vreg_bw 0 {1f*wire}
Cw_ibias_ota_bw ibias_ota_bw 0 {1f*wire}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(vctrl) v(vreg) v(vdd) i(vring) @n.xreg.npass[vdssat] v(vreg_ps) v(vreg_bw)
tran 4p 42n 0 4p
let vsd = v(vdd) - v(vreg)
let vdsat = @n.xreg.npass[vdssat]
let iring = i(vring)
wrdata sweep.txt v(vctrl) v(vreg) vsd vdsat iring

* ring load for the small-signal copies, averaged over the last 3 ns of the
* 0.20, 0.35 and 0.50 V steps
linearize v(vreg) i(vring)
let rload_020 = mean(v(vreg)[750,1499]) / mean(i(vring)[750,1499])
let rload_035 = mean(v(vreg)[5250,5999]) / mean(i(vring)[5250,5999])
let rload_050 = mean(v(vreg)[9750,10499]) / mean(i(vring)[9750,10499])
echo ring load $&rload_020 $&rload_035 $&rload_050 ohm

* the ring is split off for .ac, since an oscillator has no usable operating point
alter rsplit = 1g

alter rload_ps = $&rload_020
alter rload_bw = $&rload_020
alter vctrl_ps dc = 0.20
alter vctrl_bw dc = 0.20
ac dec 20 1k 100g
let psrr = db(v(vreg_ps))
let gain = db(v(vreg_bw))
wrdata ac_0.20.txt psrr gain

setplot tran2
alter rload_ps = $&rload_035
alter rload_bw = $&rload_035
alter vctrl_ps dc = 0.35
alter vctrl_bw dc = 0.35
ac dec 20 1k 100g
let psrr = db(v(vreg_ps))
let gain = db(v(vreg_bw))
wrdata ac_0.35.txt psrr gain

setplot tran2
alter rload_ps = $&rload_050
alter rload_bw = $&rload_050
alter vctrl_ps dc = 0.50
alter vctrl_bw dc = 0.50
ac dec 20 1k 100g
let psrr = db(v(vreg_ps))
let gain = db(v(vreg_bw))
wrdata ac_0.50.txt psrr gain
.endc
.end
