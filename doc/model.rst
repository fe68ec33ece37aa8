Verilog-A model
===============

The Verilog-A model describes the mux and the buffer of akamux in continuous time, for runs
too long for the transistor netlists. ``model/akamux.va`` holds two modules, akamux_mux and
akamux_buffer, which ``make model`` compiles with OpenVAF into ``build/model/akamux.osdi``.
``model/akamux_model.spice`` joins them in the subcircuit akamux_model, whose pins are those of
the transistor top level akamux, so a deck can take either. The level shifters and the
core-supply detector are reduced to smooth thresholds on the core-side pins, and the bias to
one resistor on iref. The model has no noise, no mismatch and no temperature of its own. Its
parameters are taken from block runs at the corner to be modelled.

Pins and thresholds
-------------------

Every core-side pin (enable, ch0 to ch7, trim0 to trim5) is read against half of vdd_core
through

.. math::

   H(v, v_t) = \tfrac{1}{2}\left(1 + \tanh\frac{v - v_t}{v_{logic}}\right)

with ``vlogic`` = 20 mV. Both modules are enabled by

.. math::

   e = H(V_{vdd\_core}, v_{core,min})\; H(V_{enable}, V_{vdd\_core}/2)

so that the macro stays off while vdd_core is below ``vcore_min`` = 0.7 V, as the core-supply
detector holds it. The trim code is the weighted sum of the six trim pins, in offset binary:

.. math::

   n = \sum_{k=0}^{5} 2^k\, H(V_{trim_k}, V_{vdd\_core}/2)

iref is tied to vddio through ``rref``, which stands for the bias's reference diode at 10 uA.

Buffer
------

The buffer is a two-stage amplifier with its Miller current fed back through a cascode, as in
the folded-cascode OTA and class-AB output stage of the transistor core. All offsets, the trim
and the DC supply sensitivity are referred to the input:

.. math::

   v_d = V_{inp} - V_{inn} + v_{os} - lsb\,(n - 32) + k_{supply}\,(V_{vddio} - v_{dd0})

A higher code lowers the offset, and code 32 adds no correction. The input pair delivers its
transconductance for small signals and no more than the tail current while slewing:

.. math::

   i_1 = e\, I_{sr} \tanh\frac{g_{m1} v_d}{I_{sr}}, \qquad
   I_{sr} = \begin{cases} isr\_rise & v_d > 0 \\ isr\_fall & v_d \le 0 \end{cases}

Both branches have the slope ``gm1`` at zero and no curvature there, so the current stays
smooth where the slewing current changes. The first stage's output is the gate node
:math:`V_g`, loaded by :math:`r_1 = a_0 / (g_{m1} g_{m2} r_{out})` and ``cgate``. The Miller
capacitance ``cc`` sits between the pad and an AC ground at the cascode, and its current is
fed into the gate node, which makes the integrator:

.. math::

   i_1 + \frac{V_g}{r_1} + c_{gate}\frac{dV_g}{dt} - c_c\frac{dV_{pad}}{dt} = 0

The output stage is inverting, with its drive limited to ``imax``. With :math:`i_{pad}` the
current into the pad from the load, the pad node obeys

.. math::

   e\left(I_{max}\tanh\frac{g_{m2} V_g}{I_{max}} + \frac{V_{pad}}{r_{out}}\right)
   + (c_c + c_{out})\frac{dV_{pad}}{dt} + g_{leak} V_{pad}
   + c_{supply}\frac{d(V_{pad} - V_{vddio})}{dt} = i_{pad}

In power-down only ``gleak`` and the capacitances remain, so the pad is high impedance. The
non-inverting input carries ``cin`` to vss and ``cwell`` to vddio, the latter for the pair's
well, which is tied to vddio. The inverting input draws no current.

For small signals the open-loop gain into a pad load :math:`C_L` (every pad capacitance but
``cc``) is

.. math::

   A(s) = \frac{g_{m1} g_{m2}}{\left(\frac{1}{r_1} + s c_{gate}\right)
          \left(\frac{1}{r_{out}} + s (c_c + C_L)\right) + s\, g_{m2} c_c}

