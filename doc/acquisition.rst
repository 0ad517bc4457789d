Acquisition from the switch-over's preset
=========================================

A switch-over presets vctrl and C1 to vmid for 16 ns with the new band and pump code, and then
releases the loop, which must pull the ring from its mid-rail frequency to the level's own. The
relock row rests on the model, which had only been compared with transistors on a small phase
step from lock. This run starts the whole transistor loop from that preset at level 10 and runs the
model from the same state beside it. It is a make target outside CI.

Testbench
---------

benches/acquisition.py builds its own corner header (the kit's 7nm_TT.pm or 7nm_SS.pm,
``.option seed=1``, the temperature, vdd, rscale, cscale and wire = 1) and runs pll_core with every
block as transistors, as the loop bench does, at level 10 (P = 6, S = 2, 5.0 GHz). en_bias and
en_reg are tied high. The reference, preset and en_cp come from PWL or pulse sources, each through
two inverters, with 20 ps edges.

.. list-table::
   :header-rows: 1

   * - Time from the start
     - Event
   * - 0
     - preset high: vctrl and C1 held at vmid by the bias cell and the loop filter's preset
       switches, band and icp at their stored codes, pump disabled
   * - 2 ns
     - first reference edge
   * - 8 ns
     - en_cp rises (the pump is enabled two reference cycles before the release)
   * - 16 ns
     - preset falls, loop closed
   * - 600 ns
     - end of the run

The controller keeps the pump enabled through a switch-over, so enabling it 8 ns before the release
is the harsher case, and it is the sequence of the model's own relock simulation. The band and the
pump code come from the band search model (model.search) applied to counts made from the ring's
frequency at vmid, vcal above and vcal below, measured with the band-table staircase of the loop
bench at the calibration temperature. The bias levels for those counts are measured at the same
temperature. The transient uses trap with a step of at most 4 ps and at most a fiftieth of the
fastest ring period expected (the larger of 5.0 GHz and the band's rate at vmid, plus 5%), and
ngspice with one thread. The log is read for errors.

Each PFD error is the divider edge less the nearest reference edge (positive when the divider is
late). The settling time is counted from the rise of the preset to the first divider edge after
which every error stays under 20 ps to the end of the run, with at least 20 edges left. The static
phase error and the lock decision are those of the loop bench over the last 20 edges (every error
within 10 ps of their mean, the mean under 50 ps, every period within 1 ps of 4 ns). The controller's
N step comes two to three reference cycles before the preset rises, so the relock time of the
specification is that much longer than the settling time given here.

Model beside it
---------------

model.acquisition.preset_start runs the packet simulation of model.packets from the same state: the
kept band's curve measured at the run's temperature across the window (seven points), the pump
currents of every code and their settling after en at the lock vctrl, the PFD delay and overlap,
the filter's fitted R1, C1 and C2, the regulator's transfer at the lock point, and the divider's
delay taken from the transistor run. It starts with vctrl and C1 at the level that C1 held when the
preset fell, the pump disabled, the first reference edge where the transistor run had it, and the
divider's phase set so that it gives the edge that the transistor divider gave last before the pump
was enabled. The pump is enabled and the preset released at the times measured on en_cp and preset.

The ring in the loop does not run at exactly the rate of its own bench. A second model run scales
the band's curve by the ratio of the loop's ring rate under the preset (before the pump is enabled)
to the curve's rate at the same vctrl. The largest difference of two traces is taken with each read
at the other's divider edges, modulo the reference period.

Each target writes the edge-by-edge errors of all three traces, the start and the figures to
build/acquire-tt/acquisition.json (or acquire-ss-hot), and the model's parameters beside them.
``benches/acquisition.py tt --replot --plot FILE`` draws the plot again from that record.

Results
-------

Commands, run once each at commit 43e758f::

   make acquire-tt ACQUIRE_FLAGS="--circuits build/circuits-a3f5605/circuits"
   make acquire-ss-hot ACQUIRE_FLAGS="--circuits build/circuits-a3f5605/circuits"

The bench's branch did not yet hold the revised pump and bias cell (pump kept biased while
disabled, vcal below vmid), so the leaf cells were taken from commit a3f5605 with
``git archive a3f5605 circuits``. divider.sp and pll_core.sp are the same in both.

Both runs settled within 600 ns. Every figure below is from run acquire-tt or acquire-ss-hot at
commit 43e758f, schematic for the transistor loop and model for the packet simulation.

