Logic in the whole-circuit runs
===============================

The control logic acts in the whole-circuit decks (settle, scan, startup, idd, leak and
charge) as XSPICE gates on the kit's sg13g2 cells, inside ngspice. ``rtl/ctrl_gates.py`` runs
Yosys on ``rtl/ctrl.sv`` (``read_slang``, ``synth``, then ``dfflibmap`` and ``abc`` on
``sg13g2_stdcell_typ_1p20V_25C.lib``) and types the mapped netlist out as
``netlist/ctrl.spice``, 87 cells. Each combinational cell becomes a ``d_lut`` whose table is
the cell's Liberty function, and each ``sg13g2_dfrbpq_1`` a ``d_dff`` cleared by its
``RESET_B``. Delays are read from the same library at 0.1 ns input slew and the load that
the cell drives here (fanout pins plus 5 fF of wire). The typical library serves every
corner, because the logic's timing enters no analog figure; the flow's slack rows judge it.

The pins reach the gates through ``adc_bridge`` at one threshold, half of vdd_core, so that
a slow input never passes through x. Each output leaves through a ``dac_bridge`` whose edge
is the driving cell's transition into the core buffer and an estimated 100 fF of wiring to
the shifters (0.54 ns to 0.72 ns full swing), into the kit's ``sg13g2_buf_1`` in transistors,
which drives the level shifters as before. The clock is a 20 MHz sinusoid through 1 kOhm,
which makes no breakpoint, and the decks move their pins half a period away from its rising
crossings. ``bench/harness.inc`` holds this set-up once for all six decks, and those that
move en or sel hold the timestep to 2 ns.

+-------------------------------+-------------------------------------------------------------+
| Check                         | What it runs                                                |
+===============================+=============================================================+
| ``make ctrl-tb``              | the testbench ``rtl/ctrl_tb.sv`` on ``rtl/ctrl.sv`` in      |
|                               | Icarus, under pytest too                                    |
+-------------------------------+-------------------------------------------------------------+
| ``make ctrl-gates``           | the same testbench on the mapped netlist with the kit's     |
|                               | Verilog cells, under pytest too                             |
+-------------------------------+-------------------------------------------------------------+
| ``tests/test_ctrl_gates.py``  | ``netlist/ctrl.spice`` alone in ngspice: ready 4 us after   |
|                               | enable and 2 us after a change, break before make           |
+-------------------------------+-------------------------------------------------------------+
| ``[[rebuilt]]`` in signoff    | ``netlist/ctrl.spice`` equals the copy that                 |
|                               | ``make ctrl-netlist`` builds                                |
+-------------------------------+-------------------------------------------------------------+
| ``make ctrl-logic``           | the gates with the level shifters (``bench/ctrl_logic.sp``),|
|                               | by hand                                                     |
+-------------------------------+-------------------------------------------------------------+

Time reversal in the Icarus co-simulation
-----------------------------------------

The decks used to run ``rtl/ctrl.sv`` in Icarus through ``d_cosim`` and the ``ivlng`` shim.
ngspice's transient loop (``src/spicelib/analysis/dctran.c`` in the repository imr/ngspice)
calls every XSPICE hybrid, ``d_cosim`` among them, with ``STEP_PENDING`` straight after each
Newton solution. That call comes before the truncation-error test, and after a Newton failure
too. ``d_cosim`` (``src/xspice/icm/digital/d_cosim/cfunc.mod``) advances Icarus to the step's
time in that call. When ngspice then rejects the step and tries an earlier time, ``d_cosim``
reports "XSPICE time is behind vtime", and the shim's VPI module
(``src/xspice/verilog/vpi.c``) prints "Error: time reversal" once the gap exceeds one Icarus
tick, which is the 1 ps precision of ``rtl/ctrl.sv``. signoff voids a run on any ngspice
error. ``signoff sim signoff/akamux.toml settle --corner slow --at temp=27`` on the old decks
showed it with ngspice at 26.16260666 us and Icarus at 26.16265310 us, during the falling
step. Any step that ngspice rejects after the logic has moved can do this, so no bridge
delay, threshold or clock form removes it. A wider tolerance would only hide it, because the
logic has by then taken inputs from the rejected step.

