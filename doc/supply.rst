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
2. Each kept band is measured at vdd/2 ± 40 mV, each point in a transient of its own, 4 ns from its
   operating point, and a parabola in ln f through the three points gives the lock vctrl.
3. vmid is the bias cell's output with preset asserted, from its operating point. The third point
   is vmid + 100 mV, the highest lock vctrl that the search accepts, in the band of the 5.0 GHz
   point. That band runs above 5.0 GHz there, since the row concerns the regulated ring's supply
   sensitivity at that vctrl rather than a level.

A lock point whose reference run lands more than 3% from its level fails the bench.

Steps
-----

Each point runs three transients from one operating point: no step, a 10 mV step up and a 10 mV
step down, each with a 20 ps edge at 3 ns, to 11.5 ns. The time step is a 50th of the point's
period (at most 5 ps). The time error of each rising clk_out edge is its distance from the same edge
of the run without the step. Taking it against that run, rather than against the edges before the
step, cancels the ring's own drift after its start (see the design failures).

* The settled shift is the slope s of a least-squares line through the time error over the last
  3 ns of the run (5.5 to 8.5 ns after the step), as Δf/f = −s/(1 + s). At ss, band 6 at vmid, a
  40 ns run showed that the slope in that window still reads about 10% above its value 35 ns
  after the step, so the figure errs high.
* The fast-step time error (R-8) is what remains after the line's slope times the time since the
  step is removed from every later edge, taken at its largest over the 8.5 ns after the step. It
  builds up over about 2 ns after the step and then stays, as the phase gained while vreg
  recovers.

supply.df_max_pct (row supply_step) is the largest settled shift of both steps at the three points,
and supply.fast_step_ps (row supply_fast_step) the largest time error. The bench also prints each
point's band, vctrl, frequency, both shifts and time error, and vmid. It also prints two
sensitivities at the 5.0 GHz point: df_rel_per_v, the settled fractional frequency change per volt
of vdd, and buffer_delay_ps_per_v, the settled change of the delay from the ring node n1 (cut at
the middle of its swing, falling) to a rising clk_out, per volt of vdd, which is the difference of
the two nodes' settled time errors. Both are taken from the steps up and down.

Results
-------

Schematic, wire loads at 1, from ``signoff sim signoff/pll.toml supply`` at each corner, run at
commit 43cf4dc. A run at ss with every wire load doubled (``-D wire=2``, commit 3f07d9b) gave 0.071%
and 21.0 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - 2.5 GHz point: band, vctrl (V), frequency (GHz)
     - 1, 0.352, 2.496
     - 2, 0.325, 2.495
     - 0, 0.333, 2.501
   * - settled shift, +10 mV and −10 mV (%)
     - −0.029, +0.028
     - −0.059, +0.062
     - −0.008, +0.010
   * - fast-step time error (ps)
     - 15.6
     - 21.2
     - 13.8
   * - 5.0 GHz point: band, vctrl (V), frequency (GHz)
     - 6, 0.336, 4.997
     - 6, 0.333, 4.991
     - 4, 0.371, 4.995
   * - settled shift, +10 mV and −10 mV (%)
     - −0.022, +0.018
     - −0.043, +0.045
     - −0.019, +0.017
   * - fast-step time error (ps)
     - 15.8
     - 18.6
     - 10.1
   * - vmid + 100 mV: band, vctrl (V), frequency (GHz)
     - 6, 0.450, 6.987
     - 6, 0.430, 6.302
     - 4, 0.469, 6.518
   * - settled shift, +10 mV and −10 mV (%)
     - −0.034, +0.036
     - −0.071, +0.076
     - −0.030, +0.032
   * - fast-step time error (ps)
     - 8.7
     - 12.1
     - 6.3
   * - supply.df_max_pct, limit 0.1
     - 0.036
     - 0.076
     - 0.032
   * - supply.fast_step_ps, limit 10
     - 15.8
     - 21.2
     - 13.8
   * - df_rel_per_v at 5.0 GHz (1/V)
     - −0.020
     - −0.044
     - −0.018
   * - buffer_delay_ps_per_v at 5.0 GHz (ps/V)
     - −114
     - −170
     - −60
   * - CPU time (s)
     - 95
     - 96
     - 108

