Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through it at
the worst corner with real loads. Each finding below was fixed in the plan before design
work, or is still open as stated. Status names the configuration row or bench that covers
the finding and what has been run so far. Rows of signoff/akamux.toml are run by
``signoff run signoff/akamux.toml``; rows still open are listed in signoff/pending. Figures
in the table are from the schematic netlists: those marked by hand come from the block decks
under bench/ run on 2026-12-25, the others from the CI run of 2026-12-25 named in README.md.

+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| ID  | Severity | Failing case                             | Fix                                      | Test and status                             |
+=====+==========+==========================================+==========================================+=============================================+
| R1  | high     | Half of Cc returned to the PMOS cascode  | All of Cc (cap_cmim 50 um x 50 um)       | psrr row at every corner, three             |
|     |          | source, which follows vddio, limits the  | returns from the pad to the NMOS cascode | temperatures. Planted fault                 |
|     |          | supply rejection to about 38 dB at 100   | source (fold2).                          | miller_to_pmos_cascode moves Cc to the PMOS |
|     |          | kHz.                                     |                                          | cascode source and must fail psrr.          |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R2  | high     | Sinks at 28 uA and 200 um2 gave an       | Fold branches at 0.6 of the 18 uA tail   | offset bench at typ with 30 samples; the    |
|     |          | untrimmed sigma of 1.5 mV, so the trim   | with larger sinks, sources and pair;     | own row offset_sigma holds the sigma of the |
|     |          | drift alone cost 1.3 mV.                 | superseded by R12.                       | untrimmed offset at 0.8 V to 0.9 mV. The    |
|     |          |                                          |                                          | sizes were raised again under R12 and R22   |
|     |          |                                          |                                          | (sinks 936 um2, pair 332 um2, sources 234   |
|     |          |                                          |                                          | um2); size-check holds the areas.           |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R3  | high     | Offset judged at 0.8 V only, while at    | One trim at 0.8 V, then trimmed and      | offset bench prints untrimmed_mv and        |
|     |          | fast and 125 C the pair nears triode at  | untrimmed offset at 0.2, 0.8 and 1.4 V,  | trimmed_mv at the three levels, each        |
|     |          | 0.2 V.                                   | each judged.                             | judged, at every corner and at -40 C and    |
|     |          |                                          |                                          | 125 C; every run finishes (R14).            |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R4  | medium   | Off switches leak 7 nA to 31 nA at fast  | Off middle nodes are held at the buffer  | offset bench runs all eight channels with   |
|     |          | and 125 C through the selected 10 kOhm.  | output while enabled, at vss in power-   | their 10 kOhm sources; iso stretch row.     |
|     |          |                                          | down.                                    | bench/mux_ron.sp (by hand, fast): 0.7 nA.   |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R5  | medium   | Output-branch NMOS cascode in triode at  | Output NMOS sized for gm/ID 12 at ff and | headroom bench and own row headroom (at     |
|     |          | fast and 125 C; output NMOS vdsat above  | 125 C and a weak diode for the cascode   | least 50 mV), met at every corner; see R13  |
|     |          | a 0.2 V output.                          | gate; superseded by R13 and R18.         | and R18.                                    |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R6  | medium   | vddio up with vdd_core absent leaves the | coredet holds clear high below about 0.7 | startup row, see S1 and S2.                 |
|     |          | level shifters undefined.                | V of vdd_core and forces every shifter   |                                             |
|     |          |                                          | latch to off and power-down.             |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R7  | medium   | Shifters never run at ss, -40 C, vddio   | Shifters sized for that crossing; the    | bench/lshift_cross.sp by hand at the        |
|     |          | 3.6 V, vdd_core 1.08 V; an operating     | offset figures come from a transient     | crossing: flips both ways in 4.0 ns and 5.5 |
|     |          | point can fake a flip.                   | that ramps the supplies with the codes   | ns (doc/crossings.rst). The offset bench    |
|     |          |                                          | on the pins.                             | searches in one transient, stopping after   |
|     |          |                                          |                                          | each code, and judges a second transient.   |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R8  | medium   | GBW 2.8 MHz at ss and 125 C with Cc at   | gm1 at least 108 uS (tail 18 uA), output | loop bench prints ugf_mhz beside pm_deg at  |
|     |          | wcs.                                     | quiescent about 33 uA.                   | every corner and temperature.               |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R9  | medium   | Mid code off by LSB/2, LSB and range     | One fixed unit balances code 100000;     | make trim-sweep at 27 C at each process     |
|     |          | window, search ending within one LSB.    | each unit is one 0.3 um x 55.5 um        | with 30 samples (doc/trim_sweep.rst);       |
|     |          |                                          | device; the search compares its last two | tests/test_trim.py drives the search on a   |
|     |          |                                          | codes.                                   | plant 0.9 LSB past a code.                  |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R10 | low      | The kit's bond pad subcircuit is empty.  | Benches add 0.25 pF, labelled as an      | Every pad load in bench/ carries the        |
|     |          |                                          | estimate.                                | estimate. Loop at fast and -40 C: 64.21 deg |
|     |          |                                          |                                          | with it and 64.30 deg without it            |
|     |          |                                          |                                          | (doc/crossings.rst).                        |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R11 | low      | The offset row is 180 runs.              | Runs in parallel under signoff, one      | CI wall time recorded in README.md.         |
|     |          |                                          | ngspice process a run, only the needed   |                                             |
|     |          |                                          | nodes saved.                             |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+

