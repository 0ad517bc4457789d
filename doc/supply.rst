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

Each point runs three transients from one operating point: no step, a 10 mV step up and a 10 mV
step down, each with a 20 ps edge at 2 ns, to 81.2 ns. The time step is a 50th of the point's
period (at most 5 ps). The time error of each rising clk_out edge is its distance from the same edge
of the run without the step. Taking it against that run, rather than against the edges before the
step, cancels the ring's own drift after its start (see the design failures), which at ss lasts
beyond 100 ns.

The slowest pole in the path from vdd to the ring is the regulator's bias filter (Cfilter, 5 pF
times cscale, on its 10 µA diode in weak inversion). The bias cell's current follows vdd, and the
filtered change reaches vreg through the amplifier's unequal pair with the sign opposite to the
pass device's own. Its time constant is about 25 ns at ss and 105 °C, against 2.6 ns for the output
buffer's ac coupling there. Scaled by the diode's current, the temperature and cscale, it is about
14 ns at tt and 9 ns at ff (estimated, not simulated). A one-off run of the step deck of commit
5e395b4 at ss, band 6 at the 5.0 GHz lock point (vctrl 0.3527 V), to 150 ns after a 10 mV step,
made by a script that is not kept in the project, gave the ring's shift fitted over 5 ns windows
and a filter node (ibias_ota) that settles with 24 ns:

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

The shift reverses its sign and settles with about 25 ns. Every figure is therefore fitted from
75 ns after the step on, three time constants at ss, where the shift reads about 6% short of its
value at 145 ns. The buffer's delay change settles within 12 ns (−1.20 ps for +10 mV there).

* The settled shift is the slope s of a least-squares line through the time error of the edges
  from 75 ns after the step to the end of the run, as Δf/f = −s/(1 + s).
* The fast-step time error (R-8) is what remains after the settled slope times the time since the
  step is removed from every later edge, taken at its largest over the 8.5 ns after the step. It
  builds up over about 2 ns after the step and then stays, as the phase gained while vreg
  recovers.

supply.df_max_pct (row supply_step) is the largest settled shift of clk_out of both steps at the
three points, and supply.fast_step_ps (row supply_fast_step) the largest time error. The bench also
prints each point's band, vctrl, frequency, both shifts and time error, and vmid. It also prints
two sensitivities at the 5.0 GHz point: df_rel_per_v, the settled fractional frequency change of
the ring node n1 (cut at the middle of its swing, falling) per volt of vdd, and
buffer_delay_ps_per_v, the settled change of the delay from n1 to a rising clk_out, per volt of
vdd, which is the difference of the two nodes' fitted lines in the middle of the fitted span. Both
are taken from the steps up and down. The model bench runs the same deck with the divider on
clk_div for its own sensitivities (document Phase-domain model, Supply-induced jitter).

Results
-------

Schematic, wire loads at 1, from ``signoff sim signoff/pll.toml supply --corner tt -j 1`` and
``--corner ss`` at commit 015f959, on a machine shared with a clean-clone CI. ff and the doubled
wire loads were not run with these steps. The columns before give the same runs at commit ee1b732,
whose steps ran to 10.5 ns and fitted the shift 5.5 to 8.5 ns after the step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - tt, ee1b732
     - ss, ee1b732
   * - 2.5 GHz point: band, vctrl (V), frequency (GHz)
     - 0, 0.358, 2.499
     - 2, 0.331, 2.497
     - 0, 0.358, 2.499
     - 2, 0.331, 2.498
   * - settled shift, +10 mV and −10 mV (%)
     - −0.0293, +0.0338
     - −0.0171, +0.0212
     - −0.0086, +0.0102
     - +0.0017, +0.0097
   * - fast-step time error (ps)
     - 8.96
     - 14.50
     - 7.11
     - 13.55
   * - 5.0 GHz point: band, vctrl (V), frequency (GHz)
     - 5, 0.356, 4.995
     - 6, 0.353, 4.991
     - 5, 0.356, 4.994
     - 6, 0.353, 4.994
   * - settled shift, +10 mV and −10 mV (%)
     - −0.0330, +0.0337
     - −0.0163, +0.0165
     - −0.0124, +0.0063
     - −0.0014, +0.0014
   * - fast-step time error (ps)
     - 8.73
     - 11.90
     - 6.84
     - 10.71
   * - vmid + 100 mV: band, vctrl (V), frequency (GHz)
     - 5, 0.450, 6.281
     - 6, 0.430, 5.964
     - 5, 0.450, 6.280
     - 6, 0.430, 5.967
   * - settled shift, +10 mV and −10 mV (%)
     - −0.0329, +0.0340
     - −0.0288, +0.0302
     - −0.0170, +0.0178
     - −0.0160, +0.0173
   * - fast-step time error (ps)
     - 5.47
     - 8.15
     - 4.12
     - 7.08
   * - supply.df_max_pct, limit 0.1
     - 0.0340
     - 0.0302
     - 0.0178
     - 0.0173
   * - supply.fast_step_ps, limit 10
     - 8.96
     - 14.50
     - 7.11
     - 13.55
   * - df_rel_per_v at 5.0 GHz (1/V)
     - −0.0335
     - −0.0164
     - −0.0094 (clk_out)
     - −0.0014 (clk_out)
   * - buffer_delay_ps_per_v at 5.0 GHz (ps/V)
     - −87
     - −124
     - −103
     - −156
   * - CPU time (s)
     - 635.8
     - 584.2
     - 111.2
     - 97.8

Row supply_step is met at both corners, with the least margin at tt (0.034%). Once settled, the
shift is two to twelve times its earlier reading and has the same sign at every point: a rising supply
slows the ring. Row supply_fast_step is met at tt and missed at ss with 14.50 ps, so it stands in
signoff/pending. The fast step first speeds the ring up, because vreg follows the step for a few
hundred picoseconds before the regulator pulls it back. Removing the settled slope instead of the
one read 5.5 to 8.5 ns after the step adds about 1 to 2 ps to the time error over the 8.5 ns span.
At the 2.5 GHz point at tt the settled shifts of clk_out and n1 differ by up to 0.003%, which
is the resolution of the fit over the ten edges of the last 4.2 ns there.