Row supply_step is met at every corner, with the least margin at vmid + 100 mV at ss. Row
supply_fast_step was missed at every corner in these runs. In runs pll-w1 and pll-w2 at commit
6307d77 (schematic) it is met at tt and ff with 7.1 and 7.5 ps and missed at ss with 13.4 ps, and
13.9 ps with every wire load doubled, so it stands in signoff/pending. A rising supply slows the
ring once it has settled, while the fast step first speeds it up, because vreg follows the step for
a few hundred picoseconds before the regulator pulls it back.

Sensitivities for the model
---------------------------

The supply-jitter figure of the model (row supply_jitter) adds the ring's path through the loop
and the output buffer's path, as given in the document Phase-domain model, section Supply-induced
jitter. The model bench does not read this bench's figures, since benches share no results. It
runs this bench's step deck and measurements itself, at three lock points taken from its own band
table: level 0's (2.5 GHz), level 10's (5.0 GHz) and vmid + 100 mV in level 10's band. Each point
has two runs, with the supply held and with the 10 mV step up, which is cheaper than the three
runs here. The model takes each sensitivity at its largest size over the three points, with its
sign.

Schematic, wire loads at 1, from ``signoff sim -j 1 signoff/pll.toml model --corner tt`` and
``--corner ss`` at commit 3c3caf8:

.. list-table::
   :header-rows: 1

   * - Point
     - tt: band, vctrl (V), GHz
     - tt: df/f (1/V), buffer (ps/V)
     - ss: band, vctrl (V), GHz
     - ss: df/f (1/V), buffer (ps/V)
   * - 2.5 GHz
     - 0, 0.358, 2.496
     - −0.0066, −110
     - 2, 0.334, 2.524
     - −0.0057, −197
   * - 5.0 GHz
     - 5, 0.356, 4.992
     - −0.0108, −115
     - 6, 0.353, 4.995
     - +0.0006, −145
   * - vmid + 100 mV
     - 5, 0.450, 6.279
     - −0.0158, −87
     - 6, 0.430, 5.967
     - −0.0155, −137
   * - largest
     -
     - −0.0158, −115
     -
     - −0.0155, −197

With these the model gives supply_jitter_pp_ps = 6.21 ps at tt (3.91 ps through the loop and
2.30 ps in the buffer) and 7.19 ps at ss (3.24 ps and 3.95 ps). The three points took 55.8
CPU-seconds at tt and 48.9 at ss. The model bench's lock-point run no longer carries a supply step,
which shortens it by a third.

Supply sine
-----------

``make supply-sine`` runs the 10 mV 1 MHz supply sine at ss on transistors, outside CI, through
``signoff sim benches/supply_sine.toml supply_sine --corner ss``. It finds the 5.0 GHz lock point as
the step bench does, starts the sine at 20 ns and runs one whole cycle of it. A mean, a straight
drift and a sine and cosine at 1 MHz are fitted to the frequency of every clk_out period. The run
prints the peak fractional frequency deviation (fm_peak_pct), its in-phase and quadrature parts per
volt against the supply sine (fm_in_phase_rel_per_v, fm_quadrature_rel_per_v), their phase, and the
peak time error that the deviation would cause with the loop open (time_error_peak_ps).

The sine was run once, at commit 8387b0f (schematic, ss, wire loads at 1), and took 730 CPU-seconds,
706 of them in the 1.02 µs transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 5.0 GHz point
   * - lock point: band, vctrl (V), mean frequency (GHz)
     - 6, 0.333, 4.987
   * - peak frequency deviation for 10 mV at 1 MHz (%)
     - 0.041
   * - in-phase and quadrature parts (1/V)
     - −0.040 and +0.011
   * - phase against the supply sine (degrees)
     - 165
   * - peak time error with the loop open (ps)
     - 66

The in-phase part, −0.040 per volt, agrees with the settled step at the same corner and lock point
(−0.044 per volt, which errs about 10% high as noted above), so the 1 MHz response can be taken from
the settled step, as the budget assumes. The deviation is 0.041% against the 0.046% that the 15 ps
supply line of the jitter budget allows.