Cases from the second reading
-----------------------------

+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| ID  | Severity | Failing case                             | Fix                                      | Test and status                             |
+=====+==========+==========================================+==========================================+=============================================+
| S1  | high     | Between the detector's release (about    | clear acts on the latch nodes of every   | startup bench presets every latch on and    |
|     |          | 0.7 V) and 1.08 V the shifters may hold  | shifter, pulling the latch low and its   | ramps vdd_core over 100 us with live        |
|     |          | stale on states; two channels then join  | complement high, so the off state holds  | unequal sense points.                       |
|     |          | sense points at 40 uA.                   | after release.                           |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| S2  | high     | A live sense point forward-biases the    | Each channel starts with an NMOS-only    | startup bench holds the sense points at     |
|     |          | PMOS junction of an input-side           | series switch, off at zero vddio, ahead  | 0.2 V to 1.4 V from time zero.              |
|     |          | transmission gate into an unpowered      | of every PMOS device.                    |                                             |
|     |          | vddio (80 uA).                           |                                          |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| S3  | medium   | No bench shows that the pad protection   | Own rows hbm_pad and hbm_vddio: a 1 kV   | hbm bench at every corner. Pad and vddio    |
|     |          | conducts; a clamp with R and C swapped   | human-body-model discharge into the      | meet 8 V with the kit's ESD diodes beside   |
|     |          | passes every other row.                  | unpowered pad and into vddio, peaks held | the clamps. With the rail clamp's R and C   |
|     |          |                                          | to 8 V.                                  | swapped by hand, the pad reaches 9.2 V      |
|     |          |                                          |                                          | (typ) to 13.1 V (fast).                     |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+

Review after the first circuit
------------------------------

The first circuit in transistors and trial runs of the revised core showed the faults below,
each fixed at its cause. Figures are from ``signoff sim signoff/akamux.toml BENCH`` on the
schematic netlists at the corners named, run on 2026-12-25.