The XSPICE gates keep their state in ngspice's event queue, which ngspice backs up with
every rejected step, so there is no second time base left to reverse.

Two faults of the new set-up were found and mended on the way, and the failure notes give
both: a 5 fF capacitor on the clock pin held every timestep near 1.7 ns, and output edges
under 0.1 ns or timesteps of up to 10 ns left the step after an output change unable to
converge.

Repeated runs
-------------

Each row below was run twice on the schematic with ``signoff sim signoff/akamux.toml settle
--corner CORNER --at temp=TEMP -j 1`` and ``signoff sim signoff/akamux.toml scan --corner
CORNER -j 1``, one ngspice thread and a fixed seed. Every run finished, and the two runs of
each row gave the same figures to the digits that ``meas`` keeps (10 ps for the settling
times) and the same number of timepoints. These runs used the core before its repair (fold
sinks at 20 uA with diode clamps on the fold nodes). The rising step at -40 C at every
corner, and at slow and 27 C, had not settled 8 us after the edge, and at slow the pad read
410 mV above channel 3 at ready. Both come from that core, not from the logic, and are
described in doc/failures.rst.

The repaired core with the same logic was run once for each of these rows: settle and scan
at slow and settle at fast with ``signoff sim`` (settling 0.55 us to 0.57 us at slow and
0.50 us to 0.55 us at fast, scan -0.19 mV at slow), and every row in the CI run named in
README.md. Those runs were not repeated a second time.

+--------+--------+----------+----------------+----------+----------+-----------+
| Bench  | Corner | Temp (C) | Figure         | Run 1    | Run 2    | Identical |
+========+========+==========+================+==========+==========+===========+
| settle | typ    | -40      | settle_rise_us | 7.91269  | 7.91269  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | -40      | settle_fall_us | 0.38382  | 0.38382  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | -40      | final_rise_v   | 0.881752 | 0.881752 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | -40      | final_fall_v   | 0.199919 | 0.199919 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 27       | settle_rise_us | 2.01858  | 2.01858  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 27       | settle_fall_us | 0.51619  | 0.51619  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 27       | final_rise_v   | 1.399882 | 1.399882 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 27       | final_fall_v   | 0.199878 | 0.199878 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 125      | settle_rise_us | 0.61464  | 0.61464  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 125      | settle_fall_us | 0.55322  | 0.55322  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 125      | final_rise_v   | 1.399289 | 1.399289 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 125      | final_fall_v   | 0.199305 | 0.199305 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | -40      | settle_rise_us | 7.94864  | 7.94864  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | -40      | settle_fall_us | 0.58399  | 0.58399  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | -40      | final_rise_v   | 0.828759 | 0.828759 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | -40      | final_fall_v   | 0.199940 | 0.199940 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 27       | settle_rise_us | 7.94684  | 7.94684  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 27       | settle_fall_us | 0.49237  | 0.49237  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 27       | final_rise_v   | 1.737942 | 1.737942 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 27       | final_fall_v   | 0.199909 | 0.199909 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 125      | settle_rise_us | 0.74924  | 0.74924  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 125      | settle_fall_us | 0.62935  | 0.62935  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 125      | final_rise_v   | 1.399630 | 1.399630 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 125      | final_fall_v   | 0.199634 | 0.199634 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | -40      | settle_rise_us | 7.95261  | 7.95261  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | -40      | settle_fall_us | 0.53829  | 0.53829  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | -40      | final_rise_v   | 1.661898 | 1.661898 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | -40      | final_fall_v   | 0.199883 | 0.199883 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 27       | settle_rise_us | 0.86235  | 0.86235  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 27       | settle_fall_us | 0.44558  | 0.44558  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 27       | final_rise_v   | 1.399837 | 1.399837 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 27       | final_fall_v   | 0.199832 | 0.199832 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 125      | settle_rise_us | 0.55730  | 0.55730  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 125      | settle_fall_us | 0.51840  | 0.51840  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 125      | final_rise_v   | 1.398603 | 1.398603 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 125      | final_fall_v   | 0.198651 | 0.198651 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| scan   | typ    |          | worst_error_mv | -0.1221  | -0.1221  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| scan   | slow   |          | worst_error_mv | 410.3350 | 410.3350 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| scan   | fast   |          | worst_error_mv | -1.3960  | -1.3960  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
