Phase-domain model
==================

The model in model/ judges the rows that transistor runs cannot reach in CI time: bandwidth, phase
margin, random and supply-induced jitter, relock and calibration coverage. It is written as its
equations in Python with NumPy and SciPy, and reads only the parameter dict that the model bench
measures from the block benches at one corner in the same run. Every figure it gives is a model
figure. The jitter figures are estimates from simulated device noise and sensitivities, since
ngspice has no periodic noise analysis.

Parameters
----------

The dict is checked in full before anything is computed. A missing, non-finite or wrongly shaped
entry raises ParameterError with the entry's name, and no default stands in for a measurement.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Entry
     - Use
   * - band_table at 0 and 105 °C
     - clk_out frequency of each band against vctrl, at least 7 rising points spanning the control
       window. ln f is interpolated by a monotone cubic, so K = (1/f) df/dvctrl is continuous.
       Outside the measured span ln f continues with its end slope.
   * - vmid_v, vcal_high_v, vcal_low_v
     - preset levels for the counts of the search
   * - pump
     - up and down current of every code. Icp is their mean. settle_up_s and settle_down_s give
       each current's rise after en as 1 − exp(−t·ln 20/t95).
   * - filter, rscale, cscale
     - R1, C1 and C2 at the corner, and the factors that scale them
   * - regulator
     - vreg/vctrl, normalised to its value at the lowest measured frequency, since the band table
       is already taken against vctrl. It must reach at least half the reference frequency.
   * - delays, pfd_overlap_s
     - PFD and divider delays, and the overlap of up and dn at reset
   * - preset_residual_v
     - largest offset of vctrl or C1 left by a 16 ns preset from 100 mV
   * - supply
     - the ring's settled fractional frequency change per volt of vdd (df_rel_per_v), the largest
       in size over three lock points with its sign, and the delay changes per volt from n1 to
       clk_out (buffer_delay_s_per_v) and to div_clk (divider_delay_s_per_v), with their signs,
       both from the point where they differ most. All three are required.
   * - noise (ss only)
     - one-sided PSDs at 2.5 and 5.0 GHz: free-running ring phase, vreg voltage, pump current
   * - calibration_temp_c (optional)
     - 0 or 105 to count uncovered levels for one calibration temperature only

Loop transfer
-------------

The open-loop gain at a lock point is

.. math::

   G(s) = \frac{I_{cp} K f_{ref}}{s} Z(s) \frac{H_{reg}(s)}{H_{reg}(0)}
          e^{-s (T/2 + \tau_{pfd} + \tau_{div})},
   \qquad
   Z(s) = \frac{1 + s R_1 C_1}{s (C_1 + C_2)(1 + s R_1 C_1 C_2 / (C_1 + C_2))}

with K = (1/f) df/dvctrl at the lock vctrl, T the reference period and f_ref = 1/T. The divider
ratio cancels because K is fractional. The PFD's sampling is taken as the exact delay of half a
reference period, e^(−sT/2), not a Padé form. The closed-loop transfer is H = G/(1 + G) and the
error transfer E = 1 − H = 1/(1 + G).

Bandwidth is the unity-gain crossover of the open loop, the lowest frequency at which \|G\| falls
through one. Phase margin is 180° plus the phase of G there, summed from its terms and checked
against the angle of the complex gain.

Every level is judged at every combination of these conditions:

* calibration at 0 °C or 105 °C, with the band and code that the search keeps there;
* operation at 0 °C or 105 °C, with K at that band's lock vctrl on the table at the running
  temperature;
* R1, C1 and C2 at 0.85 and 1.15 times their nominal values (the corner's values divided by
  rscale or cscale), with Icp following 1/R because the bias sets it through a resistor;
* every pump code that a counting error of −1, 0 or +1 edge on each of the three counts gives.

bw_min_mhz, bw_max_mhz and pm_min_deg are the extremes over all of them. A band that cannot lock
inside the window at the running temperature is left out here and counted by the coverage.

Calibration coverage
--------------------

