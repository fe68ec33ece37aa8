akamux analog monitor macro
===========================

Description
-----------

akamux brings one of eight internal sense points of a processor die out to one analog pad,
where a tester or an on-board ADC reads it. It is built in IHP SG13G2 on the thick-oxide
sg13_hv devices, runs from the 3.3 V IO supply and takes its controls from 1.2 V core logic.

Each sense point is expected to drive its input through 10 kOhm. An 8:1 mux of T-switches
passes the selected input to a unity-gain buffer. Each T-switch is a front NMOS switch, a
transmission gate and a shunt that holds the middle node of an off channel at the buffer
output, so the output gate of an off switch sees no drain-source voltage and leaks nothing
into the selected input. The buffer is a PMOS-input folded-cascode OTA with a class-AB output
stage and cascode Miller compensation. It drives the pad, which is protected by grounded-gate
sg13_hv devices and the kit's ESD diodes to both rails, into 20 pF. A rail clamp with an RC
trigger protects vddio.

vddio is shared with digital IO drivers, so every path from it to the 10 kOhm-driven input is
filtered. The input pair sits in an n-well fed from vddio through an rhigh resistor and a
9.6 pF cap_cmim (corner 2 kHz to 7 kHz), the output-side PMOS switches of the mux sit in a
well of their own filtered the same way, and the PMOS bias line runs between vddio shields.
Both wells are tied to vddio in power-down, so they follow a supply ramp.

A 6-bit current DAC steers unit currents that track the input pair's tail current between
the two fold nodes and so trims the offset. Its code comes from pins and is set once in production at 27 C and
3.3 V. Control logic on the kit's standard cells decodes the channel select, keeps every
channel off for two clocks between channels, flags ready once the selected channel has
settled and powers the macro down when en is low. A core-supply detector on the vddio side
holds the macro in power-down while vdd_core is absent.

.. code-block:: text

    in0..in7 --[T-switch x8]--+--> ota (+)   folded cascode, PMOS input
    (each via 10k at source)  |               |  cascode Miller into NMOS fold node
                              |          outstage (class AB) --+--> pad  (20 pF + bond pad)
                              |   ota (-) <--------------------+    ggnmos, ggpmos to rails
    iref --> bias --> tail, cascodes, class-AB bias, trimdac unit
    trim[5:0] -> lshift -> trimdac (current into fold nodes)
    clk, rst_n, en, sel[2:0] -> ctrl (1.2 V logic) -> lshift -> mux, power-down
    vddio -- railclamp (rppd + cap_cmim trigger, big NMOS) -- vss

Pins
----

+-----------+------------+---------+----------------------------------------------------------+
| Pin       | Direction  | Domain  | Function                                                 |
+===========+============+=========+==========================================================+
| vddio     | supply     | 3.3 V   | analog supply                                            |
+-----------+------------+---------+----------------------------------------------------------+
| vss       | supply     |         | ground                                                   |
+-----------+------------+---------+----------------------------------------------------------+
| vdd_core  | supply     | 1.2 V   | control logic and level-shifter inputs                   |
+-----------+------------+---------+----------------------------------------------------------+
| in[7:0]   | analog in  | 3.3 V   | sense points, 0.2 V to 1.4 V, each through 10 kOhm       |
+-----------+------------+---------+----------------------------------------------------------+
| pad       | analog out | 3.3 V   | buffer output to the bond pad, high impedance in         |
|           |            |         | power-down                                               |
+-----------+------------+---------+----------------------------------------------------------+
| iref      | analog     | 3.3 V   | 10 uA reference current, sunk from a PMOS diode to vddio |
|           |            |         | (see Electrical characteristics for its wiring)          |
+-----------+------------+---------+----------------------------------------------------------+
| clk       | in         | core    | 20 MHz control clock                                     |
+-----------+------------+---------+----------------------------------------------------------+
| rst_n     | in         | core    | reset, low active, asynchronous assert and synchronous   |
|           |            |         | release                                                  |
+-----------+------------+---------+----------------------------------------------------------+
| en        | in         | core    | enable, low puts the macro in power-down at once         |
+-----------+------------+---------+----------------------------------------------------------+
| sel[2:0]  | in         | core    | channel select, sampled on the rising edge of clk        |
+-----------+------------+---------+----------------------------------------------------------+
| trim[5:0] | in         | core    | offset trim code, offset binary, 100000 is no correction |
+-----------+------------+---------+----------------------------------------------------------+
| ready     | out        | core    | high once the selected channel has had its settling time |
+-----------+------------+---------+----------------------------------------------------------+

