Supply sensitivity
==================

The ring runs from vreg, which the regulator derives from vctrl, so a change of the tile's supply
(vdd) reaches clk_out only through the regulator's rejection, the band switches (whose gates are
driven from vdd), the output buffer and the bias cell. The supply bench (benches/supply.py, bench
supply) measures that path on transistors with the blocks as they sit in the loop: bias, regulator,
ring, and output buffer with its 20 fF tile clock on clk_out and the prescaler on clk_div. The band
code comes through two inverters on the same supply, as the controller's register would drive it.
vctrl is held by the bench, as the loop filter holds it over a few nanoseconds.

Lock points
-----------

The bench finds its own lock points at each corner, so that it follows any change of the band
table.

1. A first transient runs band 0, the slowest, alone for 3.5 ns at vctrl = vdd/2. A second steps
   the band code from 0 to 7, and counts clk_out over a window of three band-0 periods (at least
   1 ns) at the end of each band's hold, which keeps 0.5 ns before its window. The band nearest each level
   on a log scale is kept for 2.5 and for 5.0 GHz, or the next nearest where the first would lock
   outside the control window.
2. Each kept band is measured at vdd/2 ± 40 mV, each point in a transient of its own, 3 ns from its
   operating point and counted over the last 1.2 ns, and a parabola in ln f through the three points
   gives the lock vctrl.
3. vmid is the bias cell's output with preset asserted, from its operating point. The third point
   is vmid + 100 mV, the highest lock vctrl that the search accepts, in the band of the 5.0 GHz
   point. That band runs above 5.0 GHz there, since the row concerns the regulated ring's supply
   sensitivity at that vctrl rather than a level.

A lock point whose reference run lands more than 3% from its level fails the bench.

Steps
-----

Each point runs five transients in one deck, each from its own operating point. The time step is a
50th of the point's period (at most 5 ps).

.. list-table::
   :header-rows: 1

   * - Run
     - Supply
     - Length (ns)
   * - reference
     - vdd
     - 24
   * - step up and step down
     - vdd, stepped by +10 mV or −10 mV with a 20 ps edge at 2 ns
     - 11
   * - held up and held down
     - vdd + 10 mV or vdd − 10 mV from the operating point on
     - 24

The slowest pole in the path from vdd to the ring is the regulator's bias filter (Cfilter, 5 pF
times cscale, on its 10 µA diode in weak inversion). The bias cell's current follows vdd, and the
filtered change reaches vreg through the amplifier's unequal pair with the sign opposite to the
pass device's own. Its time constant is about 25 ns at ss and 105 °C, against 2.6 ns for the output
buffer's ac coupling there, and about 14 ns at tt and 9 ns at ff (scaled by the diode's current, the
temperature and cscale, estimated and not simulated). A step's settled response can only be read
about three time constants after the step. The settled response is the response of a ring that
runs at the other supply, so the settled figures are taken from the held runs, whose operating
point already holds the filter at its settled level.

After any start from its operating point the ring still drifts, by about 0.05% between 10 and
30 ns (design failures, Start-up drift of the ring). Each held run is therefore compared with the
reference run, which starts in the same way, over the same window, so that the drift cancels. The
window runs from 8 ns to the end of the run at 24 ns, after the buffer's ac coupling has settled
from the start.

* The settled shift of clk_out and of n1 (cut at the middle of its swing, falling): each reference
  edge in the window is paired with the nearest edge of the held run, and the slope s of a
  least-squares line through their distances gives Δf/f = −s/(1 + s). A line through every edge,
  rather than a count between the first and last edge, averages out the sawtooth of up to 0.1 ps
  that the linear interpolation between time steps leaves on clk_out's edges as they slide along
  the time grid.
* The buffer's delay change: the mean delay from each falling n1 edge in the window to the rising
  clk_out edge that it leads to, in the held run less that in the reference run.
* The fast-step time error (R-8): the time error of each rising clk_out edge of a step run is its
  distance from the same edge of the reference run. The phase that the held run's settled shift of
  clk_out builds since the step is removed from every edge of the 8.5 ns after the step, and the
  largest remainder, with its sign, is the time error. It builds up over about 2 ns after the step
  and then stays, as the phase gained while vreg recovers. Taking it against the reference run,
  rather than against the edges before the step, cancels the ring's start-up drift.