The search rule of the sequencer (model/search.py) runs on counts made from the band table at the
calibration temperature: each band at vmid, vcal_high and vcal_low, counted over 1024 reference
cycles at N = 10. It runs 27 times, once for each combination of −1, 0 and +1 edge on the three
counts, with the same error on every band. A level is uncovered when any run refuses it, or when
any band kept by a run locks outside the window less a guard at 0 °C or at 105 °C. The lock vctrl
is interpolated on the measured table in log frequency.

The guard is 10 mV. The table is measured at the corner's nominal supply and at points 50 mV
apart, so the lock point can differ from the interpolated one. Over the supply's ±5% the ring may
move by up to 0.35% (the supply_step limit), about 2 mV at 2 per volt, and the interpolation adds
about 1 mV. The rest is left for the ring's device mismatch, which the nominal table does not hold.

uncovered_levels counts the levels for calibration at calibration_temp_c when it is given, and
otherwise the worse of the two calibration temperatures.

The runs that signoff adds for the row calibration_coverage measure less than a whole table, and
judge exactly as on one. Every band is counted at vcal_low, vmid and vcal_high at the calibration
temperature. The bands that any of the 27 runs keeps are then measured at the same three points at
the other end. A lock point between vcal_low and vcal_high lies inside the guard whatever the rest
of the curve, and the monotone cubic near a window end rests only on the three points nearest that
end, so a band is measured out to a window end only where a level kept on it lies beyond vcal at
that temperature.

Noise
-----

Each source reaches the output phase through the loop. With s = j2πf, Kv = K·f_out and G_reg the
regulator's DC gain, the one-sided output phase PSDs are:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Output phase PSD
   * - ring
     - S_ring · \|E\|², the ring's free-running phase noise
   * - regulator
     - S_vreg · \|2π Kv / (G_reg s)\|² · \|E\|²
   * - R1
     - 4kT·R1 · \|C1 / (C1 + C2 + s R1 C1 C2)\|² · \|H_reg/H_reg(0)\|² · \|2π Kv / s\|² · \|E\|², at
       the corner's temperature
   * - pump
     - S_i · \|Z\|² · \|H_reg/H_reg(0)\|² · \|2π Kv / s\|² · \|E\|²

The reference is taken as noiseless. The loop is the one of the noise entry (band, vctrl and
code as measured) with the corner's passives. The measured PSDs are interpolated as power laws
between their points. The variance is the integral of the summed PSD from 10 kHz to 100 MHz, and
the rms jitter is σ_φ/(2π f_out), given in all and for each source. plot_phase_noise in
model/noise.py draws L(f) = S_φ/2 of each source.

Supply-induced jitter
---------------------

A supply sine of amplitude v_s = 10 mV at f_s = 1 MHz reaches clk_out by three paths. The ring's
frequency moves by s_f · f_out · v_s, with s_f = df_rel_per_v, and the loop high-passes the phase
that this builds by E. The output buffer's delay from the ring node n1 to clk_out moves by
s_b · v_s, with s_b = buffer_delay_s_per_v, and the loop does not see it, because the divider is
clocked from clk_div, not clk_out. The delay from n1 through the clk_div path and the divider to
div_clk moves by s_d · v_s, with s_d = divider_delay_s_per_v. The loop holds div_clk on the
reference, so it moves the ring, and clk_out with it, by −s_d · v_s through the closed-loop
transfer H = 1 − E. The peak-to-peak parts are

.. math::

   t_{loop} = \frac{2 \, |s_f| \, v_s \, |E(f_s)|}{2 \pi f_s},
   \qquad
   t_{buf} = 2 \, s_b \, v_s,
   \qquad
   t_{div} = -2 \, v_s \, \mathrm{Re}\{s_d \, H(f_s)\},
   \qquad
   t_{delay} = 2 \, v_s \, |s_b - s_d \, H(f_s)|

