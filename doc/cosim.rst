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
a slow input never passes through x. Each output leaves through a ``dac_bridge`` with the
edge of its driving cell, behind that cell's drive resistance (the slope of its delay
against load, 2.94 kOhm) and 5 fF of wire, into the kit's ``sg13g2_buf_1`` in transistors,
which drives the level shifters as before. The clock is a 20 MHz sinusoid through 1 kOhm,
which makes no breakpoint, and the decks move their pins half a period away from its rising
crossings. ``bench/harness.inc`` holds this set-up once for all six decks.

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

Two faults of the new set-up were found and mended on the way. They are in the failure notes:
a 5 fF capacitor on the clock pin held every timestep near 1.7 ns, and a step of 4 ns or more
before an output edge of the gates left the next step unable to converge, so the decks that
move en or sel hold the timestep to 2 ns.

Repeated runs
-------------

Every figure below is from the schematic, run twice with ``signoff sim`` (``-j 1``, one
ngspice thread, fixed seed) on the same commit.
