Logic in the whole-circuit runs
===============================

The control logic acts in the whole-circuit decks as the netlist that Yosys maps onto the
kit's sg13g2 cells, which is also the netlist that the flow places (``build/ctrl_gates.v``).
The scan deck runs that netlist in Verilator through ``d_cosim``, and the other decks run it
as XSPICE gates inside ngspice.

+---------------------------------------+-----------------------------+----------------------------+
| Deck                                  | Form of the logic           | Included after the harness |
+=======================================+=============================+============================+
| settle, startup, idd, leak, charge,   | XSPICE gates                | ``netlist/ctrl.spice``     |
| datasheet_settle                      |                             |                            |
+---------------------------------------+-----------------------------+----------------------------+
| scan                                  | ``build/ctrl_gates.v`` in   | ``build/ctrl_cosim.spice`` |
|                                       | Verilator through d_cosim   |                            |
+---------------------------------------+-----------------------------+----------------------------+

``rtl/ctrl_gates.py`` runs Yosys on ``rtl/ctrl.sv`` (``read_slang``, ``synth``, then
``dfflibmap`` and ``abc`` on ``sg13g2_stdcell_typ_1p20V_25C.lib``) and types the mapped
netlist out as ``netlist/ctrl.spice``, 87 cells. Each combinational cell becomes a ``d_lut``
whose table is the cell's Liberty function, and each ``sg13g2_dfrbpq_1`` a ``d_dff`` cleared
by its ``RESET_B``. Delays are read from the same library at 0.1 ns input slew and the load
that the cell drives here (fanout pins plus 5 fF of wire). The typical library serves every
corner, because the logic's timing enters no analog figure. The flow's slack rows judge that
timing.

The pins reach the gates through ``adc_bridge`` at one threshold, half of vdd_core, so that
a slow input never passes through x. Each output leaves through a ``dac_bridge`` whose edge
is the driving cell's transition into the core buffer and an estimated 100 fF of wiring to
the shifters (0.54 ns to 0.72 ns full swing), into the kit's ``sg13g2_buf_1`` in transistors,
which drives the level shifters as before. The clock is a 20 MHz sinusoid through 1 kOhm,
which makes no breakpoint, and the decks move their pins half a period away from its rising
crossings. ``bench/harness.inc`` holds this set-up once for all six decks, and each deck
includes one form of the subcircuit ``ctrl`` after it. The decks that move en or sel hold the
timestep to 2 ns.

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
| ``tests/test_ctrl_cosim.py``  | the flattened netlist has every register and no cell, and   |
|                               | passes ``rtl/ctrl_tb.sv`` in Icarus; the library is newer   |
|                               | than its sources and loads; ``build/ctrl_cosim.spice`` has  |
|                               | the bridges of ``netlist/ctrl.spice`` and the wrapper's     |
|                               | port order, and times the pins as the gates do in ngspice   |
+-------------------------------+-------------------------------------------------------------+

The placed netlist in the scan
------------------------------

``make ctrl-cosim``, on which ``make test`` and ``make scan`` depend, builds the scan's logic
under ``build/``. The kit's Verilog cells do not serve in Verilator (see the failure notes), so
Yosys first reads ``sg13g2_stdcell_typ_1p20V_25C.lib`` without ``-lib``, which turns each
cell into a module of its Liberty function, then reads
``build/ctrl_gates.v``, flattens it and writes ``build/ctrl_cosim/ctrl_flat.v``. That netlist
holds the 23 registers, each with its asynchronous clear, and the gates' logic, and no cell.
The library's clock-gating cells have no function on their internal latch pin, so
``read_liberty`` runs with ``-ignore_miss_func`` and skips them, and ``hierarchy -check``
fails the build if the netlist uses a cell that is left undefined. ``vlnggen`` then builds
``build/ctrl_cosim/ctrl_cosim.so`` from it behind ``rtl/ctrl_cosim.v``, the wrapper of the
logic bench.

``rtl/ctrl_gates.py`` writes ``build/ctrl_cosim.spice`` with ``netlist/ctrl.spice`` from the
same synthesis. It is a subcircuit ``ctrl`` with the same ports and the same input and output
bridges as the gates, around one ``d_cosim`` instance that loads
``$ROOT/build/ctrl_cosim/ctrl_cosim.so``, and signoff puts the project's root in place of
``$ROOT``. Verilator runs the netlist without delays, so each output moves 246.5 ps after the
input event that caused it, the clock-to-output delay of the slowest output register at its
own load. The gates take one delay for each cell type at the largest load that it drives
(505.9 ps rising for ``sg13g2_dfrbpq_1``), so the scan's outputs move about 0.26 ns earlier
after a clock edge. Verilator keeps no time of its own and runs only when an input changes, so
the time reversal of the Icarus shim described below cannot occur.

The figures below come from one run of each form with ``signoff sim signoff/akamux.toml scan
--corner typ --out RUN -j 1``: the co-simulation at commit ab2ec9d, and the XSPICE gates on
the deck of commit f371721, whose scan deck and harness were those of ab2ec9d's parent. Both
simulate the schematic with the core extracted from its layout, and both met the rows
function_typ and function. Neither log holds a co-simulation message (time reversal, time
behind vtime, impossible delay, output in the past, port mismatch, load failure or queue
overflow) or any warning. Each run took about 172 s of wall time.