f_out cancels because the ring's sensitivity is fractional. The settled sensitivities are used
because 1 MHz lies far below the regulator's bandwidth and the slowest pole of the supply path
(the regulator's 10 MHz bias filter). E and H are taken at level 10 in the condition of lowest
bandwidth, where \|E(1 MHz)\| is largest.

The buffer's and divider's parts both follow the supply, and H(1 MHz) lies close to 1, so with
delays that fall as vdd rises (s_b and s_d both negative) the divider's part works against the
buffer's. t_buf and t_div are given with their signs against the supply (positive where clk_out
comes later as vdd rises), t_div as its part in phase with the supply, and t_delay is the size of
their complex sum. The loop's part is the integral of the frequency deviation, a quarter cycle
from the supply, turned further by the phase of E(f_s). The phase between the two is therefore
90° plus the phase of E, with the signs of the sensitivities on top, and they neither add nor
cancel in full. supply_jitter_pp_ps is t_loop + t_delay, which bounds the peak-to-peak sum at any
phase between them. supply_jitter_loop_pp_ps, supply_jitter_buffer_pp_ps and
supply_jitter_divider_pp_ps give t_loop, t_buf and t_div.

The model bench measures the sensitivities itself, on the supply bench's step deck (document
Supply sensitivity) with the whole divider on clk_div and a phase detector input on div_clk, at
three lock points at the run's temperature:

* level 0 (2.5 GHz, N = 10), in the band that the search gives it on the table nearest the run, at
  the vctrl where that band reaches 2.5 GHz on the table blended to the run's temperature;
* level 10 (5.0 GHz, N = 20), at its measured lock point;
* vmid + 100 mV in level 10's band, with N = 20. The search accepts no lock point higher above
  vmid, so no level calibrated at the run's temperature locks higher. The ring's sensitivity grows
  toward the top of the window, and the supply bench uses the same point.

Each point runs the deck twice, each run from its own operating point to 24 ns: once at vdd (the
reference) and once held at vdd + 10 mV. A ring held at the other supply from its operating point
needs no settling of the regulator's bias filter (25 ns at ss), which a step would need for three
time constants. Every sensitivity compares the held run with the reference over the window from
8 ns to 24 ns, after the buffer's ac coupling has settled from the start, so that the ring's own
drift after its start cancels. df_rel_per_v is the shift of n1 (a line through the distances of
paired edges), buffer_delay_s_per_v the change of the mean delay from n1 to clk_out, and
divider_delay_s_per_v the change of the mean delay from n1 to div_clk over the window's four or
five div_clk edges, each traced back through clk_div to the n1 edge that launched it, all divided
by 10 mV.
df_rel_per_v is the value of largest size over the three points. buffer_delay_s_per_v and
divider_delay_s_per_v are taken together from the point where they differ most, since the largest
of each, taken from different points, would cancel more than any point does. The bench fails, and
prints no figure, when a point runs more than 3% from its expected frequency, when div_clk does not
run at the ring's rate over N, or when any entry is missing or not finite. A lock point calibrated
at one temperature end and run at the other can lie above vmid + 100 mV, and is not measured.

Schematic, wire loads at 1. The columns after are ``signoff sim signoff/pll.toml model --corner tt
-j 1 --out build/signoff/after_model_tt`` at commit dfa69ca and the same with ``--corner ss`` and
``--out build/signoff/after_model_ss`` at commit 7868ab9 (the same bench), on a machine that ran
three to six other simulations beside them. The columns before are ``signoff sim signoff/pll.toml
model --corner tt -j 1`` and ``--corner ss`` at commit 015f959, on a machine shared with a
clean-clone CI, whose decks ran a 10 mV step at 2 ns to 81.2 ns and fitted every sensitivity from
75 ns after the step on. The figures are the model's on the measured sensitivities.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - tt, 015f959
     - ss, 015f959
   * - df_rel_per_v, largest (1/V)
     - −0.0335 (5.0 GHz point)
     - −0.0296 (vmid + 100 mV)
     - −0.0332 (5.0 GHz point)
     - −0.0286 (vmid + 100 mV)
   * - buffer_delay_s_per_v and divider_delay_s_per_v (ps/V)
     - −75.6, −121.2 (vmid + 100 mV)
     - −111.9, −173.3 (vmid + 100 mV)
     - −93, −183 (2.5 GHz point)
     - −114, −179 (vmid + 100 mV)
   * - supply_jitter_loop_pp_ps
     - 6.92
     - 6.13
     - 6.86
     - 5.92
   * - supply_jitter_buffer_pp_ps
     - −1.51
     - −2.24
     - −1.87
     - −2.27
   * - supply_jitter_divider_pp_ps
     - +2.55
     - +3.65
     - +3.86
     - +3.77
   * - supply_jitter_pp_ps (row supply_jitter, limit 30)
     - 7.96
     - 7.55
     - 8.86
     - 7.42
   * - CPU time of the three points (s)
     - 239.7
     - 193.0
     - 738.6
     - 630.5