The analog subcircuit akamux (netlist/akamux.spice) takes the decoded channel lines ch[7:0]
and enable from the control logic (rtl/ctrl.sv) through the kit's sg13g2_buf_1 cells. The trim
code is not stored in the macro and must be held on trim[5:0] for as long as the macro is
used.

Absolute maximum ratings
------------------------

No overstress has been simulated beyond the cases below, and no device lifetime is implied.
The thick oxide of sg13_hv is the kit's 3.3 V option.

+------------------------------------------+------------------------------------------------+
| Case                                     | Simulated result                               |
+==========================================+================================================+
| 1 kV human-body-model discharge into the | pad peaks at 5.96 V to 6.24 V, vddio at 4.03 V |
| unpowered pad, and into vddio            | to 4.53 V (limit 8 V)                          |
+------------------------------------------+------------------------------------------------+
| vddio step from 3.6 V to 4.0 V with 1 ns | rail-clamp gate below 7 mV, peak current about |
| edges after the supply ramp              | 0.25 mA, almost all of it capacitive           |
+------------------------------------------+------------------------------------------------+

The discharge figures come from the CI run described under Electrical characteristics
(hbm_pad and hbm_vddio rows, schematic). The supply step is part of bench/clamp_ramp.sp, run
by ``signoff sim signoff/akamux.toml clamp_ramp`` at each corner (schematic) and described in
the rail-clamp notes (doc/railclamp.rst).

Recommended operating conditions
--------------------------------

+--------------------------+---------------------------------+-------------------------------+
| Parameter                | Range                           | Note                          |
+==========================+=================================+===============================+
| vddio                    | 3.0 V to 3.6 V                  |                               |
+--------------------------+---------------------------------+-------------------------------+
| vdd_core                 | 1.08 V to 1.32 V                |                               |
+--------------------------+---------------------------------+-------------------------------+
| temperature              | -40 C to 125 C                  |                               |
+--------------------------+---------------------------------+-------------------------------+
| input range              | 0.2 V to 1.4 V                  | on every channel              |
+--------------------------+---------------------------------+-------------------------------+
| source impedance         | 10 kOhm                         | each sense point              |
+--------------------------+---------------------------------+-------------------------------+
| load                     | 20 pF                           | plus the bond pad, 0.25 pF    |
|                          |                                 | (an estimate)                 |
+--------------------------+---------------------------------+-------------------------------+
| reference current        | 10 uA sunk from iref            |                               |
+--------------------------+---------------------------------+-------------------------------+
| clock                    | 20 MHz                          | the timing below scales with  |
|                          |                                 | the period                    |
+--------------------------+---------------------------------+-------------------------------+
| vddio ramp, 0 V to 3.6 V | 10 us or longer (0.36 V/us at   | shorter ramps turn the rail   |
|                          | most)                           | clamp on                      |
+--------------------------+---------------------------------+-------------------------------+

The whole-circuit testbenches ramp vddio from 0 V to its corner value in 10 us
(bench/harness.inc, used by bench/startup.sp and the other whole-circuit decks), and
bench/clamp_ramp.sp ramps it from 0 V to 3.6 V in 1 us to 10 us. A 10 us ramp keeps the
rail-clamp current within 3.15 uA at the three corners and 6.09 uA at the worst crossing
(ff, 125 C, wcs passives), while an 8 us ramp draws 92 uA there (doc/railclamp.rst). The
offset bench ramps vddio in 3 us to shorten its runs and reads its figures after the ramp.