which has the DC gain ``a0``, a unity-gain frequency near :math:`g_{m1}/(2\pi c_c)` and a
second pole near :math:`g_{m2} c_c / (2\pi c_{gate} (c_c + C_L))`. A large step slews at
``isr_rise / cc`` or ``isr_fall / cc``. Only the ratio of ``gm2`` to ``cgate`` sets the second
pole and ``rout`` only splits ``a0`` between the stages, so both stay at design estimates and
``cgate`` is fitted.

Mux
---

Each channel k conducts between its input and the mux output (the buffer's non-inverting
input) with

.. math::

   i_k = V_{in_k, out}\left(\frac{e\, H(V_{ch_k}, V_{vdd\_core}/2)}{r_{on}} + \frac{1}{r_{off}}\right)
   + c_{off}\frac{dV_{in_k, out}}{dt}

Every input carries ``cmuxin`` to vss and the output ``cmuxout``. The on resistance does not
depend on the level, although the transistor T-switch runs from 0.76 kOhm at 0.2 V to
1.30 kOhm at 1.4 V at typ, so the model takes the mean of three levels.

Parameters
----------

The model bench (``model/bench.py``) sets every parameter from short transistor runs at the
corner, on the same netlists as the specification rows: the extracted core, with the mux,
bias and pad protection as schematics. It has five block runs.

+-------+------------------------------------------------------------------------+
| Run   | Deck                                                                   |
+=======+========================================================================+
| loop  | the core in unity gain, input at 0.8 V through 10 kOhm, 20 pF and the  |
|       | bond pad at the pad, loop broken with zero-DC probes (Tian), AC from   |
|       | 1 mHz to 1 GHz                                                         |
+-------+------------------------------------------------------------------------+
| pad   | the core in power-down, pad driven at 0.8 V, AC at 1 MHz from the pad  |
|       | and from vddio, and the netlist's Miller capacitors alone between a    |
|       | source and ground                                                      |
+-------+------------------------------------------------------------------------+
| input | input held at 0.8 V by a source, operating points at codes 0, 32 and   |
|       | 63, AC at 100 kHz from the input and from vddio, AC at 1 Hz from vddio |
+-------+------------------------------------------------------------------------+
| slew  | steps from 0.2 V to 1.4 V and back at the input, rate from 25 % to     |
|       | 75 % of the swing                                                      |
+-------+------------------------------------------------------------------------+
| mux   | mux8 alone with channel 0 on, at 0.2, 0.8 and 1.4 V, about 10 uA       |
|       | through 100 kOhm for the on resistance, AC at 100 kHz for the          |
|       | capacitances                                                           |
+-------+------------------------------------------------------------------------+

``gm1`` and ``cgate`` are fitted to the measured loop gain from one third to twice its
unity-gain frequency, which sets the closed loop's poles and so its linear settling. The fit
starts from the pair that meets the unity-gain frequency and phase margin exactly. The off
coupling of mux8 reads below 0.002 fF in magnitude at every corner, and a negative mean is
taken as zero, so ``coff`` is 0. The isolation row's coupling comes from the estimated line
coupling between neighbouring inputs, which the model leaves to the deck. The values below
are those of the typ run listed under Model bench.

