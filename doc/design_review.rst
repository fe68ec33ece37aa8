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
| R1  | high     | Half of Cc returned to the PMOS cascode  | All of Cc (cap_cmim 52 um x 52 um)       | psrr row at every corner, three             |
|     |          | source, which follows vddio, limits the  | returns from the pad to the NMOS cascode | temperatures. Planted fault                 |
|     |          | supply rejection to about 38 dB at       | source (fold2).                          | miller_to_pmos_cascode moves Cc to the      |
|     |          | 100 kHz.                                 |                                          | PMOS cascode source and must fail psrr.     |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R2  | high     | Sinks at 28 uA and 200 um2 gave an       | Fold branches at 0.6 of the 18 uA tail,  | offset bench at typ with 30 samples; the    |
|     |          | untrimmed sigma of 1.5 mV, so the trim   | sinks 34 um x 12 um (408 um2), sources   | own row offset_sigma holds the sigma of     |
|     |          | drift alone cost 1.3 mV.                 | 27.8 um x 5 um (139 um2), pair 140 um x  | untrimmed_mv to 0.9 mV; open, runs do not   |
|     |          |                                          | 4 um.                                    | converge. size-check holds the areas.       |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R3  | high     | Offset judged at 0.8 V only, while at    | One trim at 0.8 V, then trimmed and      | offset bench prints untrimmed_mv and        |
|     |          | fast and 125 C the pair nears triode at  | untrimmed offset at 0.2, 0.8 and 1.4 V,  | trimmed_mv at the three levels, each        |
|     |          | 0.2 V.                                   | each judged.                             | judged, at every corner and at -40 C and    |
|     |          |                                          |                                          | 125 C; open, runs do not converge.          |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R4  | medium   | Off switches leak 7 nA to 31 nA at fast  | Off middle nodes are held at the buffer  | offset bench runs all eight channels with   |
|     |          | and 125 C through the selected 10 kOhm.  | output while enabled, at vss in          | their 10 kOhm sources; iso stretch row.     |
|     |          |                                          | power-down.                              | bench/mux_ron.sp (by hand, fast): 0.7 nA.   |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R5  | medium   | Output-branch NMOS cascode in triode at  | Output NMOS sized for gm/ID 12 at ff and | headroom bench and own row headroom         |
|     |          | fast and 125 C; output NMOS vdsat above  | 125 C (73.2 um x 1 um). The fold-node    | (at least 50 mV). Met at typ and slow;      |
|     |          | a 0.2 V output.                          | cascode gate comes from a weak diode     | open at fast, listed in signoff/pending.    |
|     |          |                                          | rather than an output-NMOS replica.      |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R6  | medium   | vddio up with vdd_core absent leaves the | coredet holds clear high below about     | startup row, see S1 and S2.                 |
|     |          | level shifters undefined.                | 0.7 V of vdd_core and forces every       |                                             |
|     |          |                                          | shifter latch to off and power-down.     |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R7  | medium   | Shifters never run at ss, -40 C, vddio   | Shifters sized for that crossing; the    | bench/lshift_cross.sp by hand at the        |
|     |          | 3.6 V, vdd_core 1.08 V; an operating     | offset figures come from a transient     | crossing: flips both ways in 4 ns and       |
|     |          | point can fake a flip.                   | that ramps the supplies with the codes   | 5.5 ns. The offset bench searches on        |
|     |          |                                          | on the pins.                             | operating points and judges the transient.  |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R8  | medium   | GBW 2.8 MHz at ss and 125 C with Cc at   | gm1 at least 108 uS (tail 18 uA), output | loop bench prints ugf_mhz beside pm_deg at  |
|     |          | wcs.                                     | quiescent about 33 uA.                   | every corner and temperature.               |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R9  | medium   | Mid code off by LSB/2, LSB and range     | One fixed unit balances code 100000;     | make trim-sweep (not run yet);              |
|     |          | window, search ending within one LSB.    | unit 0.3 um x 62.5 um (five series       | tests/test_trim.py drives the search on a   |
|     |          |                                          | devices); the search compares its last   | plant 0.9 LSB past a code.                  |
|     |          |                                          | two codes.                               |                                             |
+-----+----------+------------------------------------------+------------------------------------------+---------------------------------------------+
| R10 | low      | The kit's bond pad subcircuit is empty.  | Benches add 0.25 pF, labelled as an      | Every pad load in bench/ carries the        |
|     |          |                                          | estimate.                                | estimate. The with/without comparison at    |
|     |          |                                          |                                          | fast and -40 C is not run yet.              |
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