vdd_core may be absent while vddio ramps. The core-supply detector then holds every channel
open and the buffer in power-down, and the sense points see at most 0.06 uA (startup row). In
the testbenches vdd_core ramps over 10 us starting 2 us after vddio, or over 100 us once vddio
is up (bench/startup.sp), and rst_n and en rise after vdd_core is up. en must rise only once
vddio is within 3.0 V to 3.6 V, because ready counts clocks from enable in the core domain
and does not see vddio: if en rises while vddio still ramps, ready can rise before the pad
has settled.

Electrical characteristics
--------------------------

Unless stated otherwise the figures come from the CI run of commit 210e414: ``make test`` on
a clean clone through ``.ci/run``, which ran ``signoff run signoff/akamux.toml``. They were
read from its spec/values.csv with ``make datasheet-figures VALUES=...`` (datasheet/figures.py)
and, for figures that a bench prints but no row judges, with ``datasheet/figures.py --printed
FIGURE`` on the bench's run folders. Minimum and maximum are taken over the three corners at
every temperature that the row runs, and typical is the typ corner at 27 C.

+--------+---------+---------+---------+----------------------------------------+
| Corner | Process | vddio   | Temp    | Passives, vdd_core                     |
+========+=========+=========+=========+========================================+
| typ    | tt      | 3.3 V   | 27 C    | typical, 1.2 V                         |
+--------+---------+---------+---------+----------------------------------------+
| slow   | ss      | 3.0 V   | -40 C   | wcs, 1.08 V                            |
+--------+---------+---------+---------+----------------------------------------+
| fast   | ff      | 3.6 V   | 125 C   | bcs, 1.32 V                            |
+--------+---------+---------+---------+----------------------------------------+

A row whose conditions name -40 C to 125 C runs each corner at -40 C, 27 C and 125 C, one
that names -40 C and 125 C runs them at both ends only, and the others run each corner at its
own temperature. The Netlist column says which netlist was simulated. "Extracted core" means the drawn core (ota, outstage and trimdac) from its
capacitance extraction with every other block as a schematic with estimated wire loads,
"schematic" means schematics only. Figures marked DS come from ``make datasheet-plots`` (see
Curves), which runs each corner at its own temperature only.

