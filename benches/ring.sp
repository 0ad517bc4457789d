ring bench: every band across the control window, on clk_out

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vhalf half 0 {vdd/2}

* supplies measured apart
vsense_ring vdd vdd_ring 0
vsense_buffer vdd vdd_buffer 0

* stimulus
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
set wr_singlescale
set wr_vecnames
save v(clk_out) v(vreg) i(vsense_ring) i(vsense_buffer)
let value = @vhalf[dc]
set mid = $&value
let value = 2 * @vhalf[dc]
set full = $&value

* Each point is a run of its own. The sweep rises in vctrl, so the frequency
* just measured bounds the next one from below (flow, for the run length).
* The bound from above (fhigh, for a step of at most a 50th of a period)
* carries the last growth over, scaled to the next vctrl step and widened by
* 15%, since the gain only falls along the window (three times the last
* frequency at the first step, where there is no growth yet). A point whose step proves
* too coarse is run again. Steps are held to 5 ps even at the foot of the
* window, because longer ones let ngspice stall on a clk_out edge now and then.
set settle = 2n
set cycles = 5
set flow = 0.12e9
set fhigh = 1e9
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alter vband2 dc = $b2 * $full
      alter vband1 dc = $b1 * $full
      alter vband0 dc = $b0 * $full
      set index = 0
      foreach point 0.20 0.25 0.30 $mid 0.40 0.45 0.50
        alter vctrl dc = $point
        if $index = 1
          let value = 3 * $flow
          set fhigh = $&value
        end
        if $index > 1
          let value = $flow * exp(1.15 * ln($flow / $fprev) * ($point - $vlast) / $dvlast)
          set fhigh = $&value
        end
        set done = 0
        repeat 3
          if $done = 0
            let tstep = 1 / (50 * $fhigh)
            if tstep > 5p
              let tstep = 5p
            end
            let tstop = $settle + $cycles / $flow
            tran $&tstep $&tstop 0 $&tstep
            meas tran ta when v(clk_out)=$mid rise=1 td=$settle
            meas tran tb when v(clk_out)=$mid rise=2 td=$settle
            let value = 1 / (tb - ta)
            if value * tstep < 0.02
              set done = 1
              set fmeas = $&value
              wrdata ring_b{$b2}{$b1}{$b0}_p{$index}.txt v(clk_out) v(vreg) i(vsense_ring) i(vsense_buffer)
            else
              let value = 1.2 * value
              set fhigh = $&value
            end
            destroy all
          end
        end
        set fprev = $flow
        set flow = $fmeas
        if $index = 0
          set flow_band = $flow
        else
          let value = $point - $vlast
          set dvlast = $&value
        end
        set vlast = $point
        let value = $index + 1
        set index = $&value
      end
      let value = 1.3 * $flow_band
      set fhigh = $&value
      set flow = $flow_band
    end
  end
end
.endc
.end