+-----------+---------------------------------------+------------------------------------------+-------------+
| Parameter | Meaning                               | Block run                                | typ         |
+===========+=======================================+==========================================+=============+
| gm1       | input pair transconductance           | loop, fitted with cgate                  | 106.7 uS    |
+-----------+---------------------------------------+------------------------------------------+-------------+
| cgate     | gate node capacitance (second pole)   | loop, fitted with gm1                    | 2.23 pF     |
+-----------+---------------------------------------+------------------------------------------+-------------+
| a0        | open-loop DC gain                     | loop, gain at 1 mHz                      | 4.44e5      |
+-----------+---------------------------------------+------------------------------------------+-------------+
| cc        | Miller capacitance                    | pad, Miller capacitors alone             | 3.76 pF     |
+-----------+---------------------------------------+------------------------------------------+-------------+
| isr_rise  | tail current of a rising step         | slew, rising rate times cc               | 16.1 uA     |
+-----------+---------------------------------------+------------------------------------------+-------------+
| isr_fall  | tail current of a falling step        | slew, falling rate times cc              | 17.1 uA     |
+-----------+---------------------------------------+------------------------------------------+-------------+
| gm2       | output stage transconductance         | design estimate                          | 1 mS        |
+-----------+---------------------------------------+------------------------------------------+-------------+
| rout      | output stage resistance               | design estimate                          | 100 kOhm    |
+-----------+---------------------------------------+------------------------------------------+-------------+
| imax      | output drive                          | default of the model                     | 1 mA        |
+-----------+---------------------------------------+------------------------------------------+-------------+
| cin       | buffer input to vss                   | input, input capacitance less cwell      | 15.6 fF     |
+-----------+---------------------------------------+------------------------------------------+-------------+
| cwell     | buffer input to vddio (pair well)     | input, input current from vddio          | 0.418 pF    |
+-----------+---------------------------------------+------------------------------------------+-------------+
| cout      | pad to vss                            | pad, pad capacitance less cc and csupply | 0.485 pF    |
+-----------+---------------------------------------+------------------------------------------+-------------+
| csupply   | pad to vddio                          | pad, pad current from vddio              | 0.544 pF    |
+-----------+---------------------------------------+------------------------------------------+-------------+
| gleak     | pad conductance in power-down         | default of the model                     | 1 pS        |
+-----------+---------------------------------------+------------------------------------------+-------------+
| vos       | input offset at code 32               | input, offset at code 32 plus 0.8 V / a0 | -0.275 mV   |
+-----------+---------------------------------------+------------------------------------------+-------------+
| lsb       | trim step                             | input, offsets at codes 0 and 63         | 0.2557 mV   |
+-----------+---------------------------------------+------------------------------------------+-------------+
| ksupply   | DC supply sensitivity, input-referred | input, pad gain from vddio at 1 Hz       | -0.257 mV/V |
+-----------+---------------------------------------+------------------------------------------+-------------+
| vdd0      | supply at which vos holds             | vddio of the corner                      | 3.3 V       |
+-----------+---------------------------------------+------------------------------------------+-------------+
| rref      | iref to vddio                         | input, vddio less iref at 10 uA          | 103.7 kOhm  |
+-----------+---------------------------------------+------------------------------------------+-------------+
| ron       | channel on resistance                 | mux, mean of 0.2, 0.8 and 1.4 V          | 996 Ohm     |
+-----------+---------------------------------------+------------------------------------------+-------------+
| roff      | channel off resistance                | default of the model                     | 1 TOhm      |
+-----------+---------------------------------------+------------------------------------------+-------------+
| cmuxin    | each mux input to vss                 | mux, on-channel input                    | 14.3 fF     |
+-----------+---------------------------------------+------------------------------------------+-------------+
| cmuxout   | mux output to vss                     | mux, on-channel output                   | 97.8 fF     |
+-----------+---------------------------------------+------------------------------------------+-------------+
| coff      | off input to mux output               | mux, off input into the held output      | 0 fF        |
+-----------+---------------------------------------+------------------------------------------+-------------+

Model bench
-----------

The row model_settling runs the bench at every corner and compares the settling of the model
with that of the transistor macro (akamux) on the same deck. Both supplies ramp up from zero
(vddio within 3 us, vdd_core from 0.5 us to 3.5 us), enable rises at 4 us, and the core-side
pins are driven through the kit's sg13g2_buf_1 cells with the trim at code 100000. Select
rises at 8 us to move from channel 0 (0.2 V) to channel 1 (1.4 V), which turns on 100 ns after
channel 0 turns off, and falls at 18 us to move back. The other inputs sit at 0.6, 1.0, 0.35,
1.25, 0.8 and 0.5 V, every sense point is connected through 10 kOhm, and the pad carries 20 pF
and the 0.25 pF bond pad. The settling time runs from the select edge to the last crossing of
a 1 mV band around the value read 8 us later. Steps are held to 5 ns, and a stopped transient
is repeated with 3 ns and then 2 ns. The error of each edge is the model's settling time less
the transistors', over the transistors'. settle_error_pct is the larger of the two in
magnitude and must lie within -15 % to 15 %.