At tt the points gave df/f of −0.0325, −0.0335 and −0.0332 per volt, buffer changes of −90.1,
−81.3 and −75.6 ps/V and divider changes of −119.9, −125.7 and −121.2 ps/V (2.5 GHz, 5.0 GHz,
vmid + 100 mV), with n1 to div_clk delays of 165, 123 and 112 ps. At ss they gave df/f of −0.0204,
−0.0171 and −0.0296 per volt, buffer changes of −130.6, −119.2 and −111.9 ps/V and divider changes
of −178.2, −175.0 and −173.3 ps/V, with n1 to div_clk delays of 194, 151 and 141 ps. The divider's
delay change is larger than the buffer's at every point, so the two delay parts together leave
1.04 ps at tt and 1.42 ps at ss, where the buffer alone gives 1.51 and 2.24 ps.

Row supply_jitter keeps its verdict at both corners. The loop's part moved with df/f, by 1% at tt
and 3.5% at ss, where the fit from 75 ns had left the bias filter about 5% short (document Supply
sensitivity, Settling of the steps). df/f at the 2.5 and 5.0 GHz points at ss moved by 7%, from
−0.0191 and −0.0159 per volt. At ss the delay changes moved by 5% or less and
supply_jitter_pp_ps by 2%. At tt supply_jitter_pp_ps fell by 10%, from the divider's part.
The fit read the divider's change from the one div_clk edge in its last 4.2 ns. Edge by edge, the
delay from n1 to div_clk wanders by about ±0.3 ps from one div_clk edge to the next, in a pattern
that differs between the two runs, and at the 2.5 GHz point at tt that one edge read −183 ps/V. A
one-off run of the deck of commit dfa69ca at that point, the reference, the step and the held run
each to 81.2 ns, made by a script that is not kept in the project, gave:

.. list-table::
   :header-rows: 1

   * - Divider delay change for +10 mV at the 2.5 GHz point, tt (ps)
     - Value
   * - step run, the fit from 75 ns after the step (one div_clk edge)
     - −1.83
   * - held run, 8 to 24 ns (four edges, as the bench)
     - −1.20
   * - held run, 24 to 50 ns and 50 to 81.2 ns
     - −1.20, −1.21

The buffer's change at the same point was −0.93 ps by the fit and −0.90 ps in the held run, as in
the supply bench, where the fit's lines through the last 4.2 ns scattered by about 3%. With the
divider's change a third smaller, the point where the two differ most is now vmid + 100 mV.

The sensitivities at each point are listed in the document Supply sensitivity.

Charge-packet simulation
------------------------

Settling and relock are simulated packet by packet. The PFD is a tri-state machine on edge times.
An edge from the idle state starts its current after the PFD delay. The opposite edge starts the
other current, and both stop one overlap later. The filter follows its exact RC response between
events: the total charge on C1 and C2 integrates the pump current, and the difference between
vctrl and the R1–C1 node relaxes with R1·C1C2/(C1 + C2). The ring's phase is the integral of
f(vctrl) from the band table, sampled every 25 ps or less, and a divider edge is placed where the
phase crosses the next multiple of N, one divider delay later. The regulator enters as its group
delay at 10 MHz, so everything that acts on vctrl reaches the ring that much later.