+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| Parameter              | Conditions                   | Min    | Typ       | Max    | Unit | Netlist   |
+========================+==============================+========+===========+========+======+===========+
| offset after trim      | trimmed at 27 C and 3.3 V,   | -0.37  |           | 0.30   | mV   | extracted |
|                        | 30 samples, input 0.2, 0.8   |        |           |        |      | core      |
|                        | and 1.4 V, at -40 C and      |        |           |        |      |           |
|                        | 125 C                        |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| offset before trim     | mid code, as above; the      | -2.50  |           | 1.68   | mV   | extracted |
|                        | range of those 30 samples,   |        |           |        |      | core      |
|                        | not a bound                  |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| offset sigma before    | typ corner, 30 samples,      | 0.85   |           | 0.89   | mV   | extracted |
| trim                   | input 0.8 V, at -40 C and    |        |           |        |      | core      |
|                        | 125 C; an estimate, 95 %     |        |           |        |      |           |
|                        | chi-square interval 0.7 mV   |        |           |        |      |           |
|                        | to 1.2 mV                    |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| offset drift after     | no mismatch, against 27 C,   | -0.010 |           | 0.037  | mV   | extracted |
| trim                   | at -40 C and 125 C           |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| trim code found        | 30 samples                   | 23     |           | 38     |      | extracted |
|                        |                              |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| supply rejection       | whole macro, select lines    | 63.6   | 71.7      | 76.4   | dB   | extracted |
| through the mux        | from the level shifters,     |        |           |        |      | core      |
|                        | worst of 10 Hz to 100 kHz    |        |           |        |      |           |
|                        | and of the inputs 0.2, 0.8   |        |           |        |      |           |
|                        | and 1.4 V, -40 C to 125 C    |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| supply rejection       | worst input, -40 C to 125 C  | 63.6   | 71.7      | 77.0   | dB   | extracted |
| through the mux at     |                              |        |           |        |      | core      |
| 10 Hz                  |                              |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| supply rejection       | as above                     | 50.7   | 52.1      | 52.9   | dB   | extracted |
| through the mux at     |                              |        |           |        |      | core      |
| 1 MHz                  |                              |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| supply rejection       | as above                     | 20.4   | 22.3      | 23.6   | dB   | extracted |
| through the mux at     |                              |        |           |        |      | core      |
| 10 MHz                 |                              |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| supply rejection of    | input driven through         | 63.6   | 70.6      | 72.6   | dB   | extracted |
| the core alone         | 10 kOhm, worst of 10 Hz to   |        |           |        |      | core      |
|                        | 100 kHz and of the three     |        |           |        |      |           |
|                        | inputs, -40 C to 125 C       |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| input pair well, DC    | vddio to the filtered well,  | 0.07   | 0.08      | 7.84   | mV   | extracted |
| drop                   | inputs 0.2, 0.8 and 1.4 V,   |        |           |        |      | core      |
|                        | -40 C to 125 C               |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| input pair well,       | -3 dB from vddio to the      | 2.24   | 3.55      | 6.64   | kHz  | extracted |
| corner                 | well, as above               |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| settling time, channel | sel edge to the last 1 mV    | 0.504  | 0.557     | 0.609  | us   | extracted |
| switch 0.2 V to 1.4 V  | crossing, -40 C to 125 C     |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| settling time, channel | as above                     | 0.450  | 0.506     | 0.561  | us   | extracted |
| switch 1.4 V to 0.2 V  |                              |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| core step settling     | core alone, 1.2 V step with  | 0.359  | 0.413     | 0.444  | us   | extracted |
|                        | 5 ns edges, 1 mV, -40 C to   |        |           |        |      | core      |
|                        | 125 C                        |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| phase margin           | 20 pF and the pad, -40 C to  | 61.9   | 66.6      | 70.6   | deg  | extracted |
|                        | 125 C                        |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| unity-gain frequency   | as above                     | 3.12   | 4.16      | 5.29   | MHz  | extracted |
| of the loop            |                              |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| loop gain at 10 Hz     | as above                     | 107.5  | 109.8     | 113.7  | dB   | extracted |
|                        |                              |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| gain margin            | 20 pF and the pad, DS        | 10.8   | 11.5      | 11.7   | dB   | extracted |
|                        |                              |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| channel error, all     | whole circuit, through the   | -0.43  | -0.28     | -0.19  | mV   | extracted |
| eight channels in turn | control logic                |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| off-channel isolation  | 10 MHz, 2.1 fF line coupling | 63.4   | 63.5      | 63.5   | dB   | extracted |
|                        | (estimate)                   |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| off-channel isolation  | as above                     | 58.1   | 58.2      | 58.4   | dB   | extracted |
| at the mux output      |                              |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| off-channel isolation  | as above                     | 57.6   | 57.6      | 57.6   | dB   | extracted |
| relative to the        |                              |        |           |        |      | core      |
| on-channel response    |                              |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| vddio supply current   | enabled and settled, with    |        | 0.126     |        | mA   | extracted |
|                        | the 10 uA reference          |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| pad leakage in         | 125 C, 3.6 V, pad 0 V to     | -17.4  |           | -2.15  | nA   | extracted |
| power-down             | 1.5 V, positive into the pad |        |           |        |      | core      |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| sense-point current at | vddio ramp with vdd_core     | -0.148 | -0.134 to | 0.006  | uA   | extracted |
| start-up               | absent, then vdd_core ramp   |        | 0.005     |        |      | core      |
|                        | and drop                     |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| headroom, smallest vds | signal-path devices, input   | 52.7   | 63.8 to   | 63.9   | mV   | schematic |
| - vdsat                | 0.2 V and 1.4 V              |        | 63.9      |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+
| rail-clamp current in  | 0 V to 3.6 V                 | 2.57   | 2.62      | 3.15   | uA   | schematic |
| a 10 us supply ramp    |                              |        |           |        |      |           |
+------------------------+------------------------------+--------+-----------+--------+------+-----------+