The table gives the runs of ``signoff sim signoff/akamux.toml model --corner CORNER -j 1`` at
commit ca56f6f, whose model sources are those of commit 0b432ae. The corners are typ (tt,
3.3 V, 27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 125 C). In these runs the core is
its extraction from the layout, and mux8, bias, lshift, coredet, esd, railclamp and the kit's
buffer cell are schematics, which is why signoff reports the row as met on the schematic. No
transient had to be repeated with smaller steps.

+-----------------------------------+-----------------+-----------------+-----------------+
| Figure                            | typ             | slow            | fast            |
+===================================+=================+=================+=================+
| loop unity-gain frequency (MHz)   | 4.17            | 4.35            | 3.87            |
+-----------------------------------+-----------------+-----------------+-----------------+
| loop phase margin (deg)           | 68.2            | 70.1            | 65.4            |
+-----------------------------------+-----------------+-----------------+-----------------+
| gm1 (uS)                          | 106.7           | 120.9           | 91.2            |
+-----------------------------------+-----------------+-----------------+-----------------+
| cc (pF)                           | 3.76            | 4.14            | 3.39            |
+-----------------------------------+-----------------+-----------------+-----------------+
| cgate (pF)                        | 2.23            | 2.09            | 2.51            |
+-----------------------------------+-----------------+-----------------+-----------------+
| a0                                | 4.44e5          | 4.34e5          | 5.28e6          |
+-----------------------------------+-----------------+-----------------+-----------------+
| isr_rise / isr_fall (uA)          | 16.1 / 17.1     | 16.5 / 17.1     | 16.4 / 17.0     |
+-----------------------------------+-----------------+-----------------+-----------------+
| vos (mV)                          | -0.275          | -0.188          | -0.430          |
+-----------------------------------+-----------------+-----------------+-----------------+
| lsb (mV)                          | 0.2557          | 0.2504          | 0.2685          |
+-----------------------------------+-----------------+-----------------+-----------------+
| ksupply (mV/V)                    | -0.257          | -0.157          | -0.536          |
+-----------------------------------+-----------------+-----------------+-----------------+
| cwell (pF)                        | 0.418           | 0.426           | 0.413           |
+-----------------------------------+-----------------+-----------------+-----------------+
| cout / csupply (pF)               | 0.485 / 0.544   | 0.510 / 0.552   | 0.451 / 0.537   |
+-----------------------------------+-----------------+-----------------+-----------------+
| ron (kOhm)                        | 0.996           | 0.963           | 1.147           |
+-----------------------------------+-----------------+-----------------+-----------------+
| settle_model_us, rise / fall      | 0.5141 / 0.4997 | 0.5156 / 0.5058 | 0.5023 / 0.4943 |
+-----------------------------------+-----------------+-----------------+-----------------+
| settle_transistor_us, rise / fall | 0.5244 / 0.4862 | 0.5346 / 0.4968 | 0.5199 / 0.4777 |
+-----------------------------------+-----------------+-----------------+-----------------+
| error, rise / fall (%)            | -1.965 / +2.768 | -3.556 / +1.796 | -3.389 / +3.457 |
+-----------------------------------+-----------------+-----------------+-----------------+
| settle_error_pct                  | +2.768          | -3.556          | +3.457          |
+-----------------------------------+-----------------+-----------------+-----------------+

The model settles within 3.6 % of the transistors at every corner. It is a little fast on the
rising step and a little slow on the falling one, and its final values agree with the
transistors' within 3 uV. The loop's phase margin and unity-gain frequency in the table are
those of the transistor core, which the fit of ``gm1`` and ``cgate`` reproduces.