+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| ID  | Severity | Failing case                             | Fix                                      | Test and status                             |
+=====+==========+==========================================+==========================================+=============================================+
| R12 | high     | Sinks of 20 uA against an 18 uA tail     | Sinks at 1.5 times the tail (27 uA, 156  | Own row core_step: 0.36 us to 0.46 us at    |
|     |          | left the branch starved while slewing    | um x 6 um), no clamps on the fold nodes, | every corner and temperature, both          |
|     |          | with 2 uA, so the output-branch cascode  | and a direct 0.18 pF Miller capacitor    | directions (signoff sim, schematic). settle |
|     |          | cut off and the loop fell into a limit   | (cap_cmim 11 um x 11 um) from the pad to | and function rows in CI.                    |
|     |          | cycle; fold-node diode clamps leaked 0.2 | the output NMOS gate.                    |                                             |
|     |          | uA hot and slowed the rising step at -40 |                                          |                                             |
|     |          | C.                                       |                                          |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R13 | high     | The NMOS cascode gate came from a fixed  | The cascode gate comes from a replica of | Own row headroom: 63.7 mV (typ), 61.6 mV    |
|     |          | weak diode, so the output-branch cascode | the fold cascode over a triode device    | (slow), 52.7 mV (fast), both input levels   |
|     |          | had -92 mV of vds - vdsat at fast.       | (xcasc over xtrc) whose drop follows the | (signoff sim, schematic).                   |
|     |          |                                          | sinks' overdrive; the PMOS cascode gate  |                                             |
|     |          |                                          | from the same arrangement (xcasp over    |                                             |
|     |          |                                          | xtrp). The window is given below.        |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R14 | high     | 154 of 180 offset runs stopped with a    | Every fold node, the tail, the mirror    | offset rows, 30 samples at every corner and |
|     |          | timestep too small at the bias switch-   | gate, the sink diode, both cascode gates | temperature; offset_drift row on the        |
|     |          | on.                                      | and the class-AB gates are driven in     | nominal circuit. Figures in README.md.      |
|     |          |                                          | power-down. The bench's reference sink   |                                             |
|     |          |                                          | has a 0.1 V compliance knee. The trim    |                                             |
|     |          |                                          | unit is one 0.3 um x 55.5 um device      |                                             |
|     |          |                                          | instead of five in series, whose 256     |                                             |
|     |          |                                          | inner nodes stopped the enable           |                                             |
|     |          |                                          | transient. The offset bench takes at     |                                             |
|     |          |                                          | most 20 ns steps.                        |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R15 | medium   | The Icarus shim stopped mixed runs with  | The control logic acts as XSPICE gates   | settle and scan run twice at every corner   |
|     |          | a time reversal.                         | typed out from its Yosys netlist on the  | and temperature on the repaired core, every |
|     |          |                                          | kit's cells, whose state ngspice backs   | run finished with identical figures         |
|     |          |                                          | up with every rejected step, so no       | (doc/cosim.rst); every whole-circuit row in |
|     |          |                                          | second time base is left to reverse      | CI.                                         |
|     |          |                                          | (doc/cosim.rst).                         |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R16 | medium   | The transient isolation figure (151 dB)  | AC run from an off sense point to the    | iso stretch row: 59.5 dB (typ), 60.0 dB     |
|     |          | was numerical.                           | pad at 10 MHz with the select lines at   | (slow), 58.6 dB (fast) with the estimate    |
|     |          |                                          | the shifters' output levels and an       | (signoff sim, schematic); 63.7 dB to 63.8   |
|     |          |                                          | estimated 2.1 fF between neighbouring    | dB with the core extracted (CI run named in |
|     |          |                                          | input lines.                             | README.md). The line coupling sets the      |
|     |          |                                          |                                          | figure.                                     |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R17 | medium   | The sg13_hv junction model cannot carry  | The kit's diodevdd_4kv and diodevss_4kv  | hbm_pad: 5.96 V to 6.24 V; pad_leakage      |
|     |          | a 0.67 A discharge, so the pad reached   | beside the grounded-gate clamps, which   | within 27 nA at 125 C and 3.6 V (signoff    |
|     |          | 12.6 V to 13.6 V.                        | are halved to 200 um for leakage.        | sim, schematic).                            |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R18 | high     | A tracking bias alone left the output-   | Sinks at gm/ID 9 at ff and 125 C (vdsat  | headroom row as R13; window below.          |
|     |          | branch cascode about 0.08 V at fast and  | 0.20 V there), cascodes at gm/ID 20      |                                             |
|     |          | 125 C with sinks at gm/ID 5.             | (NMOS) and 16 (PMOS), output NMOS at     |                                             |
|     |          |                                          | gm/ID 17.5 at ff and 125 C with L 0.6    |                                             |
|     |          |                                          | um.                                      |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R19 | medium   | ready rose 2 us after enable, before the | ready 4 us after enable and 2 us after a | rtl/ctrl_tb.sv checks both counts in        |
|     |          | first channel had settled.               | channel change.                          | Icarus; scan reads every channel at the     |
|     |          |                                          |                                          | rising edge of ready, the first straight    |
|     |          |                                          |                                          | after enable (function rows met at every    |
|     |          |                                          |                                          | corner in CI).                              |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R20 | low      | A -10 dB open-loop supply path passed a  | The psrr bench prints the open-loop path | psrr 51.7 dB to 52.0 dB, supply_path_db     |
|     |          | 39 dB design.                            | from vddio to the pad at 100 kHz         | -17.3 dB to -23.4 dB at every corner and    |
|     |          |                                          | (supply_path_db).                        | temperature (signoff sim, schematic).       |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R21 | low      | LSB at most 0.25 mV and range at least   | LSB at most 0.28 mV and range at least   | make trim-sweep, doc/trim_sweep.rst.        |
|     |          | 7.5 mV left a 3 % window.                | 7.5 mV at 27 C for each process.         |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R22 | high     | With the pair's well on its common       | Pair in the vddio well; the direct       | core_step as R12; phase_margin 64.2 deg to  |
|     |          | source the rising step overshot to 2.07  | Miller capacitor of R12. The well adds a | 72.8 deg (signoff sim, schematic); psrr as  |
|     |          | V at typ and -40 C; at ss and -40 C the  | gate-to-well path into the 10 kOhm-      | R20.                                        |
|     |          | Miller current still overloaded fold2.   | driven input that cost 24 dB of supply   |                                             |
|     |          |                                          | rejection at 100 kHz with the 4 um pair, |                                             |
|     |          |                                          | so the pair moved to L 3 um (110.8 um,   |                                             |
|     |          |                                          | 332 um2).                                |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+

Review after the specification was built
----------------------------------------

