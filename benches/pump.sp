pump bench: pfd driving the charge pump into a held vctrl

* Held runs send one ref edge, then two div edges: up is held, the second div edge leaves dn
* held. en0 = 0 starts with en low and toggles it around the held phases.
.param period=4n start=1n pulses=1000 skew=0 divstart=1.7n divperiod=0.3n divpulses=2 divon=1
.param c2=0 c1=1 c0=1 vdelta=0 en0=1 enrise=0.6n enfall=6.7n enrise2=7.4n

* drivers on their own supply
vdrv vdrv 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} {start} 20p 20p {period/2-20p} {period} {pulses})
vdivsrc divsrc 0 pulse(0 {divon*vdd} {divstart+skew} 20p 20p {min(0.6n, divperiod/2)} {divperiod} {divpulses})
vensrc ensrc 0 pwl(0 {en0*vdd} {enrise} {en0*vdd} {enrise+20p} {vdd} {enfall} {vdd} {enfall+20p} {en0*vdd}
+ {enrise2} {en0*vdd} {enrise2+20p} {vdd})
Nrd1p refa refsrc vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nrd1n refa refsrc 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nrd2p ref refa vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nrd2n ref refa 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Ndd1p diva divsrc vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndd1n diva divsrc 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndd2p div diva vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Ndd2n div diva 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Ned1p ena ensrc vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ned1n ena ensrc 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ned2p en ena vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ned2n en ena 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7

* controls
vdd vdd 0 {vdd}
vicp2 icp2 0 {c2*vdd}
vicp1 icp1 0 {c1*vdd}
vicp0 icp0 0 {c0*vdd}
vhold vctrl 0 {vdd/2+vdelta}

* bias cell with preset low; ibias_ota ends in a diode like the regulator's
xbias vdd 0 vdd 0 0 ibias ibias_ota vmid vcal bias
Nota ibias_ota ibias_ota 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7

xpfd vdd 0 ref div up upb dn dnb inwin pfd
xcp vdd 0 up upb dn dnb ibias icp2 icp1 icp0 en vctrl charge_pump

Cw_ref ref 0 {1f*wire}
Cw_div div 0 {1f*wire}
Cw_en en 0 {1f*wire}
Cw_up up 0 {1f*wire}
Cw_upb upb 0 {1f*wire}
Cw_dn dn 0 {1f*wire}
Cw_dnb dnb 0 {1f*wire}
Cw_ibias ibias 0 {1f*wire}
Cw_ibias_ota ibias_ota 0 {1f*wire}
Cw_vctrl vctrl 0 {1f*wire}
Cw_inwin inwin 0 {1f*wire}

* inwin into a flop-sized input
Ninwin_p inwin_q inwin vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ninwin_n inwin_q inwin 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

* temperature sensor, read back to prove that each window run took its temperature
isense 0 sense 1u
Nsense sense sense 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7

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

* held currents, up then dn: runs 0 to 7 are the codes at mid-rail, runs 8 to 11 codes 0
* and 7 at 0.20 and 0.50 V
alterparam period=1n
alterparam start=0.3n
alterparam pulses=1
foreach run 0 1 2 3 4 5 6 7 8 9 10 11
  if $run < 8
    let bits = $run
    let delta = 0
  end
  if $run >= 8
    let bits = 7 * floor(($run - 8) / 2)
    let delta = 0.20 - $supply/2 + 0.30 * ($run - 2 * floor($run / 2))
  end
  let b2 = floor(bits / 4)
  let b1 = floor(bits / 2) - 2 * b2
  let b0 = bits - 2 * floor(bits / 2)
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  alterparam vdelta = $&delta
  reset
  tran 1p 3.3n 0 10p
  wrdata held{$run}.txt v(up) v(dn) v(en) i(vhold)
end

* en toggled low and high around each held phase, end codes at mid-rail
alterparam vdelta=0
alterparam en0=0
alterparam divstart=6.8n
foreach code 0 7
  let bit = $code / 7
  alterparam c2 = $&bit
  alterparam c1 = $&bit
  alterparam c0 = $&bit
  reset
  tran 1p 13.6n 0 10p
  wrdata settle{$code}.txt v(up) v(dn) v(en) i(vhold)
end

* net charge per cycle against skew, code 3 at mid-rail
alterparam en0=1
alterparam period=4n
alterparam start=1n
alterparam pulses=1000
alterparam divstart=1n
alterparam divperiod=4n
alterparam divpulses=1000
alterparam c2=0
alterparam c1=1
alterparam c0=1
foreach step 0 1 2
  let shift = ($step - 1) * 5p
  alterparam skew = $&shift
  reset
  * 10 ps stopped ngspice on a too-small step at ref's first edge at ff with the stacked pump
  tran 1p 11.5n 0 5p
  wrdata skew{$step}.txt v(ref) v(div) v(up) v(dn) i(vhold)
end

* leakage with the pump disabled; the switch gates are held off whatever the pfd holds
alterparam en0=0
reset
dc vhold 0.2 0.5 0.15
wrdata off.txt v(vctrl) i(vhold)

* lock window: div runs 2 ps a cycle slower than a 1 ns ref, so the skew climbs from
* -26 to +26 ps in 27 cycles. Each temperature overrides the corner's own, so these
* runs come last.
alterparam en0=1
alterparam period=1n
alterparam start=1n
alterparam divstart=1n
alterparam skew=-26p
alterparam divperiod=1.002n
foreach temperature 0 105
  reset
  option temp = $temperature
  tran 1p 28n 0 5p
  wrdata window{$temperature}.txt v(ref) v(div) v(inwin) v(sense)
end

shell python3 $ROOT/benches/ngspice_cpu.py cpu.txt
.endc

.end