.. list-table::
   :header-rows: 1
   :widths: 40 12 30 30

   * - Figure
     - Kind
     - acquire-tt
     - acquire-ss-hot
   * - Corner, run temperature
     -
     - tt, 0.70 V, 25 °C
     - ss, 0.665 V, rscale = cscale = 1.15, 105 °C
   * - Calibration temperature (counts, band and code)
     -
     - 25 °C
     - 0 °C
   * - Band, pump code, predicted offset at calibration
     - schematic
     - 5, 4, +29.1 mV
     - 7, 4, +28.1 mV
   * - vmid at the run temperature
     - schematic
     - 350.1 mV
     - 330.2 mV
   * - Ring under the preset: band curve, loop
     - schematic
     - 4.567 GHz, 4.548 GHz (−9.0% from 5.0 GHz)
     - 5.756 GHz, 5.860 GHz (+17.2% from 5.0 GHz)
   * - Lock vctrl, K there
     - schematic
     - 0.3785 V, 3.17 per volt
     - 0.2840 V, 3.84 per volt
   * - vctrl and C1 when preset fell
     - schematic
     - 350.1 mV, 350.1 mV
     - 323.7 mV, 329.5 mV
   * - Largest PFD error after the release, unwrapped
     - schematic
     - +1.39 ns at 47 ns
     - −3.13 ns at 23 ns
   * - Settling time to 20 ps, from the preset's rise
     - schematic
     - 310 ns
     - 446 ns
   * - Static phase error (mean of the last 20 edges), locked
     - schematic
     - +2.96 ps, yes
     - −4.39 ps, yes
   * - Settling time to 20 ps, from the preset's rise
     - model
     - 302 ns
     - 458 ns
   * - Largest PFD error after the release, unwrapped
     - model
     - +1.24 ns at 47 ns
     - −3.01 ns at 23 ns
   * - Largest difference of the traces
     - model against schematic
     - 157 ps
     - 233 ps
   * - Settling time, curve scaled to the loop's rate (×0.9959, ×1.0181)
     - model
     - 306 ns
     - 470 ns
   * - Largest difference of the traces, curve scaled
     - model against schematic
     - 97 ps
     - 211 ps
   * - CPU time: transistor loop, whole target
     -
     - 1748 s, 1854 s
     - 1822 s, 1935 s

