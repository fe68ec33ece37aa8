Control logic
=============

ctrl (``rtl/ctrl.sv``) runs on the kit's sg13g2 cells at 1.2 V from the 20 MHz clock. It
decodes sel[2:0] to one channel of ch[7:0], keeps every channel off for two clocks between
channels, and raises ready 80 clocks (4 us) after enable rises and 40 clocks (2 us) after a
channel change. A change made before the first ready after enable waits the full 80 clocks
again. en low or rst_n low clears every output at once without a clock. Both pins are
released through the same two-stage synchroniser, so enable rises on the third rising edge
after rst_n and en are both high.

+-----------+-----------+--------------------------------------------------------------------+
| Port      | Direction | Function                                                           |
+===========+===========+====================================================================+
| clk       | in        | 20 MHz clock, whose rising edge every register takes               |
+-----------+-----------+--------------------------------------------------------------------+
| rst_n     | in        | low clears every output at once, and its release is synchronised   |
+-----------+-----------+--------------------------------------------------------------------+
| en        | in        | low clears every output at once, as rst_n does (power-down)        |
+-----------+-----------+--------------------------------------------------------------------+
| sel[2:0]  | in        | channel number, taken at a rising edge                             |
+-----------+-----------+--------------------------------------------------------------------+
| ch[7:0]   | out       | one channel high, or none while switching and in power-down        |
+-----------+-----------+--------------------------------------------------------------------+
| enable    | out       | high while the macro is powered                                    |
+-----------+-----------+--------------------------------------------------------------------+
| ready     | out       | high once the selected channel has had its settling time           |
+-----------+-----------+--------------------------------------------------------------------+

The sequencing passes through the states below, which the reset test and the logic bench
both reach.

+-----------------------------+--------------------------------------+-----------------------------+
| State                       | Outputs                              | Left when                   |
+=============================+======================================+=============================+
| idle                        | all low                              | rst_n and en are both high  |
|                             |                                      | and the release has passed  |
|                             |                                      | two register stages         |
+-----------------------------+--------------------------------------+-----------------------------+
| dead clocks after enable    | enable high, every ch low            | two clocks after enable     |
|                             |                                      | rose                        |
+-----------------------------+--------------------------------------+-----------------------------+
| counting after enable       | enable and the selected channel high | 80 clocks after enable      |
|                             |                                      | rose, when ready rises      |
+-----------------------------+--------------------------------------+-----------------------------+
| ready                       | enable, the channel and ready high   | sel changes                 |
+-----------------------------+--------------------------------------+-----------------------------+
| dead clocks after a change  | enable high, every ch low, ready low | two clocks after the edge   |
|                             |                                      | that took the change        |
+-----------------------------+--------------------------------------+-----------------------------+
| counting after a change     | enable and the new channel high      | 40 clocks after the edge    |
|                             |                                      | that took the change, when  |
|                             |                                      | ready rises                 |
+-----------------------------+--------------------------------------+-----------------------------+

Logic bench
-----------

``python3 rtl/logic_bench.py`` (signoff bench ``logic``, ``make logic``) runs ``rtl/ctrl.sv``
in Verilator inside ngspice, through ``d_cosim``, around the Verilog-A model of mux and buffer.
Each run builds its own co-simulation library with ngspice's ``vlnggen`` from the source as it
is, so a change to the RTL or a planted fault is simulated, and compiles ``model/akamux.va``
with OpenVAF. ``vlnggen`` orders the ports of the top module by vector, so ctrl sits behind
``rtl/ctrl_cosim.v``, whose one input vector is {sel, en, rst_n, clk} and whose one output
vector is {ready, enable, ch}. The circuit is ``bench/logic_bench.inc``, and the script writes
the deck with the clock and the pins into the run's folder.

