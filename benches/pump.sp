pump bench: pfd driving the charge pump into a held vctrl

* Held runs send one ref edge, then two div edges: up is held, the second div edge leaves dn
* held. en0 = 0 starts with en low and toggles it around the held phases.
.param period=4n start=1n pulses=1000 skew=0 divstart=1.7n divperiod=0.3n divpulses=2 divon=1
.param c2=0 c1=1 c0=1 vdelta=0 en0=1 enrise=0.6n enfall=6.7n enrise2=7.4n
.param windelay=1

* drivers on their own supply
vdrv vdrv 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} {start} 20p 20p {period/2-20p} {period} {pulses})
vdivsrc divsrc divwin pulse(0 {divon*vdd} {divstart+skew} 20p 20p {min(0.6n, divperiod/2)} {divperiod} {divpulses})
vensrc ensrc 0 pwl(0 {en0*vdd} {enrise} {en0*vdd} {enrise+20p} {vdd} {enfall} {vdd} {enfall+20p} {en0*vdd}
+ {enrise2} {en0*vdd} {enrise2+20p} {vdd})
* The window runs step div's skew cycle by cycle, the signs alternating: 0, then 8 and 10 ps
* on the approach, 12 to 20 ps in 0.5 ps steps across the edges, and 24 ps beyond them.
* Elsewhere its start lies far past the end of every run, so it stays at 0 V and adds no
* breakpoint to the other runs.
vdivwin divwin 0 pwl(0 0
+ 1.0000n 0 1.0200n {vdd} 3.0000n {vdd} 3.0200n 0
+ 5.0080n 0 5.0280n {vdd} 7.0080n {vdd} 7.0280n 0
+ 8.9920n 0 9.0120n {vdd} 10.9920n {vdd} 11.0120n 0
+ 13.0100n 0 13.0300n {vdd} 15.0100n {vdd} 15.0300n 0
+ 16.9900n 0 17.0100n {vdd} 18.9900n {vdd} 19.0100n 0
+ 21.0120n 0 21.0320n {vdd} 23.0120n {vdd} 23.0320n 0
+ 24.9880n 0 25.0080n {vdd} 26.9880n {vdd} 27.0080n 0
+ 29.0125n 0 29.0325n {vdd} 31.0125n {vdd} 31.0325n 0
+ 32.9875n 0 33.0075n {vdd} 34.9875n {vdd} 35.0075n 0
+ 37.0130n 0 37.0330n {vdd} 39.0130n {vdd} 39.0330n 0
+ 40.9870n 0 41.0070n {vdd} 42.9870n {vdd} 43.0070n 0
+ 45.0135n 0 45.0335n {vdd} 47.0135n {vdd} 47.0335n 0
+ 48.9865n 0 49.0065n {vdd} 50.9865n {vdd} 51.0065n 0
+ 53.0140n 0 53.0340n {vdd} 55.0140n {vdd} 55.0340n 0
+ 56.9860n 0 57.0060n {vdd} 58.9860n {vdd} 59.0060n 0
+ 61.0145n 0 61.0345n {vdd} 63.0145n {vdd} 63.0345n 0
+ 64.9855n 0 65.0055n {vdd} 66.9855n {vdd} 67.0055n 0
+ 69.0150n 0 69.0350n {vdd} 71.0150n {vdd} 71.0350n 0
+ 72.9850n 0 73.0050n {vdd} 74.9850n {vdd} 75.0050n 0
+ 77.0155n 0 77.0355n {vdd} 79.0155n {vdd} 79.0355n 0
+ 80.9845n 0 81.0045n {vdd} 82.9845n {vdd} 83.0045n 0
+ 85.0160n 0 85.0360n {vdd} 87.0160n {vdd} 87.0360n 0
+ 88.9840n 0 89.0040n {vdd} 90.9840n {vdd} 91.0040n 0
+ 93.0165n 0 93.0365n {vdd} 95.0165n {vdd} 95.0365n 0
+ 96.9835n 0 97.0035n {vdd} 98.9835n {vdd} 99.0035n 0
+ 101.0170n 0 101.0370n {vdd} 103.0170n {vdd} 103.0370n 0
+ 104.9830n 0 105.0030n {vdd} 106.9830n {vdd} 107.0030n 0
+ 109.0175n 0 109.0375n {vdd} 111.0175n {vdd} 111.0375n 0
+ 112.9825n 0 113.0025n {vdd} 114.9825n {vdd} 115.0025n 0
+ 117.0180n 0 117.0380n {vdd} 119.0180n {vdd} 119.0380n 0
+ 120.9820n 0 121.0020n {vdd} 122.9820n {vdd} 123.0020n 0
+ 125.0185n 0 125.0385n {vdd} 127.0185n {vdd} 127.0385n 0
+ 128.9815n 0 129.0015n {vdd} 130.9815n {vdd} 131.0015n 0
+ 133.0190n 0 133.0390n {vdd} 135.0190n {vdd} 135.0390n 0
+ 136.9810n 0 137.0010n {vdd} 138.9810n {vdd} 139.0010n 0
+ 141.0195n 0 141.0395n {vdd} 143.0195n {vdd} 143.0395n 0
+ 144.9805n 0 145.0005n {vdd} 146.9805n {vdd} 147.0005n 0
+ 149.0200n 0 149.0400n {vdd} 151.0200n {vdd} 151.0400n 0
+ 152.9800n 0 153.0000n {vdd} 154.9800n {vdd} 155.0000n 0
+ 157.0240n 0 157.0440n {vdd} 159.0240n {vdd} 159.0440n 0
+ 160.9760n 0 160.9960n {vdd} 162.9760n {vdd} 162.9960n 0
+ td={windelay})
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

* only what the post script reads, since every run's plot stays in memory
.save v(vdd) v(ref) v(div) v(en) v(up) v(dn) v(inwin) v(sense) v(vctrl) i(vhold)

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
  tran 1p 3.3n 0 5p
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

* lock window at the loop's 4 ns reference. vctrl stays on the held source: a series resistor
* to open it for the loop filter moved the leakage figure and stopped a skew run at ff. Each
* temperature overrides the corner's own, so these runs come last.
alterparam en0=1
alterparam period=4n
alterparam start=1n
alterparam divon=0
alterparam windelay=0
foreach temperature 0 105
  reset
  option temp = $temperature
  tran 1p 164.5n 0 5p
  wrdata window{$temperature}.txt v(ref) v(div) v(inwin) v(sense) v(vctrl)
end

shell python3 $ROOT/benches/ngspice_cpu.py cpu.txt
.endc

.end