Records
-------

Three records run on the model where the transistor netlists would take too long for CI. Each
make target (``make model-settling``, ``make model-psrr``, ``make model-trim-scan``) first runs
the model bench at typ into ``build/model/typ`` for its parameters, then ``model/records.py``
replaces its own section below, which names the run and the commit. No row judges these
figures. Their decks drive the model's core-side pins from ideal sources at the vdd_core
levels, with every sense point through 10 kOhm and the 0.25 pF bond pad at the pad. The
records cover typ only, and none has been run at slow or fast.

Settling against step and load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Channel 0 sits at 0.2 V and channel 1 at 0.2 V plus the step. Select rises at 2 us and falls
at 12 us with the 100 ns dead time of the bench, and the settling time is measured as there.
Each cell gives the rising and the falling step in us, into the load named plus the bond pad.

.. begin model-settling, written by model/records.py (make model-settling)

From the model, with the parameters of the model bench run ``signoff sim signoff/akamux.toml model --corner typ --out build/model/typ -j 1`` at commit f1f8127.

+-----------+-----------------+-----------------+-----------------+-----------------+
| load (pF) | 0.1 V step (us) | 0.3 V step (us) | 0.6 V step (us) | 1.2 V step (us) |
+===========+=================+=================+=================+=================+
| 5         | 0.247 / 0.246   | 0.297 / 0.295   | 0.366 / 0.360   | 0.506 / 0.492   |
+-----------+-----------------+-----------------+-----------------+-----------------+
| 10        | 0.228 / 0.227   | 0.275 / 0.272   | 0.344 / 0.337   | 0.483 / 0.469   |
+-----------+-----------------+-----------------+-----------------+-----------------+
| 20        | 0.258 / 0.258   | 0.305 / 0.302   | 0.373 / 0.366   | 0.513 / 0.499   |
+-----------+-----------------+-----------------+-----------------+-----------------+
| 30        | 0.285 / 0.284   | 0.324 / 0.321   | 0.391 / 0.384   | 0.531 / 0.516   |
+-----------+-----------------+-----------------+-----------------+-----------------+

.. end model-settling

Only the 1.2 V step into 20 pF has transistor figures. The typ run of the model bench above
gives 0.524 us rising and 0.486 us falling, and the settling row of the CI run of commit
b38e621 gives 0.53 us to 0.58 us at typ (extracted core, whole macro with its logic), against
0.513 us and 0.499 us here. The other steps and loads have not been run in transistors. The
5 pF row settles more slowly than the 10 pF row because the lighter load raises the phase
margin of :math:`A(s)` with the typ parameters from 76 deg to 81 deg, which overdamps the
loop.

Supply rejection
~~~~~~~~~~~~~~~~

vddio carries 1 V of AC from 10 Hz to 100 MHz at 20 points a decade, channel 0 is on, every
input sits at the level given, and the pad carries 20 pF. The rejection is the inverse of the
pad's response in dB, and the last column is the worst from 10 Hz to 100 kHz, as in the psrr
row.

.. begin model-psrr, written by model/records.py (make model-psrr)

From the model, with the parameters of the model bench run ``signoff sim signoff/akamux.toml model --corner typ --out build/model/typ -j 1`` at commit 505afcf.

+-----------+-------+--------+-------+--------+---------+-------+--------+---------+------------------+
| input (V) | 10 Hz | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | worst to 100 kHz |
+===========+=======+========+=======+========+=========+=======+========+=========+==================+
| 0.2       | 71.8  | 71.8   | 71.7  | 68.2   | 50.7    | 30.8  | 19.6   | 34.8    | 50.7             |
+-----------+-------+--------+-------+--------+---------+-------+--------+---------+------------------+
| 0.8       | 71.8  | 71.8   | 71.7  | 68.2   | 50.7    | 30.8  | 19.6   | 34.8    | 50.7             |
+-----------+-------+--------+-------+--------+---------+-------+--------+---------+------------------+
| 1.4       | 71.8  | 71.8   | 71.7  | 68.2   | 50.7    | 30.8  | 19.6   | 34.8    | 50.7             |
+-----------+-------+--------+-------+--------+---------+-------+--------+---------+------------------+

