Charge injection of a channel switch
====================================

A channel switch moves charge at the sense point that it selects, to bring the mux and the
buffer input from the old channel's level to the new one, and at the point that it releases,
as the released T-switch turns off. Both flow through the sense point's own 10 kOhm, so they
disturb the circuit that the macro monitors.

``bench/charge.sp`` measures both with the whole circuit in transistors, from the same
harness as the settle deck: channel 0 at 0.2 V, channel 1 at 1.4 V, sel0 rising at
20.0375 us and falling at 30.0375 us. For each switch the current out of each of the two
sense points through its 10 kOhm is integrated for 8 us from the sel0 edge at the pin, less
the current settled over the last 1 us of that window. A positive charge leaves the sense
point into the macro. ``make charge`` runs it outside CI, at typ and 27 C only.

+----------------------------+--------------------+--------------------+
| Switch                     | Selected channel   | Released channel   |
+============================+====================+====================+
| channel 0 to 1 (0.2 V to   | channel 1,         | channel 0,         |
| 1.4 V)                     | 641.20 fC          | 6.63 fC            |
+----------------------------+--------------------+--------------------+
| channel 1 to 0 (1.4 V to   | channel 0,         | channel 1,         |
| 0.2 V)                     | -651.56 fC         | 5.34 fC            |
+----------------------------+--------------------+--------------------+

The figures come from the schematic, with the core extracted from its layout, in the run
``signoff sim bench/charge.toml charge --corner typ --at temp=27``. The charge on the
selected channel is that of about 0.54 pF moved through 1.2 V, so it is set by the
capacitance at the mux output and the buffer input. The settled currents at the end of each
window were 0.06 pA from channel 1 into the macro and 2.8 pA from the macro into channel 0.
Other corners and temperatures have not been run.