Runs of the landed core showed one more fault of the plan. Figures are from the schematic
netlists at typ and 27 C unless stated, and from the CI run named in README.md.

+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| ID  | Severity | Failing case                             | Fix                                      | Test and status                             |
+=====+==========+==========================================+==========================================+=============================================+
| R23 | high     | With the pair in the vddio well (R22),   | The pair's well (wellq) is fed from      | Own rows psrr_mux (at least 60 dB, 10 Hz to |
|     |          | its 0.3 pF of gate-to-bulk capacitance   | vddio through rhigh (about 4 MOhm) and   | 100 kHz) and psrr_1mhz (at least 50 dB at 1 |
|     |          | couples vddio into the 10 kOhm-driven    | an 80 um x 80 um cap_cmim (corner under  | MHz), from one deck that drives the         |
|     |          | input: 51.6 dB at 100 kHz and about 31   | 10 kHz at every corner), and tied to     | extracted core through mux8 with the select |
|     |          | dB at 1 MHz on the extracted core, 52.7  | vddio in power-down. Through the mux the | lines from the level shifters, at every     |
|     |          | dB and 32.6 dB on the schematic. Through | vbp line, run between vddio shields,     | corner at -40 C, 27 C and 125 C; own rows   |
|     |          | the mux the on-switch gates and the vbp  | and the output-side PMOS switches, in a  | well_drop (at most 20 mV) and well_corner   |
|     |          | line's wiring to vss add more at 1 MHz.  | filtered well of their own, close the    | (at most 10 kHz) from the same deck. The    |
|     |          |                                          | 1 MHz figure. The buffer input is routed | locked psrr row stays on the core alone.    |
|     |          |                                          | between vss shields, and both drains of  | core_step, settling, function and offset    |
|     |          |                                          | every matched row have the same          | rows hold the well still during a step.     |
|     |          |                                          | neighbours.                              | Three attempts in doc/failures.rst.         |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+

Bias window
-----------

The fold nodes sit on the sinks, under the output-branch cascodes whose drain is the output
NMOS gate; the PMOS mirror sources sit under their cascodes, whose drain is the output PMOS
gate. Operating points of the core in unity gain (schematic, pad at 0.2 V and 1.4 V) give the
window at the two extremes and at the fast corner with vddio at 3.0 V.

+----------------------------------------+-----------------+-----------------+-----------------+
| Quantity (V)                           | ff, 125 C, 3.6  | ff, 125 C, 3.0  | ss, -40 C, 3.0  |
+========================================+=================+=================+=================+
| output NMOS gate (cascode drain)       | 0.486 to 0.498  | 0.484 to 0.496  | 0.724 to 0.738  |
+----------------------------------------+-----------------+-----------------+-----------------+
| sink vdsat                             | 0.203           | 0.203           | 0.153           |
+----------------------------------------+-----------------+-----------------+-----------------+
| fold node                              | 0.273           | 0.273           | 0.215           |
+----------------------------------------+-----------------+-----------------+-----------------+
| sink margin                            | 0.070           | 0.070           | 0.062           |
+----------------------------------------+-----------------+-----------------+-----------------+
| NMOS cascode vdsat                     | 0.151           | 0.151           | 0.098           |
+----------------------------------------+-----------------+-----------------+-----------------+
| NMOS cascode margin                    | 0.062 to 0.074  | 0.060 to 0.072  | 0.411 to 0.425  |
+----------------------------------------+-----------------+-----------------+-----------------+
| output NMOS vdsat (pad at 0.2 V)       | 0.147           | 0.146           | 0.092           |
+----------------------------------------+-----------------+-----------------+-----------------+
| output PMOS gate below vddio           | 0.618 to 0.633  | 0.614 to 0.629  | 0.878 to 0.892  |
+----------------------------------------+-----------------+-----------------+-----------------+
| mirror source drop (vddio - top2)      | 0.388           | 0.386           | 0.294           |
+----------------------------------------+-----------------+-----------------+-----------------+
| mirror source vdsat                    | 0.316           | 0.316           | 0.232           |
+----------------------------------------+-----------------+-----------------+-----------------+
| PMOS cascode vdsat                     | 0.157           | 0.157           | 0.101           |
+----------------------------------------+-----------------+-----------------+-----------------+
| PMOS cascode margin                    | 0.073 to 0.088  | 0.071 to 0.086  | 0.483 to 0.497  |
+----------------------------------------+-----------------+-----------------+-----------------+

The fold nodes sit 62 mV to 77 mV above the sinks' vdsat over the corners, a little above the
50 mV to 60 mV aimed at, because the triode device tracks the overdrive and not the vdsat
itself. The output NMOS at a 0.2 V pad is the tightest device at fast and 125 C (53 mV).