Every row of the CI run met its limit, the specification's or the project's own.
Supply rejection at 10 Hz is 63.6 dB at fast, below the 70 dB at DC that the offset budget
assumes. The offset rows trim at 3.3 V and measure at the corner's own supply, so their
figures include that effect.

The supply rejection through the mux holds with a reference source that adds no capacitance
to vss on iref. The reference diode's gate is iref itself, so capacitance from iref to vss
divides vddio onto the PMOS bias line: 1 pF of reference wiring to vss lowers the figure at
1 MHz from 51.0 dB to 38.0 dB and the worst figure up to 100 kHz from 72.6 dB to 65.0 dB
(psrr_mux deck at typ and 125 C with 1 pF added from iref to vss). The reference line
should therefore run between vddio shields, as the PMOS bias line inside the macro does. The
1 MHz figure also rests on that line's route, which is not drawn yet and is modelled as
100 fF of wiring to vddio.

The power-down supply current and the output impedance as figures of their own have not been
simulated. The slew rate is measured by the model bench's slewing run in transistors and given
under Behavioural model.

Output noise
------------

The output noise is an estimate. ngspice has no periodic noise analysis and its devices make
no noise in a transient, so the figures come from a small-signal noise analysis at the
operating point: enabled, channel 0 selected at 0.8 V, trim at mid code, 20 pF and the pad on
the output. They were made by ``make datasheet-plots`` at commit 210e414 (``signoff sim
bench/datasheet.toml noise --corner typ --out build/datasheet/noise -j 2``, typ corner at
27 C only) on the extracted core with the mux, bias and pad protection as schematics. The
10 kOhm source resistors are noiseless except in the last row, and the reference current
source is noiseless.

+------------------------------------------------+--------------+----------------+-----------------+
| Figure                                         | 10 Hz to     | Density at     | Density at      |
|                                                | 10 MHz       | 1 kHz          | 100 kHz         |
+================================================+==============+================+=================+
| mux and buffer                                 | 122.1 uV rms | 111.3 nV/rtHz  | 35.7 nV/rtHz    |
+------------------------------------------------+--------------+----------------+-----------------+
| buffer alone, through 10 kOhm                  | 121.3 uV rms | 111.2 nV/rtHz  | 35.5 nV/rtHz    |
+------------------------------------------------+--------------+----------------+-----------------+
| mux and buffer with the source's 10 kOhm noise | 126.7 uV rms |                |                 |
+------------------------------------------------+--------------+----------------+-----------------+

The mux adds 15 uV rms in quadrature. The deck prints the channel noise of the selected
T-switch's output NMOS as 7.28 uV, and its front NMOS is of the same size and bias. The
transmission gate's PMOS, whose well is at vddio, is off at 0.8 V and reads 0.0001 uV. The
kit's model can give a fully-on thick-oxide switch negative thermal noise, which would make
the figure with the mux read low, but every figure with the mux reads above the one without
it. The one poly resistor in the buffer path is the rhigh of the pair's well filter, whose
noise, low-passed by the well capacitor, reaches the input through the pair's body effect, and
the deck checks that the kit's poly resistors make their thermal noise in this analysis (the
ratio to an ideal resistor of the same value reads 1.000 for rppd and 1.002 for rhigh). The
rhigh check was added to the deck after the run named above, and the deck run again with it
gave the same figures. KLU gives no noise analysis, so the deck selects the sparse solver after the
configuration's options.

Control timing
--------------

The control logic (rtl/ctrl.sv) runs on clk and samples en, rst_n and sel on its rising edge.
rst_n and en are combined. Either one low clears every output at once, without a clock: every
channel opens, the macro goes into power-down and ready falls. Their release passes a
two-stage synchroniser. Counted in rising clk edges after the pin changes:

