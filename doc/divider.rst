Divider at the ring's top frequency
===================================

The divider must count every (P, S) pair correctly at any frequency the ring can reach in the
control window, because the band search runs every band at vmid and vcal. The divider bench
(benches/divider.py, bench divider) therefore measures the ring's top frequency itself at each
corner and temperature, as band 7 at vctrl = 0.50 V with the regulator, bias and output buffer, and
runs the divider at that frequency plus 2%, rounded up to 0.1 GHz. It also runs 2.0 GHz, near the
bottom of the ring's range, where leakage of the dynamic nodes matters most, and 5.0 and 7.0 GHz.
The bottom of the range itself (1.89 GHz at ff and 105 °C in the first ring) is not run.

At each frequency one transient takes the divider through all eleven pairs in turn. The run
starts one prescaler cycle before a terminal count, and the codes of the next pair change six input
cycles after each boundary, as the controller applies a new level, so every period follows a real
load of new codes. Each period must hold exactly 3P + S input edges. The clock comes through two
inverters with the edges of the output buffer, the codes through 1 kΩ, and div_clk drives one PFD
input.

Results
-------

Schematic, wire loads at 1, ``signoff sim signoff/pll.toml divider`` at commit 3a2f714.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Band 7 at 0.50 V (GHz)
     - Divider run (GHz)
     - Wrong periods
     - CPU time (s)
   * - tt, 0 °C
     - 8.57
     - 8.8
     - 0 of 44
     - 108
   * - tt, 105 °C
     - 9.34
     - 9.6
     - 0 of 44
     - 112
   * - ss, 0 °C
     - 7.39
     - 7.6
     - 0 of 44
     - 118
   * - ss, 105 °C
     - 8.09
     - 8.3
     - 0 of 44
     - 111
   * - ff, 0 °C
     - 9.89
     - 10.1
     - 0 of 44
     - 133
   * - ff, 105 °C
     - 10.73
     - 11.0
     - 0 of 44
     - 131

The six runs took 713 CPU-seconds, just inside the bench's line of 12 CPU-minutes, with ff the
dearest because its 2.0 GHz run needs 5 ps steps. Rows divider_errors, divider_judged,
divider_judged_top and divider_pairs are met at every corner and temperature. With every wire load
doubled (``-D wire=2``), tt at commit 3f07d9b and ss at commit 3a2f714 also counted every period
right, with band 7 at 8.25 and 9.01 GHz at tt and 7.11 and 7.79 GHz at ss.
