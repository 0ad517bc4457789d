prescaler at 6.25 GHz in both modes, loaded by the swallow and program counters

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock driver, 160 ps period with 20 ps edges
vclock clock_source 0 pulse(0 {vdd} 80p 20p 20p 60p 160p)
Nclock_n1 clock_mid clock_source 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 4 fins, first driver stage
Nclock_p1 clock_mid clock_source vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7 ; 4 fins, first driver stage
Nclock_n2 clk clock_mid 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 8 fins, edges near what the output buffer gives
Nclock_p2 clk clock_mid vdrv vdrv pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7 ; 8 fins, edges near what the output buffer gives

* mode driver, set by alter between the runs
vmode mode_source 0 {vdd}
Nmode_n1 mode_mid mode_source 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins
Nmode_p1 mode_mid mode_source vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins
Nmode_n2 mc mode_mid 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, like the swallow counter's output
Nmode_p2 mc mode_mid vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7 ; 2 fins, like the swallow counter's output

* prescaler and its real load, counting P = 6, S = 2 so that every counter stage toggles
xprescaler vdd 0 clk mc q prescaler
xswallow vdd 0 q load vdrv 0 mc_unused swallow_counter
xprogram vdd 0 q vdrv vdrv 0 load div_clk program_counter

Cw_clk clk 0 {1f*wire}
Cw_mc mc 0 {1f*wire}
Cw_q q 0 {1f*wire}
Cw_load load 0 {1f*wire}
Cw_mc_unused mc_unused 0 {1f*wire}
Cw_div_clk div_clk 0 {1f*wire}

* Each run starts with every node at 0 V, because the prescaler must leave any
* power-up state by itself. The first three output periods are not judged.
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 3.2p 24n 0 3.2p uic
wrdata divide4.txt v(clk) v(q) v(mc) v(vdd)

alter vmode dc = 0
tran 3.2p 18n 0 3.2p uic
wrdata divide3.txt v(clk) v(q) v(mc) v(vdd)
shell python3 $ROOT/benches/ngspice_cpu.py cpu.txt
.endc
.end