+-------------------------------------+--------+---------------------------------------------+
| Event                               | Edges  | At 20 MHz                                   |
+=====================================+========+=============================================+
| en and rst_n high to bias on        | 3      | 100 ns to 150 ns                            |
| (enable)                            |        |                                             |
+-------------------------------------+--------+---------------------------------------------+
| bias on to the selected channel on  | 2      | 100 ns                                      |
+-------------------------------------+--------+---------------------------------------------+
| bias on to ready                    | 80     | 4 us                                        |
+-------------------------------------+--------+---------------------------------------------+
| sel change to every channel off     | 1      | up to 50 ns                                 |
+-------------------------------------+--------+---------------------------------------------+
| every channel off to the new        | 2      | 100 ns (two dead clocks)                    |
| channel on                          |        |                                             |
+-------------------------------------+--------+---------------------------------------------+
| channel off to ready                | 40     | 2 us                                        |
+-------------------------------------+--------+---------------------------------------------+
| en or rst_n low to power-down       | none   | asynchronous                                |
+-------------------------------------+--------+---------------------------------------------+

A change of sel before the first ready after enable restarts the full 80 clocks. A change
inside the dead time is taken at the next edge, and the channel that was last selected comes
on after two dead clocks from there. sel should be held steady around the rising clk edge.
The whole-circuit testbenches move it 25 ns before an edge, as a source on the other clock
phase would (doc/cosim.rst).

``make ctrl-tb`` runs the testbench rtl/ctrl_tb.sv on rtl/ctrl.sv in Icarus and reports, with
the pins moved 25 ns before an edge: enable 125 ns and ready 4125 ns after en, and for a
change of sel, every channel off 25 ns, the new channel on 125 ns and ready 2025 ns after the
sel edge, with 42245 checks and no failure. tests/test_ctrl_gates.py times the same events
on the gate netlist in ngspice. The ready output rises about 1.4 us after the slowest
whole-circuit settling time above.

The logic's own checks ran in the CI run of commit 210e414. The logic bench
(``signoff sim signoff/akamux.toml logic``, rtl/logic_bench.py) runs rtl/ctrl.sv in Verilator
through ngspice's d_cosim around the Verilog-A model of mux and buffer, with a 100 kOhm tester
load to 2.5 V on the pad. It selects every channel in a scrambled order, moves sel near a clock
edge, drops en during a settling and asserts rst_n in every state, and checks one-hot
selection, the two dead clocks, ready at 4 us after enable and 2 us after a change, the pad
within 1 mV of the channel at ready, and power-down on en low. The reset test runs
rtl/ctrl_reset_tb.sv in Icarus on the source and on the synthesised netlist. The stock
OpenROAD flow places and routes ctrl on the kit's cells (flow/ctrl_flow.py) and times it at
the slow and fast libraries with a 5 % derate. doc/logic.rst describes the three.

+-----------------------------------------+-----------+------------------------------------------+
| Check                                   | Result    | Note                                     |
+=========================================+===========+==========================================+
| logic bench failures                    | 0         | 10 ready edges, 13 channel edges,        |
|                                         |           | largest pad error at ready 0.21 mV       |
+-----------------------------------------+-----------+------------------------------------------+
| unknown outputs after reset             | 0         | source and synthesised netlist           |
+-----------------------------------------+-----------+------------------------------------------+
| routing, antenna and DRC violations     | 0         | 112 cells placed; the kit's density      |
|                                         |           | rules judge a whole chip and are off     |
+-----------------------------------------+-----------+------------------------------------------+
| worst slack, slow library               | 0.318 ns  | hold; setup slack 27.5 ns at 20 MHz      |
+-----------------------------------------+-----------+------------------------------------------+
| worst slack, fast library               | 0.077 ns  | hold; setup slack 28.6 ns                |
+-----------------------------------------+-----------+------------------------------------------+

Offset trim
-----------

The trim code steers 63 unit currents, which track the input pair's tail current, between
the two fold nodes, and one fixed unit on the other side balances code 100000. A higher code
lowers the offset, measured as pad minus input. The transfer is monotonic with a step of
about 0.25 mV and a range of about +-8 mV.