phase_step starts the loop in lock at the given vctrl, with the band's curve scaled so that it
gives the level's exact frequency there. The reference then leads by step_s at edge 0. The errors
are the divider edge less the nearest reference edge, as the loop bench measures them, so a
positive error means the divider is late and the first error is +step_s.

The loop benches measure the band table at their own temperature only, and they run no pump
settling, preset or supply step. parameters.step_corner builds the corner for a phase step from
what a loop started in lock reads: the bias levels, the pump currents, the filter, the regulator,
the delays and the overlap, with the band table keyed by the run's temperature (or both ends,
blended as above). A pump enabled long before the step has settled, so the settling times are
taken as zero there, which gives the same errors as the measured ones. validate still asks for
every entry and for both temperature ends.

Because each packet is delivered at its edge and not spread over the period, the packet loop's
error at edge k equals that of the continuous loop without the sampling term half a period later.
For a 10 ps step at level 10 the two agree within 3% of the step (tests). The frequency-domain
margin, which carries e^(−sT/2) and the loop delays in full, is therefore slightly pessimistic.

Relock
------

Relock runs the change from level 6 (N = 16) to level 10 (N = 20) with the stored bands and codes:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time
     - Event
   * - before
     - locked at level 6 in its stored band on the table at the running temperature
   * - boundary
     - divider boundary at which P and S for N = 20 take effect
   * - next reference edge
     - band and pump code switch to level 10's, the pump is disabled, and vctrl and C1 are
       preset toward vmid
   * - 2 cycles later
     - pump enabled, with its measured settling
   * - 4 cycles (16 ns) after the preset began
     - preset released, loop closed

During preset vctrl and C1 each approach vmid exponentially, at the rate that leaves the measured
residual after 16 ns from a 100 mV offset, so the residual scales with the offset. The PFD keeps
running throughout. Relock time runs from the boundary to the first divider edge after which
every error stays under 20 ps. The errors are taken to the nearest reference edge, so a slipped
cycle counts as settled once its phase is. A run that is not quiet for 300 ns within 1.5 µs of
the boundary gives an infinite relock time, and so does a stored band that cannot lock level 6 or
level 10 at the running temperature.

It is run for calibration at 0 °C and operation at 105 °C, the reverse, and each end alone, at the
corner's passives and at both ends of their spread. relock_ns is the worst of these twelve runs.

Interface
---------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Call
     - Returns
   * - evaluate(params)
     - dict of bw_min_mhz, bw_max_mhz, pm_min_deg, supply_jitter_pp_ps with its parts
       supply_jitter_loop_pp_ps, supply_jitter_buffer_pp_ps and supply_jitter_divider_pp_ps, relock_ns, uncovered_levels, and with params["noise"] also jitter_2g5_ps, jitter_5g0_ps and the shares
       jitter_{2g5,5g0}_{ring,vreg,r1,pump}_ps. Bandwidth, margin and supply jitter are NaN when no
       level can lock.
   * - extremes(params)
     - the condition behind bw_min, bw_max and pm_min, for the bench's log
   * - phase_step(params, level, band, vlock_v, icp_code, step_s, cycles, temp_c)
     - array of the first cycles PFD errors in seconds, divider edge less reference edge
   * - packets.phase_step(parameters.step_corner(params, temp_c), level, band, vlock_v, icp_code, step_s, cycles, temp_c)
     - the same errors from a dict with the band table at temp_c alone, as the loop benches call it
   * - python3 -m model PARAMS.json [--plots DIR]
     - prints the figures, the extremes and evaluate's CPU time, and plots the phase noise

evaluate takes about 1 CPU-second a corner. The tests in tests/test_model*.py run on synthetic
parameter dicts written by tests/cases/loop_params.py. The supply-induced jitter results name
their runs, and no other figure in this document comes from a measured corner.