.. end model-psrr

The model's supply coupling does not depend on the input level, so the three rows are equal.
The record runs through the mux, whose on resistance of about 1 kOhm adds to the 10 kOhm
source that carries the current of the pair's well capacitance, while the psrr row drives the
core alone through 10 kOhm. That row reads 51.8 dB to 51.9 dB at typ in the CI run of commit
b38e621 (extracted core), against 50.7 dB here. The same deck with ``ron`` set to 1 Ohm,
run by calling ``supply_rejection`` of ``model/records.py`` at commit f86d7c3, reads 51.6 dB
to 100 kHz, 31.7 dB at 1 MHz and 20.3 dB at 10 MHz. The transistor core gives 71.7 dB at
10 Hz, 31.4 dB at 1 MHz and 18.5 dB at 10 MHz at typ (``make datasheet-plots`` at commit
a7c551d, extracted core). The model therefore holds to within 0.3 dB up to 100 kHz and reads
about 2 dB high at 10 MHz. The transistor macro with its mux has not been run for supply
rejection, and nothing above 10 MHz has been compared.

Trim scan
~~~~~~~~~

The eight inputs sit at 0.2, 1.4, 0.6, 1.0, 0.35, 1.25, 0.8 and 0.5 V. For every code from 0
to 63 each channel is selected in turn, and the pad less the selected input is read in mV from
an operating point.

.. begin model-trim-scan, written by model/records.py (make model-trim-scan)

From the model, with the parameters of the model bench run ``signoff sim signoff/akamux.toml model --corner typ --out build/model/typ -j 1`` at commit 278a60f.

