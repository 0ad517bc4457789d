Design failures
===============

Each note gives what failed, its cause and the fix. They are kept in the order they were met.

Sizing tables
-------------

Negative gds in the stacked-device tables
   pmos_lvt_stack2 at ff gave a negative gds at Vgs = 0 when gds was taken by finite differences.
   The solver's 1 pA current tolerance leaves the middle node of the stack several millivolts
   uncertain at leakage currents, and a tighter abstol made the operating point fail. The stack
   values are now taken from an AC solution at each bias point.

Transient step at ss and 0.2 V
   The inverter-delay sweep set its step from the weaker device, which was too coarse for the faster
   edge. The step now follows the stronger device's current.

Descending PMOS sweeps
   Gate sweeps that ran downwards broke the wrdata reader, which requires a rising first column.
   PMOS sweeps now run upwards.

Measurements
------------

Repeated column names and missing headers in wrdata files
   The reader kept only the last of two columns with one name, as ngspice writes a complex vector
   or a repeated scale, and took a first row of numbers as names when wr_vecnames was not set. Both
   now raise an error.

Bad input to the power and tuning-gain measurements
   average_power gave nan for a current that was not finite and a bare ValueError for unequal
   lengths, and tuning_gain divided by zero for two points at one vctrl. Both now raise a
   measurement error.