supply.df_max_pct (row supply_step) is the largest settled shift of clk_out of both directions at
the three points, and supply.fast_step_ps (row supply_fast_step) the largest time error. The bench
also prints each point's band, vctrl, frequency (reference run, over the window), both shifts and
time errors, and vmid, and in its log the buffer's delay changes. It prints two sensitivities at
the 5.0 GHz point, both from the held runs up and down: df_rel_per_v, the settled shift of n1 per
volt of vdd, and buffer_delay_ps_per_v, the buffer's delay change per volt of vdd. The model bench
runs the reference and the held-up run with the divider on clk_div for its own sensitivities
(document Phase-domain model, Supply-induced jitter).

Settling of the steps
---------------------

Until commit e814b6e the steps ran to 81.2 ns and every settled figure was the slope of a line
fitted to the step run's time error from 75 ns after the step on. A one-off run of the step deck of
commit 5e395b4 at ss, band 6 at the 5.0 GHz lock point (vctrl 0.3527 V), to 150 ns after a 10 mV
step, made by a script that is not kept in the project, gave the ring's shift fitted over 5 ns
windows and a filter node (ibias_ota) that settles with 24 ns:

.. list-table::
   :header-rows: 1

   * - Window after the step (ns)
     - 2 to 7
     - 7 to 12
     - 12 to 17
     - 37 to 42
     - 77 to 82
     - 97 to 102
     - 142 to 147
   * - n1 shift for +10 mV (%)
     - +0.0082
     - +0.0005
     - −0.0028
     - −0.0117
     - −0.0160
     - −0.0166
     - −0.0170

The shift reverses its sign and settles with about 25 ns, so the fit from 75 ns read it about 6%
short at ss. The held runs read the settled value itself. Two one-off checks, made by scripts that
are not kept in the project, compare the two methods (schematic):

* At tt, band 5 at the 5.0 GHz lock point (vctrl 0.3561 V), the step deck of commit e814b6e was run
  to 81.2 ns with its supply held at vdd, vdd + 10 mV and vdd − 10 mV. The shift of the held runs
  read the same in every window, so the ring's start-up drift cancels against the reference run:

  .. list-table::
     :header-rows: 1

     * - Window (ns)
       - 8 to 24
       - 24 to 40
       - 40 to 60
       - 60 to 81
     * - n1 shift, +10 mV and −10 mV (%)
       - −0.03345, +0.03427
       - −0.03347, +0.03427
       - −0.03349, +0.03427
       - −0.03349, +0.03429
     * - clk_out shift, +10 mV and −10 mV (%)
       - −0.03353, +0.03427
       - −0.03355, +0.03438
       - −0.03349, +0.03429
       - −0.03353, +0.03423

* At ss, the step deck of commit dfa69ca at the 2.5 and 5.0 GHz lock points was run with the steps
  and the reference to 150 ns, and the step runs' shift of n1 fitted over windows after the step.
  From 118 ns after the step on it agrees with the held runs of the bench to about 1%. Over the
  window from 75 ns on, which the bench fitted until commit e814b6e, it reads 5 to 8% short of them:

  .. list-table::
     :header-rows: 1

     * - n1 shift, +10 mV and −10 mV (%)
       - 2.5 GHz point
       - 5.0 GHz point
     * - held runs, 8 to 24 ns (bench at commit dfa69ca)
       - −0.0184, +0.0202
       - −0.0171, +0.0183
     * - step runs, 118 to 148 ns after the step
       - −0.0183, +0.0200
       - −0.0169, +0.0181
     * - step runs, 75 to 79.2 ns after the step
       - −0.0172, +0.0188
       - −0.0160, +0.0169

Results
-------