+----------------------------+--------------------------------+--------------------------------+
| Figure                     | Verilator through d_cosim      | XSPICE gates                   |
+============================+================================+================================+
| worst_error_mv             | -0.2791                        | -0.2791                        |
+----------------------------+--------------------------------+--------------------------------+
| pad_v_0 to pad_v_7 (V)     | 0.1997216, 1.399725, 0.5997221,| the same to the digits printed |
|                            | 0.999725, 0.3497209, 1.249726, |                                |
|                            | 0.7997231, 0.4997226           |                                |
+----------------------------+--------------------------------+--------------------------------+
| ready1 (us)                | 17.66459                       | 17.66506                       |
+----------------------------+--------------------------------+--------------------------------+
| ready2 (us)                | 20.06502                       | 20.06537                       |
+----------------------------+--------------------------------+--------------------------------+
| ready3 (us)                | 22.56507                       | 22.56414                       |
+----------------------------+--------------------------------+--------------------------------+
| ready4 (us)                | 25.06397                       | 25.06518                       |
+----------------------------+--------------------------------+--------------------------------+
| ready5 (us)                | 27.56437                       | 27.56476                       |
+----------------------------+--------------------------------+--------------------------------+
| ready6 (us)                | 30.06381                       | 30.06530                       |
+----------------------------+--------------------------------+--------------------------------+
| ready7 (us)                | 32.56516                       | 32.56535                       |
+----------------------------+--------------------------------+--------------------------------+
| ready8 (us)                | 35.06465                       | 35.06423                       |
+----------------------------+--------------------------------+--------------------------------+

The ready edges of the two forms differ by 1.5 ns at most. The clock reaches the logic at
the first timepoint past its crossing, and the two runs take different timepoints, so the
difference has no sign. The pad values, read at those edges after 2 us of settling, agree.
In the CI run of commit 2c9db24 (``signoff run signoff/akamux.toml``) the scan ran with the
co-simulation at the three corners and gave a worst error of -0.2791 mV at typ, -0.1934 mV
at slow and -0.4284 mV at fast, the figures that the XSPICE gates gave in the CI runs before
it. None of its three logs holds a co-simulation message.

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
both. A 5 fF capacitor on the clock pin held every timestep near 1.7 ns, and output edges of
0.1 ns and less, or timesteps of up to 10 ns, left the step after an output change unable to
converge.

Repeated runs
-------------

Each row below was run twice with ``signoff sim signoff/akamux.toml settle --corner CORNER
--at temp=TEMP -j 1`` and ``signoff sim signoff/akamux.toml scan --corner CORNER -j 1``, on
one ngspice thread with a fixed seed, while every whole-circuit deck still ran the XSPICE
gates. The figures come from the schematic, with the core
extracted from its layout. Every run finished, and the two runs of each row gave the same
figures to the digits that ``meas`` keeps (10 ps for the settling times) and the same number
of timepoints. An earlier pair of runs of the same rows, on the schematic core before its
repair, also finished and repeated at every row.

+--------+--------+----------+----------------+----------+----------+-----------+
| Bench  | Corner | Temp (C) | Figure         | Run 1    | Run 2    | Identical |
+========+========+==========+================+==========+==========+===========+
| settle | typ    | -40      | settle_rise_us | 0.53272  | 0.53272  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | -40      | settle_fall_us | 0.49420  | 0.49420  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | -40      | final_rise_v   | 1.399731 | 1.399731 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | -40      | final_fall_v   | 0.199726 | 0.199726 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 27       | settle_rise_us | 0.55059  | 0.55059  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 27       | settle_fall_us | 0.51230  | 0.51230  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 27       | final_rise_v   | 1.399724 | 1.399724 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 27       | final_fall_v   | 0.199722 | 0.199722 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 125      | settle_rise_us | 0.57944  | 0.57944  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 125      | settle_fall_us | 0.54229  | 0.54229  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 125      | final_rise_v   | 1.399712 | 1.399712 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | typ    | 125      | final_fall_v   | 0.199715 | 0.199715 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | -40      | settle_rise_us | 0.55977  | 0.55977  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | -40      | settle_fall_us | 0.52085  | 0.52085  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | -40      | final_rise_v   | 1.399810 | 1.399810 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | -40      | final_fall_v   | 0.199809 | 0.199809 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 27       | settle_rise_us | 0.57210  | 0.57210  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 27       | settle_fall_us | 0.48592  | 0.48592  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 27       | final_rise_v   | 1.399803 | 1.399803 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 27       | final_fall_v   | 0.199803 | 0.199803 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 125      | settle_rise_us | 0.54690  | 0.54690  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 125      | settle_fall_us | 0.51440  | 0.51440  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 125      | final_rise_v   | 1.399789 | 1.399789 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | slow   | 125      | final_fall_v   | 0.199793 | 0.199793 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | -40      | settle_rise_us | 0.49869  | 0.49869  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | -40      | settle_fall_us | 0.45724  | 0.45724  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | -40      | final_rise_v   | 1.399571 | 1.399571 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | -40      | final_fall_v   | 0.199560 | 0.199560 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 27       | settle_rise_us | 0.51716  | 0.51716  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 27       | settle_fall_us | 0.47598  | 0.47598  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 27       | final_rise_v   | 1.399566 | 1.399566 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 27       | final_fall_v   | 0.199559 | 0.199559 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 125      | settle_rise_us | 0.54527  | 0.54527  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 125      | settle_fall_us | 0.50512  | 0.50512  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 125      | final_rise_v   | 1.399573 | 1.399573 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| settle | fast   | 125      | final_fall_v   | 0.199573 | 0.199573 | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| scan   | typ    |          | worst_error_mv | -0.2791  | -0.2791  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| scan   | slow   |          | worst_error_mv | -0.1934  | -0.1934  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
| scan   | fast   |          | worst_error_mv | -0.4284  | -0.4284  | yes       |
+--------+--------+----------+----------------+----------+----------+-----------+