At tt the band runs 9% slow at vmid and the divider falls behind by up to 1.39 ns before the loop
pulls it back. The model settles 8 ns sooner, and its largest error is 11% smaller, because its
curve (from the band's own bench) runs 0.4% faster under the preset than the ring does in the loop.
At ss and 105 °C the band kept at 0 °C runs 17% fast at vmid. The divider is already 2.7 ns ahead
when the preset falls, reaches 3.13 ns ahead 7 ns later, and returns without a slipped cycle, and
the loop locks 46 mV below vmid. The model follows the same course (3.01 ns at the same time). The
errors are taken to the nearest reference edge, so both traces jump by 4 ns where the error passes
half a period, at 12 ns and again at 72 ns (64 ns in the model). The largest differences lie near
the peak error, at 43 ns (tt) and 48 ns (ss), where the model's error is 157 ps and 232 ps smaller in
magnitude than the schematic's. Scaling the model's curve to the loop's own rate brings the
two closer at tt but not at ss, where the rate is taken at vmid and the loop locks far below it.

With the pump enabled during the preset at ss and 105 °C, its down pulses pulled vctrl 6.3 mV
below its held level through the 1.5 kΩ vctrl switch, while C1 moved 0.6 mV. vctrl returns to C1
within R1·C2 (2.4 ns) of the release, so the model starts both from C1's level.

The PFD, divider and pump figures that the model used were measured in the same runs: PFD delay
55.9 and 74.1 ps, divider delay 77.8 and 104.8 ps, pump settling after en 0.09 and 0.11 ns at most,
preset residual 0.85 and 0.58 mV (tt and ss). The schematic runs are single runs at nominal
supply, with no mismatch, and the model is a single run at the corner's passives, not the
model's relock row with its twelve conditions.

.. image:: plots/acquisition_tt.png
   :alt: PFD phase error against time from the preset's rise, tt, schematic and model

PFD phase error at tt, run acquire-tt at commit 43e758f: schematic (solid), model (dashed) and the
model with its curve at the loop's rate (dotted). The grey band is ±20 ps.

.. image:: plots/acquisition_ss_hot.png
   :alt: PFD phase error against time from the preset's rise, ss at 105 C with the band kept at 0 C

The same at ss and 105 °C with the band and code kept at 0 °C, run acquire-ss-hot at commit
43e758f. The jumps of 4 ns are the error passing half a reference period, not slipped cycles.

PFD started with its up latch set
---------------------------------

``--pfd-start up`` starts the run with the PFD's up latch set, the state that a reference edge
leaves until the divider edge that ends it. The initial conditions set uq high and uqb low, hold dq
low and dqb high, and hold the div flop as after a reset (d1 low, d2 high), so that a div_clk that
starts high can't set dn as well. The reference starts low, which leaves the ref flop's inner nodes
in the one state that follows a reference pulse. The run goes to build/acquire-tt-pfd-up, and it
stops with an error unless up starts high and dn low. The default start, ``--pfd-start cleared``,
is the one described above.

A 40 ns run first (``--stop 40e-9``, folder build/acquire-tt-pfd-up-short) took 103.5
CPU-seconds in its transistor transient, so the whole 600 ns run was expected to take about 26
CPU-minutes and was run as it stands. Both starts were then run at tt with the cells of the same
commit, one after the other, at commit 9800940 (the bench as at e30f65f)::

   python3 benches/acquisition.py tt --pfd-start up --plot doc/plots/acquisition_tt_pfd_up.png
   python3 benches/acquisition.py tt

The second run wrote no plot, so doc/plots/acquisition_tt.png is still that of commit 43e758f.
Both loops locked. Schematic for the transistor loop, model for the packet simulation, which starts
from a cleared PFD in both runs.

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - Figure
     - Kind
     - Up latch set
     - Default start
   * - Band, pump code, predicted offset at calibration
     - schematic
     - 5, 5, +8.1 mV
     - 5, 5, +8.1 mV
   * - Ring under the preset: band curve, loop
     - schematic
     - 4.887 GHz, 4.923 GHz
     - 4.887 GHz, 4.923 GHz
   * - Lock vctrl, K there
     - schematic
     - 0.3562 V, 3.06 per volt
     - 0.3562 V, 3.06 per volt
   * - First fall of up
     - schematic
     - 5.03 ns
     - 2.13 ns
   * - vctrl and C1 when preset fell
     - schematic
     - 358.9 mV, 351.3 mV
     - 349.8 mV, 349.8 mV
   * - Settling time to 20 ps, from the preset's rise
     - schematic
     - 242 ns
     - 266 ns
   * - Static phase error (mean of the last 20 edges), locked
     - schematic
     - +2.96 ps, yes
     - +3.23 ps, yes
   * - Settling time to 20 ps, from the preset's rise
     - model
     - 254 ns
     - 262 ns
   * - Largest difference of the traces
     - model against schematic
     - 1922 ps
     - 22 ps
   * - CPU time: transistor loop, whole target
     -
     - 1557 s, 1656 s
     - 1586 s, 1690 s

The transistor divider starts with div_clk high and gives its first rising edge at 4.93 ns, 2.90 ns
after the first reference edge, and the pump is enabled at 8 ns. With up set, up stayed high until
that divider edge reset both latches at 5.03 ns, and the reference edge at 2.03 ns found it already
set. From then on each reference edge was paired with the divider edge after it, so the PFD saw the
divider 2.97 ns late when the pump was enabled and pumped up. vctrl rose 8.8 mV above its held
level before the release, through the vctrl switch. The ring, 1.5% slow under the preset, caught up
the 2.97 ns with no slipped cycle. The plot's error is taken to the nearest reference edge, so it
shows the same course as an error near −1.0 ns that grows to −1.89 ns at 24 ns and then jumps by
4 ns.

The default start did not run from a cleared PFD. Only uq and dq are held for its operating point,
and with div_clk high the div flop resolved as if div_clk had just risen, so dn rose 24 ps after the
start and the reference edge at 2.03 ns reset both. Each divider edge was then paired with the
reference edge after it, the PFD saw the divider about 1 ns early and pumped down, and the largest
error after the release was −814 ps at 17 ns. The model's divider, set to give the transistor
divider's edge at 4.93 ns, runs from t = 0 and gives an edge at 0.83 to 0.85 ns, before the first
reference edge, so the model pairs the edges in the same way as this run. That is why the model
followed the default start within 22 ps, while the start with up set, which settled from the other
side, differed from it by up to 1922 ps.

Each start therefore settled from the opposite side of the same initial phase, both within 600 ns,
the start with up set 24 ns sooner. In both runs the latches were resolved by the first edges
before the pump was enabled, so only the order of those edges and the latch state that the
operating point left decided which side the loop started from. The runs of commit 43e758f
in the table above used the earlier search rule (code 4) and the cells of commit a3f5605, and are
not a like-for-like comparison with these.

.. image:: plots/acquisition_tt_pfd_up.png
   :alt: PFD phase error against time from the preset's rise, tt, PFD started with up set

PFD phase error at tt with the PFD's up latch set at the start, run acquire-tt-pfd-up at commit
9800940: schematic (solid), model from a cleared PFD (dashed) and the model with its curve at the
loop's rate (dotted). The grey band is ±20 ps.