Schematic, wire loads at 1. The columns after are ``signoff sim signoff/pll.toml supply --corner tt
-j 1 --out build/signoff/after_supply_tt`` and the same with ``--corner ss`` and ``--corner ff``
(each with its own --out folder) at commit dfa69ca. The column before is ``signoff sim
signoff/pll.toml supply --corner tt -j 1 --out build/signoff/before_supply`` at commit e814b6e, whose
steps ran to 81.2 ns and fitted every settled figure from 75 ns after the step on. The last column is
the same fit at ss at commit 015f959, on a machine shared with a clean-clone CI. The run before at
tt started on an idle machine and ended beside two or three other simulations. The runs after
shared it with three to six, which inflates their CPU time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, e814b6e
     - ss, 015f959
   * - 2.5 GHz point: band, vctrl (V), frequency (GHz)
     - 0, 0.358, 2.499
     - 2, 0.331, 2.497
     - 0, 0.288, 2.504
     - 0, 0.358, 2.499
     - 2, 0.331, 2.497
   * - settled shift, +10 mV and −10 mV (%)
     - −0.0327, +0.0332
     - −0.0184, +0.0202
     - −0.0272, +0.0274
     - −0.0293, +0.0338
     - −0.0171, +0.0212
   * - fast-step time error (ps)
     - 8.90
     - 14.42
     - 9.56
     - 8.96
     - 14.50
   * - 5.0 GHz point: band, vctrl (V), frequency (GHz)
     - 5, 0.356, 4.994
     - 6, 0.353, 4.991
     - 3, 0.371, 4.995
     - 5, 0.356, 4.995
     - 6, 0.353, 4.991
   * - settled shift, +10 mV and −10 mV (%)
     - −0.0336, +0.0341
     - −0.0170, +0.0183
     - −0.0266, +0.0275
     - −0.0330, +0.0337
     - −0.0163, +0.0165
   * - fast-step time error (ps)
     - 8.77
     - 12.03
     - 5.55
     - 8.73
     - 11.90
   * - vmid + 100 mV: band, vctrl (V), frequency (GHz)
     - 5, 0.450, 6.280
     - 6, 0.430, 5.964
     - 3, 0.469, 6.191
     - 5, 0.450, 6.281
     - 6, 0.430, 5.964
   * - settled shift, +10 mV and −10 mV (%)
     - −0.0332, +0.0343
     - −0.0296, +0.0310
     - −0.0249, +0.0256
     - −0.0329, +0.0340
     - −0.0288, +0.0302
   * - fast-step time error (ps)
     - 5.48
     - 8.22
     - 3.55
     - 5.47
     - 8.15
   * - supply.df_max_pct, limit 0.1
     - 0.0343
     - 0.0310
     - 0.0275
     - 0.0340
     - 0.0302
   * - supply.fast_step_ps, limit 10
     - 8.90
     - 14.42
     - 9.56
     - 8.96
     - 14.50
   * - df_rel_per_v at 5.0 GHz (1/V)
     - −0.0339
     - −0.0177
     - −0.0270
     - −0.0335
     - −0.0164
   * - buffer_delay_ps_per_v at 5.0 GHz (ps/V)
     - −83.8
     - −122.9
     - −54.2
     - −86.6
     - −124
   * - CPU time of the steps at the three points (s)
     - 219.6
     - 212.0
     - 258.7
     - 533.6
     - not recorded
   * - CPU time (s)
     - 248.7
     - 244.2
     - 288.7
     - 557.4
     - 584.2

Rows supply_step and supply_fast_step keep their verdicts. supply_step is met at every corner, with
the least margin at tt (0.034%), and a rising supply slows the ring at every point. The fast step
first speeds the ring up, because vreg follows the step for a few hundred picoseconds before the
regulator pulls it back. supply_fast_step is met at tt and ff, at ff with 0.44 ps to spare, and
missed at ss with 14.42 ps, so it stands in signoff/pending.

Against the fit from 75 ns, the time errors moved by 1.1% or less, because the change of the
removed shift builds at most 0.3 ps over the 8.5 ns span. The settled shifts moved by 0.7 to 2% at
tt, where the bias filter's 14 ns had left about 0.5% unsettled, and by −5 to +11% at ss, where
its 25 ns left about 5%. On top of that settling, a line through the ten clk_out edges of the last
4.2 ns at the 2.5 GHz point scattered by up to 0.003%, from the interpolation's sawtooth on the
edges. At tt the 2.5 GHz point's step up read −0.0293% on clk_out and
−0.0321% on n1 in the run before (−0.0320% on both when the same runs are fitted from 58 ns after
the step), and reads −0.0327 and −0.0325% now. At ss the largest moves are the 5.0 GHz point's step
down (+0.0165 to +0.0183%) and the 2.5 GHz point's step up (−0.0171 to −0.0184%), which the step
runs to 150 ns read as +0.0181 and −0.0183% (Settling of the steps). The buffer's
delay change is now the mean over the window's edges and moved by 3% at tt, where the run before
gives −0.812 and +0.866 ps at the 5.0 GHz point as the mean over its edges from 58 ns on, against
−0.813 and +0.862 ps now. The frequencies are now counted from 8 to 24 ns of the reference run,
where the ring's start-up drift leaves them about 0.02% below the count from the step to 81 ns.