+------------------+-----------------+-----------------+-----------------------------------+
| Figure           | Min             | Max             | Condition                         |
+==================+=================+=================+===================================+
| LSB              | 0.2481 mV       | 0.2625 mV       | tt, ss and ff, nominal and 30     |
|                  |                 |                 | samples each                      |
+------------------+-----------------+-----------------+-----------------------------------+
| range, half the  | 7.81 mV         | 8.27 mV         | as above                          |
| span of codes 0  |                 |                 |                                   |
| to 63            |                 |                 |                                   |
+------------------+-----------------+-----------------+-----------------------------------+
| worst DNL        | -0.081 LSB      | +0.118 LSB      | as above, monotonic in every run  |
+------------------+-----------------+-----------------+-----------------------------------+

These come from ``make trim-sweep`` (trim/sweep.py), which sweeps the codes on operating
points of the schematic core at 27 C and 3.3 V with the input at 0.8 V through 10 kOhm, and
are listed in full in doc/trim_sweep.rst.

Procedure
~~~~~~~~~

The part is trimmed once, at 27 C and 3.3 V, through one channel whose sense point the tester
forces to 0.8 V. The search (trim/search.py) is a six-bit successive approximation on the
sign of the offset, from the most significant bit down, with the code applied on trim[5:0].
A bit is kept when the offset at the trial code is still positive. A sign search ends
anywhere within one step, so the code found and the code above it are compared, and the one
with the smaller offset is kept. The search takes at most seven readings, and a reading that
is missing or not a number stops it.

The offset bench (trim/offset.py) runs the search in one transient of the whole circuit and
gives the timing:

+-------------------------------------------------+--------------------------------------+
| Step                                            | Time                                 |
+=================================================+======================================+
| supplies ramp, macro enabled, channel selected, | 8 us before the first reading starts |
| forced input steps from 0.2 V to 0.8 V          |                                      |
+-------------------------------------------------+--------------------------------------+
| each reading: new code on the pins, then the    | 2 us a reading                       |
| pad minus the input averaged over the last      |                                      |
| 0.5 us                                          |                                      |
+-------------------------------------------------+--------------------------------------+
| search of seven readings                        | 14 us, 22 us from the supply ramp    |
+-------------------------------------------------+--------------------------------------+

The trim pins are driven through 1 kOhm and 10 pF of probe and wiring in that bench. In the
CI run the searches found codes 23 to 38 (trim code row above), and the trimmed offset held
within -0.37 mV to 0.30 mV at -40 C and 125 C against the specification's 2 mV.

The same search was run on the Verilog-A model by ``make model-trim``
(trim/production.py, doc/production_trim.rst), as a tester would run it. Each of the 90 parts
is the model with one transistor sample's untrimmed offset at 27 C and 3.3 V from the CI run of
commit b09660d (the CI run of commit 2c9db24 gave the same 90 figures), at the parameters
that the model bench takes at its corner. The tester forces
the channel to 0.8 V in 100 uV steps, reads the pad in 10 uV steps with 20 uV rms of seeded
noise, averages four readings a step and passes a part whose last reading lies within 0.3 mV.
Every part passed in six tester steps, with codes 22 to 36 and a trimmed model offset of
-0.142 mV to +0.132 mV.

Behavioural model
-----------------

model/akamux.va is a Verilog-A model of mux and buffer for system simulation, compiled by
OpenVAF (``make model``) and wrapped with the macro's pins in model/akamux_model.spice. It
holds the input pair's transconductance with its tail-limited slewing, the Miller integrator,
the output stage's pole and drive, the offset with its trim, the supply coupling, and the mux's
on resistance, node capacitances and off coupling. doc/model.rst gives its equations and
parameters. The model bench (``signoff sim signoff/akamux.toml model``) sets the parameters
from short block runs in transistors at each corner, then settles the 0.2 V to 1.4 V channel
step into 20 pF and the pad on both the model and the transistors.

+--------+-------------------+-------------------+-----------------+------------------+
| Corner | Model settling    | Transistor        | Error, worst    | Slew rate, rise  |
|        | (us), rise / fall | settling (us)     | edge            | / fall (V/us)    |
+========+===================+===================+=================+==================+
| typ    | 0.521 / 0.506     | 0.531 / 0.480     | +5.32 % (fall)  | 4.26 / 4.51      |
+--------+-------------------+-------------------+-----------------+------------------+
| slow   | 0.534 / 0.516     | 0.543 / 0.495     | +4.36 % (fall)  | 3.86 / 4.12      |
+--------+-------------------+-------------------+-----------------+------------------+
| fast   | 0.505 / 0.496     | 0.525 / 0.469     | +5.76 % (fall)  | 4.83 / 5.01      |
+--------+-------------------+-------------------+-----------------+------------------+

