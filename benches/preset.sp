preset bench: vctrl and C1 preset to vmid and to vcal on either side of it

vdd vdd 0 {vdd}
vdd_cal vdd_cal 0 {vdd}
vdd_low vdd_low 0 {vdd}
vdrv vdrv 0 {vdd}

* preset driver, 16 ns wide at the filter pin
vpulse preset_in 0 pulse(0 {vdd} 2n 20p 20p 15.98n 100n)
Ndrv1_p preset_b preset_in vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndrv1_n preset_b preset_in 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndrv2_p preset preset_b vdrv vdrv pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; drives three filters and three bias cells
Ndrv2_n preset preset_b 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; drives three filters and three bias cells

* preset to vmid
xbias vdd 0 vdd preset 0 ibias_cp ibias_ota vmid vcal bias
xfilter vdd 0 vctrl preset 0 vmid vcal loop_filter
Nota_diode ibias_ota ibias_ota 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=4.39e-7 pdej=4.39e-7 ; regulator bias diode
* pump disabled during the preset, largest code
xpump vdd 0 0 vdd 0 vdd ibias_cp vdd vdd vdd 0 vctrl charge_pump

* preset to vcal above vmid
xbias_cal vdd_cal 0 vdd_cal preset 0 ibias_cp_cal ibias_ota_cal vmid_cal vcal_cal bias
xfilter_cal vdd_cal 0 vctrl_cal preset vdd_cal vmid_cal vcal_cal loop_filter
Nota_diode_cal ibias_ota_cal ibias_ota_cal 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=4.39e-7 pdej=4.39e-7 ; regulator bias diode
xpump_cal vdd_cal 0 0 vdd_cal 0 vdd_cal ibias_cp_cal vdd_cal vdd_cal vdd_cal 0 vctrl_cal charge_pump

* preset to vcal below vmid
xbias_low vdd_low 0 vdd_low preset vdd_low ibias_cp_low ibias_ota_low vmid_low vcal_low bias
xfilter_low vdd_low 0 vctrl_low preset vdd_low vmid_low vcal_low loop_filter
Nota_diode_low ibias_ota_low ibias_ota_low 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=4.39e-7 pdej=4.39e-7 ; regulator bias diode
xpump_low vdd_low 0 0 vdd_low 0 vdd_low ibias_cp_low vdd_low vdd_low vdd_low 0 vctrl_low charge_pump

Cw_preset preset 0 {1f*wire}
Cw_vctrl vctrl 0 {1f*wire}
Cw_vmid vmid 0 {1f*wire}
Cw_vcal vcal 0 {1f*wire}
Cw_ibias_cp ibias_cp 0 {1f*wire}
Cw_ibias_ota ibias_ota 0 {1f*wire}
Cw_vctrl_cal vctrl_cal 0 {1f*wire}
Cw_vmid_cal vmid_cal 0 {1f*wire}
Cw_vcal_cal vcal_cal 0 {1f*wire}
Cw_ibias_cp_cal ibias_cp_cal 0 {1f*wire}
Cw_ibias_ota_cal ibias_ota_cal 0 {1f*wire}
Cw_vctrl_low vctrl_low 0 {1f*wire}
Cw_vmid_low vmid_low 0 {1f*wire}
Cw_vcal_low vcal_low 0 {1f*wire}
Cw_ibias_cp_low ibias_cp_low 0 {1f*wire}
Cw_ibias_ota_low ibias_ota_low 0 {1f*wire}

* each filter starts about 100 mV from its preset target
.ic v(vctrl)={vdd/2+0.1} v(xfilter.nzero)={vdd/2+0.1}
.ic v(vctrl_cal)={vdd/2-0.05} v(xfilter_cal.nzero)={vdd/2-0.05}
.ic v(vctrl_low)={vdd/2+0.05} v(xfilter_low.nzero)={vdd/2+0.05}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(preset) v(vctrl) v(xfilter.nzero) v(vmid) v(vctrl_cal) v(xfilter_cal.nzero) v(vcal_cal)
+ v(vctrl_low) v(xfilter_low.nzero) v(vmid_low) v(vcal_low) i(vdd)
tran 5p 38.5n 0 10p
let nzero = v(xfilter.nzero)
let nzero_cal = v(xfilter_cal.nzero)
let nzero_low = v(xfilter_low.nzero)
let idd = -i(vdd)
wrdata preset.txt v(vdd) v(preset) v(vctrl) nzero v(vmid) v(vctrl_cal) nzero_cal v(vcal_cal)
+ v(vctrl_low) nzero_low v(vmid_low) v(vcal_low) idd
shell python3 $ROOT/benches/ngspice_cpu.py cpu.txt
.endc
.end