+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| code | bits   | ch0 0.2 V | ch1 1.4 V | ch2 0.6 V | ch3 1 V | ch4 0.35 V | ch5 1.25 V | ch6 0.8 V | ch7 0.5 V |
+======+========+===========+===========+===========+=========+============+============+===========+===========+
| 0    | 000000 | +7.908    | +7.905    | +7.907    | +7.906  | +7.907     | +7.905     | +7.906    | +7.907    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 1    | 000001 | +7.652    | +7.649    | +7.651    | +7.650  | +7.652     | +7.650     | +7.651    | +7.651    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 2    | 000010 | +7.396    | +7.393    | +7.395    | +7.394  | +7.396     | +7.394     | +7.395    | +7.396    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 3    | 000011 | +7.141    | +7.138    | +7.140    | +7.139  | +7.140     | +7.138     | +7.139    | +7.140    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 4    | 000100 | +6.885    | +6.882    | +6.884    | +6.883  | +6.885     | +6.882     | +6.883    | +6.884    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 5    | 000101 | +6.629    | +6.626    | +6.628    | +6.627  | +6.629     | +6.627     | +6.628    | +6.628    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 6    | 000110 | +6.373    | +6.371    | +6.372    | +6.372  | +6.373     | +6.371     | +6.372    | +6.373    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 7    | 000111 | +6.118    | +6.115    | +6.117    | +6.116  | +6.117     | +6.115     | +6.116    | +6.117    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 8    | 001000 | +5.862    | +5.859    | +5.861    | +5.860  | +5.862     | +5.860     | +5.861    | +5.861    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 9    | 001001 | +5.606    | +5.603    | +5.605    | +5.604  | +5.606     | +5.604     | +5.605    | +5.606    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 10   | 001010 | +5.351    | +5.348    | +5.350    | +5.349  | +5.350     | +5.348     | +5.349    | +5.350    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 11   | 001011 | +5.095    | +5.092    | +5.094    | +5.093  | +5.094     | +5.092     | +5.093    | +5.094    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 12   | 001100 | +4.839    | +4.836    | +4.838    | +4.837  | +4.839     | +4.837     | +4.838    | +4.838    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 13   | 001101 | +4.583    | +4.581    | +4.582    | +4.582  | +4.583     | +4.581     | +4.582    | +4.583    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 14   | 001110 | +4.328    | +4.325    | +4.327    | +4.326  | +4.327     | +4.325     | +4.326    | +4.327    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 15   | 001111 | +4.072    | +4.069    | +4.071    | +4.070  | +4.072     | +4.069     | +4.071    | +4.071    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 16   | 010000 | +3.816    | +3.813    | +3.815    | +3.814  | +3.816     | +3.814     | +3.815    | +3.816    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 17   | 010001 | +3.561    | +3.558    | +3.560    | +3.559  | +3.560     | +3.558     | +3.559    | +3.560    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 18   | 010010 | +3.305    | +3.302    | +3.304    | +3.303  | +3.304     | +3.302     | +3.303    | +3.304    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 19   | 010011 | +3.049    | +3.046    | +3.048    | +3.047  | +3.049     | +3.047     | +3.048    | +3.048    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 20   | 010100 | +2.793    | +2.791    | +2.792    | +2.791  | +2.793     | +2.791     | +2.792    | +2.793    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 21   | 010101 | +2.538    | +2.535    | +2.537    | +2.536  | +2.537     | +2.535     | +2.536    | +2.537    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 22   | 010110 | +2.282    | +2.279    | +2.281    | +2.280  | +2.282     | +2.279     | +2.281    | +2.281    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 23   | 010111 | +2.026    | +2.023    | +2.025    | +2.024  | +2.026     | +2.024     | +2.025    | +2.025    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 24   | 011000 | +1.770    | +1.768    | +1.770    | +1.769  | +1.770     | +1.768     | +1.769    | +1.770    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 25   | 011001 | +1.515    | +1.512    | +1.514    | +1.513  | +1.514     | +1.512     | +1.513    | +1.514    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 26   | 011010 | +1.259    | +1.256    | +1.258    | +1.257  | +1.259     | +1.257     | +1.258    | +1.258    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 27   | 011011 | +1.003    | +1.001    | +1.002    | +1.001  | +1.003     | +1.001     | +1.002    | +1.003    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 28   | 011100 | +0.748    | +0.745    | +0.747    | +0.746  | +0.747     | +0.745     | +0.746    | +0.747    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 29   | 011101 | +0.492    | +0.489    | +0.491    | +0.490  | +0.492     | +0.489     | +0.490    | +0.491    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 30   | 011110 | +0.236    | +0.233    | +0.235    | +0.234  | +0.236     | +0.234     | +0.235    | +0.235    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 31   | 011111 | -0.020    | -0.022    | -0.020    | -0.021  | -0.020     | -0.022     | -0.021    | -0.020    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 32   | 100000 | -0.275    | -0.278    | -0.276    | -0.277  | -0.276     | -0.278     | -0.277    | -0.276    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 33   | 100001 | -0.531    | -0.534    | -0.532    | -0.533  | -0.531     | -0.533     | -0.532    | -0.532    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 34   | 100010 | -0.787    | -0.790    | -0.788    | -0.789  | -0.787     | -0.789     | -0.788    | -0.787    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 35   | 100011 | -1.042    | -1.045    | -1.043    | -1.044  | -1.043     | -1.045     | -1.044    | -1.043    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 36   | 100100 | -1.298    | -1.301    | -1.299    | -1.300  | -1.299     | -1.301     | -1.300    | -1.299    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 37   | 100101 | -1.554    | -1.557    | -1.555    | -1.556  | -1.554     | -1.556     | -1.555    | -1.555    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 38   | 100110 | -1.810    | -1.812    | -1.811    | -1.811  | -1.810     | -1.812     | -1.811    | -1.810    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 39   | 100111 | -2.065    | -2.068    | -2.066    | -2.067  | -2.066     | -2.068     | -2.067    | -2.066    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 40   | 101000 | -2.321    | -2.324    | -2.322    | -2.323  | -2.321     | -2.323     | -2.322    | -2.322    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 41   | 101001 | -2.577    | -2.580    | -2.578    | -2.579  | -2.577     | -2.579     | -2.578    | -2.577    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 42   | 101010 | -2.832    | -2.835    | -2.833    | -2.834  | -2.833     | -2.835     | -2.834    | -2.833    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 43   | 101011 | -3.088    | -3.091    | -3.089    | -3.090  | -3.089     | -3.091     | -3.090    | -3.089    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 44   | 101100 | -3.344    | -3.347    | -3.345    | -3.346  | -3.344     | -3.346     | -3.345    | -3.345    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 45   | 101101 | -3.600    | -3.602    | -3.601    | -3.602  | -3.600     | -3.602     | -3.601    | -3.600    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 46   | 101110 | -3.855    | -3.858    | -3.856    | -3.857  | -3.856     | -3.858     | -3.857    | -3.856    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 47   | 101111 | -4.111    | -4.114    | -4.112    | -4.113  | -4.111     | -4.114     | -4.112    | -4.112    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 48   | 110000 | -4.367    | -4.370    | -4.368    | -4.369  | -4.367     | -4.369     | -4.368    | -4.367    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 49   | 110001 | -4.623    | -4.625    | -4.623    | -4.624  | -4.623     | -4.625     | -4.624    | -4.623    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 50   | 110010 | -4.878    | -4.881    | -4.879    | -4.880  | -4.879     | -4.881     | -4.880    | -4.879    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 51   | 110011 | -5.134    | -5.137    | -5.135    | -5.136  | -5.134     | -5.136     | -5.135    | -5.135    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 52   | 110100 | -5.390    | -5.392    | -5.391    | -5.392  | -5.390     | -5.392     | -5.391    | -5.390    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 53   | 110101 | -5.645    | -5.648    | -5.646    | -5.647  | -5.646     | -5.648     | -5.647    | -5.646    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 54   | 110110 | -5.901    | -5.904    | -5.902    | -5.903  | -5.901     | -5.904     | -5.903    | -5.902    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 55   | 110111 | -6.157    | -6.160    | -6.158    | -6.159  | -6.157     | -6.159     | -6.158    | -6.158    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 56   | 111000 | -6.413    | -6.415    | -6.413    | -6.414  | -6.413     | -6.415     | -6.414    | -6.413    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 57   | 111001 | -6.668    | -6.671    | -6.669    | -6.670  | -6.669     | -6.671     | -6.670    | -6.669    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 58   | 111010 | -6.924    | -6.927    | -6.925    | -6.926  | -6.924     | -6.926     | -6.925    | -6.925    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 59   | 111011 | -7.180    | -7.183    | -7.181    | -7.182  | -7.180     | -7.182     | -7.181    | -7.180    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 60   | 111100 | -7.435    | -7.438    | -7.436    | -7.437  | -7.436     | -7.438     | -7.437    | -7.436    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 61   | 111101 | -7.691    | -7.694    | -7.692    | -7.693  | -7.691     | -7.694     | -7.693    | -7.692    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 62   | 111110 | -7.947    | -7.950    | -7.948    | -7.949  | -7.947     | -7.949     | -7.948    | -7.948    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 63   | 111111 | -8.203    | -8.205    | -8.204    | -8.204  | -8.203     | -8.205     | -8.204    | -8.203    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+

.. end model-trim-scan

The scan runs from +7.908 mV at code 0 to -8.203 mV at code 63 in steps of 0.2557 mV, and
the channels differ by at most 3 uV, which is the finite loop gain acting on their levels. The
transistor code sweep at tt (Trim DAC code sweep, schematic, 27 C) gives the same 0.2557 mV
step, a range of 8.055 mV each way and -0.2765 mV at code 32, as it must, because ``lsb`` and
``vos`` come from the transistors' offsets at codes 0, 32 and 63. The model's trim is linear,
so it carries none of the DNL that the mismatch samples of that sweep show (at most 0.12 mV).