The figures come from the model bench in the CI run of commit 210e414, each corner at its
own supply and temperature, with the core extracted and the other blocks as schematics. The
specification allows the model's settling time to differ from the transistors' by 15 % on
either edge. The slew rate is read from the bench's slewing run of the buffer in transistors.
The model's records (settling against step and load, supply rejection to 100 MHz and the
scan of all 64 trim codes) are in doc/model.rst.

Curves
------

Every curve below was made by ``make datasheet-plots VALUES=...`` at commit 210e414, with
VALUES set to the spec/values.csv of the CI run of that commit, unless its caption says
otherwise. The target runs ``signoff sim bench/datasheet.toml BENCH --out
build/datasheet/BENCH -j 2`` for the bench loop at every corner and for settle and noise with
``--corner typ``, then the plot scripts under datasheet/. bench/datasheet.toml lists the same
cells as signoff/akamux.toml, so the core is simulated from its extraction, and judges no
row. Its decks are copies of bench/loop.sp and bench/settle.sp that write their curves into
the run folder. The phase margin and the settling time that they print equal those of the CI
run at the same corner and temperature. The supply-rejection curve is read from the psrr_mux
runs of the CI run itself, which sweep to 100 MHz.

.. figure:: psrr.png

   Supply rejection through the mux (the whole macro with its select lines from the level
   shifters), worst of the inputs 0.2 V, 0.8 V and 1.4 V and of -40 C, 27 C and 125 C at each
   frequency, for each corner (extracted core, psrr_mux runs of the CI run). The dashed line
   is the own row psrr_mux (60 dB up to 100 kHz) and the triangle psrr_1mhz (50 dB at 1 MHz).

.. figure:: loop_gain.png

   Loop gain and phase of the buffer loop into 20 pF and the pad, broken at the inverting
   input (extracted core, typ at 27 C).

.. figure:: settling.png

   Pad against time for the channel switch from 0.2 V to 1.4 V and back, from the sel0 edge
   at the pin (whole circuit with the core extracted, through the control logic, typ at 27 C).
   The lower panels show the error against the value read 8 us after the edge, clipped at
   5 mV, with the 1 mV band shaded. Before the rising step the pad falls by about 60 mV
   during the two dead clocks, while no channel drives the buffer input.

.. figure:: offset_histogram.png

   Offset before trim (mid code) and after trim at each corner, from the rows
   offset_untrimmed and offset_trimmed of the CI run of commit 210e414 (whole circuit with the
   core extracted), plotted by ``datasheet/plot_offset.py`` in ``make datasheet-plots`` with
   VALUES set to that run's spec/values.csv. Each of the 30 samples gives a figure at 0.2 V, 0.8 V and 1.4 V at -40 C and
   at 125 C. values.csv lists a value that repeats within one run once, so a corner can show
   fewer than 180 figures.

.. figure:: trim_transfer.png

   Offset against trim code and the step error of each code (schematic core, 27 C, 3.3 V,
   input 0.8 V through 10 kOhm, operating points). The nominal circuit is shown at tt, ss and
   ff, and mismatch samples 1 to 3 of each process in grey, from ``trim/sweep.py --samples 3``
   in ``make datasheet-plots``.

.. figure:: output_noise.png

   Output noise density with and without the mux (extracted core, typ at 27 C, estimate).

.. figure:: core_layout.png

   Layout of the core (ota with the pair's well filter, outstage and trimdac), drawn by
   ``make layout`` (layout/core.py) and plotted by ``make layout-plot`` at commit 210e414
   (doc/layout.rst). The cell measures 373.6 um x 147.7 um.

Pending
-------

The differential sense mode for remote rail sensing is not built, and signoff/pending lists
it. Every other row of the specification is built and met in the CI run named above.
