divider on transistors: input edges per div_clk period for N = 10 to 20 at 2 and 7 GHz

.param frequency=2e9 modulus=20
.param period={1/frequency}
.param level_p={floor(modulus/3)} level_s={modulus-3*floor(modulus/3)}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock driver with 20 ps edges
vclock clock_source 0 pulse(0 {vdd} {period/2} 20p 20p {period/2-20p} {period})
Nclock_n1 clock_mid clock_source 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 4 fins, first driver stage
Nclock_p1 clock_mid clock_source vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 4 fins, first driver stage
Nclock_n2 clk clock_mid 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 8 fins, edges near what the output buffer gives
Nclock_p2 clk clock_mid vdrv vdrv pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 8 fins, edges near what the output buffer gives

* division code, N = 3P + S
vp2 p2_source 0 {vdd*floor(level_p/4)}
vp1 p1_source 0 {vdd*(floor(level_p/2)-2*floor(level_p/4))}
vp0 p0_source 0 {vdd*(level_p-2*floor(level_p/2))}
vs1 s1_source 0 {vdd*floor(level_s/2)}
vs0 s0_source 0 {vdd*(level_s-2*floor(level_s/2))}
Np2_n1 p2_mid p2_source 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np2_p1 p2_mid p2_source vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np2_n2 p2 p2_mid 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np2_p2 p2 p2_mid vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np1_n1 p1_mid p1_source 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np1_p1 p1_mid p1_source vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np1_n2 p1 p1_mid 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np1_p2 p1 p1_mid vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np0_n1 p0_mid p0_source 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np0_p1 p0_mid p0_source vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np0_n2 p0 p0_mid 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Np0_p2 p0 p0_mid vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns1_n1 s1_mid s1_source 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns1_p1 s1_mid s1_source vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns1_n2 s1 s1_mid 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns1_p2 s1 s1_mid vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns0_n1 s0_mid s0_source 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns0_p1 s0_mid s0_source vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns0_n2 s0 s0_mid 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code
Ns0_p2 s0 s0_mid vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7 ; 1 fin, static code

.include circuits/divider.sp
xdivider vdd 0 clk p2 p1 p0 s1 s0 div_clk divider
Cw_clk clk 0 {1f*wire}
Cw_div_clk div_clk 0 {1f*wire}

* phase detector input as the load of div_clk
Ndiv_n div_clk_b div_clk 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, about one pfd input
Ndiv_p div_clk_b div_clk vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, about one pfd input

* Every run starts one prescaler cycle before a terminal count (program count 2,
* swallow count 0, prescaler state 00 with q low). The first div_clk edge then
* comes on the first input edge, so no input cycles are spent on start-up.
.ic v(xdivider.xprescaler.o1)={vdd} v(xdivider.xprescaler.o2)={vdd} v(xdivider.xprescaler.y1)={vdd}
+ v(xdivider.xprescaler.y2)={vdd} v(xdivider.xprescaler.q1)=0 v(xdivider.xprescaler.qn)={vdd} v(xdivider.q)=0
+ v(xdivider.xprogram.c2)=0 v(xdivider.xprogram.c1)={vdd} v(xdivider.xprogram.c0)=0 v(xdivider.xprogram.ld)=0
+ v(xdivider.xprogram.c2b)={vdd} v(xdivider.xprogram.c1b)=0 v(xdivider.xprogram.c0b)={vdd} v(xdivider.xprogram.ldb)={vdd}
+ v(xdivider.xprogram.f2_y)={vdd} v(xdivider.xprogram.f1_y)={vdd} v(xdivider.xprogram.f0_y)={vdd} v(xdivider.xprogram.fl_y)={vdd}
+ v(xdivider.load)=0 v(xdivider.xprogram.divb)={vdd} v(div_clk)=0
+ v(xdivider.xswallow.t1)=0 v(xdivider.xswallow.t0)=0 v(xdivider.xswallow.t1b)={vdd} v(xdivider.xswallow.t0b)={vdd}
+ v(xdivider.xswallow.f1_y)={vdd} v(xdivider.xswallow.f0_y)={vdd} v(xdivider.mc)=0

* The step is held to 5 ps at 2 GHz too, because with 10 ps steps ngspice stops on a
* too-small step just after the clock source's corners at ff. rshunt gives the
* dynamic nodes a path to ground of 1 Tohm, which draws far less than leakage.
.options method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
foreach frequency 2e9 7e9
  foreach modulus 10 11 12 13 14 15 16 17 18 19 20
    alterparam frequency = $frequency
    alterparam modulus = $modulus
    reset
    let stop = (2*$modulus + 3)/$frequency
    let step = 1/$frequency/50
    if step > 5p
      let step = 5p
    end
    tran $&step $&stop 0 $&step uic
    wrdata divide_{$modulus}_{$frequency}.txt v(clk) v(div_clk) v(vdd)
  end
end
.endc
.end