+----------------------+------------------------------------------------------------------------+
| Element              | Bench                                                                  |
+======================+========================================================================+
| supplies             | vddio 3.3 V, vdd_core 1.2 V, constant from time zero                   |
+----------------------+------------------------------------------------------------------------+
| clock                | pulse from 0 V to 1.2 V with 1 ns edges and a 50 ns period, through 1  |
|                      | kOhm into an estimated 50 fF (23 register clock pins and the tree),    |
|                      | crossing 0.6 V at 25 ns + k x 50 ns                                    |
+----------------------+------------------------------------------------------------------------+
| rst_n, en, sel[2:0]  | PWL with 1 ns edges through 1 kOhm into 5 fF                           |
+----------------------+------------------------------------------------------------------------+
| input bridges        | adc_bridge at one threshold of 0.6 V, 100 ps delay                     |
+----------------------+------------------------------------------------------------------------+
| logic                | d_cosim with rtl/ctrl.sv behind rtl/ctrl_cosim.v, built by vlnggen at  |
|                      | run time, with an output delay of 0.3 ns                               |
+----------------------+------------------------------------------------------------------------+
| output bridges       | dac_bridge from 0 V to 1.2 V with 0.6 ns edges, the edge of a kit cell |
|                      | into the core buffer and 100 fF of wiring                              |
+----------------------+------------------------------------------------------------------------+
| model                | akamux_model of model/akamux_model.spice at its typical parameters,    |
|                      | model/akamux.va compiled by OpenVAF at run time                        |
+----------------------+------------------------------------------------------------------------+
| sense points         | in0 to in7 at 0.8857, 0.2, 1.4, 0.5429, 1.2286, 0.3714, 1.0571 and     |
|                      | 0.7143 V, each through 10 kOhm                                         |
+----------------------+------------------------------------------------------------------------+
| iref                 | 10 uA sunk with a 0.1 V compliance knee over 1 pF, as in the           |
|                      | whole-circuit harness                                                  |
+----------------------+------------------------------------------------------------------------+
| trim                 | code 100000                                                            |
+----------------------+------------------------------------------------------------------------+
| pad                  | 20 pF, 0.25 pF of bond pad (estimated from the kit's metal figures)    |
|                      | and 100 kOhm to 2.5 V as a tester load, which a released pad follows   |
|                      | with a 2.03 us time constant                                           |
+----------------------+------------------------------------------------------------------------+

Every channel is selected once in a scrambled order, two selections fall near a clock edge,
en falls 1 us into a settling, and rst_n is asserted in every state of the sequencing. Pins
move half a period away from the clock edges unless the table says otherwise.

+----------------+--------------------------------------+------------------------------------------+
| Time (us)      | Pins                                 | State in which rst_n or en falls         |
+================+======================================+==========================================+
| 0              | rst_n low, en low, sel 3             |                                          |
+----------------+--------------------------------------+------------------------------------------+
| 0.4            | rst_n high                           |                                          |
+----------------+--------------------------------------+------------------------------------------+
| 0.61 to 0.81   | rst_n low                            | idle                                     |
+----------------+--------------------------------------+------------------------------------------+
| 1.0            | en high                              |                                          |
+----------------+--------------------------------------+------------------------------------------+
| 1.14 to 1.3    | rst_n low                            | dead clocks after enable                 |
+----------------+--------------------------------------+------------------------------------------+
| 3.0 to 3.2     | rst_n low                            | counting after enable                    |
+----------------+--------------------------------------+------------------------------------------+
| 7.6 to 7.7     | rst_n low                            | ready (channel 3)                        |
+----------------+--------------------------------------+------------------------------------------+
| 12.0           | sel 6                                |                                          |
+----------------+--------------------------------------+------------------------------------------+
| 14.5235        | sel 0, crossing 1 ns before an edge  |                                          |
+----------------+--------------------------------------+------------------------------------------+
| 17.0           | sel 5                                |                                          |
+----------------+--------------------------------------+------------------------------------------+
| 17.06 to 17.2  | rst_n low                            | dead clocks after a change               |
+----------------+--------------------------------------+------------------------------------------+
| 21.8           | sel 7                                |                                          |
+----------------+--------------------------------------+------------------------------------------+
| 22.5 to 22.7   | rst_n low                            | counting after a change                  |
+----------------+--------------------------------------+------------------------------------------+
| 27.0265        | sel 1, crossing 2 ns after an edge   |                                          |
+----------------+--------------------------------------+------------------------------------------+
| 29.5           | sel 4                                |                                          |
+----------------+--------------------------------------+------------------------------------------+
| 30.5 to 33.5   | en low                               | counting after a change, 1 us into the   |
|                |                                      | settling                                 |
+----------------+--------------------------------------+------------------------------------------+
| 38.0           | sel 2                                |                                          |
+----------------+--------------------------------------+------------------------------------------+
| 40.5 to 43.0   | en low                               | ready (channel 2)                        |
+----------------+--------------------------------------+------------------------------------------+
| 47.5           | end                                  |                                          |
+----------------+--------------------------------------+------------------------------------------+

``rtl/logic_bench.py`` thresholds the waveform at 0.6 V and checks it as below. Every check
reads the nodes that the model sees, after the bridges, and the figure ``failures`` is the sum
of all of them and of the reset test's failures.

+-----------------------+-----------------------------------------------------------------------+
| Figure                | Rule, each break counted once                                         |
+=======================+=======================================================================+
| overlap_failures      | never two channels above 0.6 V at once                                |
+-----------------------+-----------------------------------------------------------------------+
| one_hot_failures      | midway between clock edges every output is within 10 % of a rail and  |
|                       | at most one channel is high                                           |
+-----------------------+-----------------------------------------------------------------------+
| dead_time_failures    | each channel rises two clocks (within 3 ns) after the last channel    |
|                       | fell or enable rose, and the old channel is low 3 ns after the edge   |
|                       | that takes a new sel                                                  |
+-----------------------+-----------------------------------------------------------------------+
| channel_failures      | the channel that rises is the one that sel gave at the edge two       |
|                       | clocks before, and enable is high                                     |
+-----------------------+-----------------------------------------------------------------------+
| ready_failures        | ready rises 4 us (within 3 ns) after enable, between 2 us and 2 us    |
|                       | plus one clock after a sel change at the pins, and between 4 us and 4 |
|                       | us plus one clock after a change made before the first ready. It      |
|                       | rises in every settling that lasts that long, never less than 4 us    |
|                       | after enable, and is low 3 ns after the edge that takes a new sel.    |
+-----------------------+-----------------------------------------------------------------------+
| pad_failures          | at each rising edge of ready exactly one channel is on and the pad is |
|                       | within 1 mV of that channel's sense point                             |
+-----------------------+-----------------------------------------------------------------------+
| power_down_failures   | 3 ns after en or rst_n falls every ch, enable and ready is low, and   |
|                       | none moves until the pin rises again. In 2 us of en low the pad moves |
|                       | towards 2.5 V by at least 0.3 of what a free pad would.               |
+-----------------------+-----------------------------------------------------------------------+
| release_failures      | enable rises on the third clock edge (within 3 ns) after rst_n and en |
|                       | are both high                                                         |
+-----------------------+-----------------------------------------------------------------------+

Verilator evaluates ctrl only when an input changes and keeps no time of its own. A step that
ngspice rejects therefore cannot reverse it, as rejected steps reversed Icarus in the
whole-circuit decks (see Logic in the whole-circuit runs). ``d_cosim`` prints "XSPICE time is
behind vtime" if ngspice retries a step behind the co-simulation. The bench treats that
message, a time reversal, an output scheduled in the past and a port count that differs
from the library's as a void run, and exits with an error, as it does when a build or ngspice
fails or the waveform is missing, garbled or short.

The figures below come from ``signoff sim signoff/akamux.toml logic --corner typ -j 1`` at
commit 2c0fb34, on the model with its typical parameters. ngspice accepted 81840 timepoints
and rejected 5432, and printed none of the messages above. The transient took 1.7 s and the
whole command 13 s.

+----------------------------------------------------------------+------------------------------+
| Figure                                                         | Value                        |
+================================================================+==============================+
| failures (the bench and the reset test)                        | 0                            |
+----------------------------------------------------------------+------------------------------+
| unknown_outputs (the reset test on the source and on the       | 0                            |
| gates)                                                         |                              |
+----------------------------------------------------------------+------------------------------+
| ready_edges, channel_edges                                     | 10, 13                       |
+----------------------------------------------------------------+------------------------------+
| pad_error_mv (largest error at a ready edge)                   | 0.2101 (channel 1 at 0.2 V)  |
+----------------------------------------------------------------+------------------------------+

The largest pad error comes from the tester load, which draws 23 uA at 0.2 V through the
model's closed-loop output.

Reset test
----------

``rtl/ctrl_reset_tb.sv`` runs in Icarus twice in each logic bench run: on ``rtl/ctrl.sv``, and
on the netlist that the synthesis of ``rtl/ctrl_gates.py`` maps from the same source at run
time, with the kit's Verilog cells (specify blocks off). It starts with every input and
register unknown and asserts rst_n before the first clock. It then drives ctrl into each
state of the table above, and one edge into the release, and asserts rst_n there, three times
over: early (0.5 ns), midway (24 ns) and late (49 ns) after a rising edge, released 49 ns,
0.5 ns and 26 ns after one.

After each assertion the outputs must be low 0.1 ns later, while it is held, at the release
and at the two edges after it. enable must rise on the third edge, and 82 clocks later ready
must be high on the selected channel. Each of the ten outputs is sampled at every one of those
points and at every clock until ready, and each bit that is neither 0 nor 1 counts once in
``unknown_outputs``. Both runs of the test gave 22 resets, 1981 samples, no failure and no
unknown output in the run named above.

Flow
----

``python3 flow/ctrl_flow.py`` (signoff bench ``flow``, ``make flow``) runs ctrl through the
stock OpenROAD-flow-scripts flow of ``$FLOW_HOME`` on the ihp-sg13g2 platform, with
``flow/config.mk`` and the SDC ``flow/ctrl.sdc``, in the folder that it is given (signoff's
run folder, or ``build/flow``). It gives the flow ``build/ctrl_gates.v`` as its netlist
(``make ctrl-netlist``), so the logic that is placed is the logic that every whole-circuit deck
simulates. The scan deck runs that file itself in Verilator through ``d_cosim``
(``make ctrl-cosim``), and the other whole-circuit decks run the XSPICE gates that
``rtl/ctrl_gates.py`` types out from the same synthesis into ``netlist/ctrl.spice`` (see Logic
in the whole-circuit runs). The synthesis puts the kit's tie cells in place of constants, because the router
cannot take a constant net, and the XSPICE writer folds them back into constants, so
``netlist/ctrl.spice`` did not change.

After the flow the script checks that every logic cell and register of ``build/ctrl_gates.v``
is placed under its own name as the same cell, and that every cell added is a buffer, delay
cell, tie cell or the clock tree's dummy load. Of the 88 cells given, the flow removed the three
buffers that Yosys had put on sel and replaced the tie cell with one for each load. It added 5
input and 10 output buffers, 4 fanout buffers, 5 clock buffers, one dummy load and one hold
delay cell, 112 cells in all on a die of 105.5 um x 105.5 um.

+------------------------+--------------------------------+------------------------------------------+
| Variable               | Value                          | Reason                                   |
+========================+================================+==========================================+
| SYNTH_NETLIST_FILES    | build/ctrl_gates.v             | the netlist that the scan deck simulates |
|                        |                                | and the other whole-circuit decks as     |
|                        |                                | netlist/ctrl.spice                       |
+------------------------+--------------------------------+------------------------------------------+
| CORNERS                | slow fast                      | the stock flow repairs one corner unless |
|                        |                                | it is given both                         |
+------------------------+--------------------------------+------------------------------------------+
| SLOW_LIB_FILES         | sg13g2_stdcell_slow_1p08V_125C | the kit's own libraries, the release     |
|                        |                                | whose typical library ctrl_gates.py      |
|                        |                                | reads                                    |
+------------------------+--------------------------------+------------------------------------------+
| FAST_LIB_FILES         | sg13g2_stdcell_fast_1p32V_m40C |                                          |
+------------------------+--------------------------------+------------------------------------------+
| LIB_FILES              | sg13g2_stdcell_typ_1p20V_25C   |                                          |
+------------------------+--------------------------------+------------------------------------------+
| HOLD_SLACK_MARGIN      | 0.05 ns                        | a margin of 0.2 ns added 41 delay cells  |
|                        |                                | (a third of the area)                    |
+------------------------+--------------------------------+------------------------------------------+
| SETUP_SLACK_MARGIN     | 0.5 ns                         |                                          |
+------------------------+--------------------------------+------------------------------------------+
| CORE_UTILIZATION       | 35 %                           |                                          |
+------------------------+--------------------------------+------------------------------------------+
| PLACE_DENSITY          | 0.60                           |                                          |
+------------------------+--------------------------------+------------------------------------------+
| CTS_CLUSTER_SIZE       | 8                              | the Liberty fanout limit of 8 binds the  |
|                        |                                | clock tree too                           |
+------------------------+--------------------------------+------------------------------------------+
| CTS_BUF_DISTANCE       | 100 um                         |                                          |
+------------------------+--------------------------------+------------------------------------------+
| SKIP_CTS_REPAIR_TIMING | 1                              | the port budgets count from the built    |
|                        |                                | tree, so flow/post_cts.tcl reads the SDC |
|                        |                                | again after it and repairs timing then   |
+------------------------+--------------------------------+------------------------------------------+
| POST_CTS_TCL           | flow/post_cts.tcl              |                                          |
+------------------------+--------------------------------+------------------------------------------+
| MAKE_TRACKS            | flow/make_tracks.tcl           | Metal1 to Metal5 at 0.48 um in x and     |
|                        |                                | 0.42 um in y, the cells' own grid, which |
|                        |                                | the platform's tracks miss               |
+------------------------+--------------------------------+------------------------------------------+
| FASTROUTE_TCL          | flow/fastroute.tcl             | layer adjustment 0.3                     |
+------------------------+--------------------------------+------------------------------------------+
| FILL_CELLS             | sg13g2_fill_1 sg13g2_fill_2    | no decap cells                           |
+------------------------+--------------------------------+------------------------------------------+
| PRE_DETAIL_ROUTE_TCL   | flow/fill.tcl                  | the fill is placed before detailed       |
|                        |                                | routing                                  |
+------------------------+--------------------------------+------------------------------------------+
| OR_SEED                | 7                              | a fixed seed for the detailed router     |
+------------------------+--------------------------------+------------------------------------------+
| NUM_CORES              | 2                              |                                          |
+------------------------+--------------------------------+------------------------------------------+

+--------------------------+--------------------------------------------------------------------+
| Constraint               | Value                                                              |
+==========================+====================================================================+
| clock clk                | 50 ns, uncertainty 0.5 ns for setup and 0.1 ns for hold            |
+--------------------------+--------------------------------------------------------------------+
| rst_n, en, sel[2:0]      | driven by sg13g2_buf_4, arriving 1 ns to 20 ns after the mean      |
|                          | clock arrival at the registers                                     |
+--------------------------+--------------------------------------------------------------------+
| ch[7:0], enable, ready   | 0.102 pF (the core buffer's input and 100 fF of wiring), required  |
|                          | 0 ns to 20 ns before the next mean clock arrival                   |
+--------------------------+--------------------------------------------------------------------+
| derate                   | 5 % early and late                                                 |
+--------------------------+--------------------------------------------------------------------+
| limits                   | fanout 8, transition 1 ns                                          |
+--------------------------+--------------------------------------------------------------------+

Routing and DRC violations are counted from TritonRoute's last report, the last
``check_antennas`` of detailed routing, and the platform's KLayout deck
(``sg13g2_minimal.lydrc``, one thread) on ``6_final.gds``. The deck runs with its global
density rules off (``densityRules=false``), because they judge a chip's area after its fill,
and a 105.5 um block alone breaks each of them. The flow's own ``make lvs`` fails as
installed and is not run.

Slack is read by ``flow/slack.tcl`` in OpenROAD from ``6_final.odb`` and the OpenRCX
extraction ``6_final.spef``, one library loaded at a time, with the SDC (and its 5 % derate)
read after the tree is built and clocks propagated. Each corner's figure is the worse of setup
and hold, and a report that is missing or unreadable, or a ``check_setup`` that is not clean,
fails the bench. The platform has one extraction rule set, so both library corners take the
same parasitics.

The figures below come from ``signoff sim signoff/akamux.toml flow --corner typ -j 1`` at
commit 8b18ca4, on the extracted layout of the routed block. The run took 67 s.

+----------------------------------------------------------------+------------------------------+
| Figure                                                         | Value                        |
+================================================================+==============================+
| route_violations (TritonRoute's last report)                   | 0                            |
+----------------------------------------------------------------+------------------------------+
| antenna_violations (the last check_antennas)                   | 0                            |
+----------------------------------------------------------------+------------------------------+
| drc_violations (the kit's minimal deck, without global         | 0                            |
| density)                                                       |                              |
+----------------------------------------------------------------+------------------------------+
| violations                                                     | 0                            |
+----------------------------------------------------------------+------------------------------+
| setup_slow_ns, hold_slow_ns                                    | 27.477, 0.3177               |
+----------------------------------------------------------------+------------------------------+
| slack_slow_ns                                                  | 0.3177                       |
+----------------------------------------------------------------+------------------------------+
| setup_fast_ns, hold_fast_ns                                    | 28.643, 0.0770               |
+----------------------------------------------------------------+------------------------------+
| slack_fast_ns                                                  | 0.0770                       |
+----------------------------------------------------------------+------------------------------+
| placed_cells                                                   | 112                          |
+----------------------------------------------------------------+------------------------------+

The worst hold slack is that of register-to-register paths at the fast library, against the
0.1 ns hold uncertainty of the SDC. The worst setup paths start at the inputs, 20 ns into the
period.

Planted fault
-------------

``tests/faults/dead_time_one_long.patch`` switches the channel on when the count equals
DEAD_CLOCKS instead of DEAD_CLOCKS - 1, so every channel comes on after three dead clocks.
signoff's ``[[fault]]`` entry ``dead_time_one_long`` expects the row logic_bench to fail.
With the patch applied to a copy of commit 2c0fb34, ``python3 rtl/logic_bench.py`` gave 13
dead-time failures (``failures = 13``), one for each channel edge of the run, and none without
it. The reset test does not see this fault.
