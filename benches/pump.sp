pump bench: pfd driving the charge pump into a held vctrl

* held-current runs send a single edge on one input
.param period=4n start=1n pulses=1000 skew=0 refon=1 divon=1 c2=0 c1=1 c0=1 enable=1 vdelta=0

* drivers on their own supply
vdrv vdrv 0 {vdd}
vrefsrc refsrc 0 pulse(0 {refon*vdd} {start} 20p 20p {period/2-20p} {period} {pulses})
vdivsrc divsrc 0 pulse(0 {divon*vdd} {start+skew} 20p 20p {min(0.6n, period/2)} {period} {pulses})
Nrd1p refa refsrc vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nrd1n refa refsrc 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nrd2p ref refa vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nrd2n ref refa 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Ndd1p diva divsrc vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndd1n diva divsrc 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndd2p div diva vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Ndd2n div diva 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7

* controls
vdd vdd 0 {vdd}
vicp2 icp2 0 {c2*vdd}
vicp1 icp1 0 {c1*vdd}
vicp0 icp0 0 {c0*vdd}
ven en 0 {enable*vdd}
vhold vctrl 0 {vdd/2+vdelta}

* bias cell with preset low; ibias_ota ends in a diode like the regulator's
xbias vdd 0 vdd 0 0 ibias ibias_ota vmid vcal bias
Nota ibias_ota ibias_ota 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7

xpfd vdd 0 ref div up upb dn dnb pfd
xcp vdd 0 up upb dn dnb ibias icp2 icp1 icp0 en vctrl charge_pump

Cw_ref ref 0 {1f*wire}
Cw_div div 0 {1f*wire}
Cw_up up 0 {1f*wire}
Cw_upb upb 0 {1f*wire}
Cw_dn dn 0 {1f*wire}
Cw_dnb dnb 0 {1f*wire}
Cw_ibias ibias 0 {1f*wire}
Cw_ibias_ota ibias_ota 0 {1f*wire}
Cw_vctrl vctrl 0 {1f*wire}

* Start with both flops cleared. Left alone, the operating point leaves them half set and
* the first steps can fail.
.ic v(xpfd.uq)=0 v(xpfd.dq)=0

.options method=trap

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply

* held currents: one edge on one input, none on the other
alterparam period=1n
alterparam start=0.3n
alterparam pulses=1
foreach code 0 3 7
  if $code = 0
    alterparam c2=0
    alterparam c1=0
    alterparam c0=0
  end
  if $code = 3
    alterparam c2=0
    alterparam c1=1
    alterparam c0=1
  end
  if $code = 7
    alterparam c2=1
    alterparam c1=1
    alterparam c0=1
  end
  set points = ( 0 1 2 3 )
  if $code = 3
    set points = ( 3 )
  end
  foreach point $points
    if $point = 0
      let delta = 0.20 - $supply/2
    end
    if $point = 1
      let delta = 0.35 - $supply/2
    end
    if $point = 2
      let delta = 0.50 - $supply/2
    end
    if $point = 3
      let delta = 0
    end
    alterparam vdelta = $&delta
    alterparam refon=1
    alterparam divon=0
    reset
    tran 2p 2n 0 10p
    wrdata up{$code}_{$point}.txt v(up) v(dn) i(vhold)
    alterparam refon=0
    alterparam divon=1
    reset
    tran 2p 2n 0 10p
    wrdata dn{$code}_{$point}.txt v(up) v(dn) i(vhold)
  end
end

* net charge per cycle against skew, code 3 at mid-rail
alterparam period=4n
alterparam start=1n
alterparam pulses=1000
alterparam c2=0
alterparam c1=1
alterparam c0=1
alterparam vdelta=0
alterparam refon=1
alterparam divon=1
foreach step 0 1 2
  let shift = ($step - 1) * 5p
  alterparam skew = $&shift
  reset
  tran 1p 11.5n 0 4p
  wrdata skew{$step}.txt v(ref) v(div) v(up) v(dn) i(vhold)
end

* leakage with the pump disabled; the switch gates are held off whatever the pfd holds
alterparam enable=0
reset
dc vhold 0.2 0.5 0.15
wrdata off.txt v(vctrl) i(vhold)
.endc

.end
