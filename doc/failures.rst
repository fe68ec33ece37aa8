Design failures
===============

Each entry gives what failed, the cause and the fix. Every figure is from the schematic
netlists, simulated on 2026-12-25 in one of three ways: the core (ota, outstage, bias,
trimdac) alone in unity gain, run by hand at the corner named; the block decks under bench/,
run by hand; or ``signoff sim signoff/akamux.toml BENCH`` and the CI run of
``signoff run signoff/akamux.toml`` for whole-circuit figures. Figures after a fix that still
stand are the CI run's, as listed in README.md. The two entries on the control logic's flow
come from the stock flow run by hand on ctrl, and their figures after the fix from
``signoff sim signoff/akamux.toml flow``.

Trim DAC step too large
   With five series 0.3 um x 9.5 um devices a unit, the step at 27 C (tt) was 0.32 mV against
   the 0.25 mV budget. Cause: the unit current was set from a pair gm1 estimate, not from the
   measured one. Fix: 12.5 um per device, giving 0.242 mV a step and 7.6 mV each way.

Fold sinks below their matching area
   At gm/ID 5 and L 10 um the sinks reached only 270 um2 against 330 um2. Cause: W grows only
   in proportion to L at fixed gm/ID, and the extracted lengths stopped at 10 um. Fix: the
   NMOS curves were extended to L 12 um, sinks and their bias replicas moved to L 12 um
   (34 um x 12 um, 408 um2).

Fold sources below their matching area
   The PMOS mirror sources reached 85.6 um2 against 100 um2. Fix: L 5 um, W 27.8 um.

Output NMOS short of gm/ID 12 at ff and 125 C
   The output NMOS ran at gm/ID 11.3 at ff and 125 C. Fix: 73.2 um in seven fingers, and its
   replica scaled to 10.8 um to keep the quiescent current.

Mirror sources with 25 mV of headroom
   After the fold sources moved to L 5 um their vds - vdsat fell to 25 mV at typ. Cause: the
   PMOS cascode gate diode left too little drop across the sources. Fix: that diode narrowed
   from 5.5 um to 3.6 um, which lowers vcp and gives 111 mV.

Output branch in triode at ff and 125 C
   The headroom bench showed the output-branch NMOS cascode at -91 mV and the PMOS cascode at
   -61 mV below saturation at fast, and the output NMOS at 26 mV with the pad at 0.2 V. Cause:
   the output NMOS gate voltage, which is the cascode's drain, falls to about 0.55 V hot and
   fast, while a fixed diode kept the fold nodes where they were and the sinks at gm/ID 5 grew
   to 0.37 V of vdsat. Fix: both cascode gates come from a cascode replica over a triode
   device, which follows the overdrive of the sinks and of the mirror sources; sinks at gm/ID 9
   at ff and 125 C, cascodes at gm/ID 20 (NMOS) and 16 (PMOS); output NMOS at gm/ID 17.5 there
   with L 0.6 um. The first tracking bias, with gm/ID 12 cascodes and output devices, left the
   sinks 15 mV to 23 mV below saturation and the PMOS cascode at -57 mV at fast; widening the
   triode devices and the cascodes in three steps gave 52.7 mV at fast, 61.6 mV at slow and
   63.7 mV at typ (headroom bench, signoff sim).

Limit cycle when enabled at 0.8 V
   With the selected input at 0.8 V, enabling the macro let the pad overshoot to 2.9 V, and
   the buffer then swung between about 0.3 V and 1.1 V with a period near 2 us, raising the
   supply current to 0.44 mA. Cause: with 20 uA sinks against an 18 uA tail the branch that
   takes the whole tail kept 2 uA, so fold2 followed the pad through Cc while slewing, the
   output-branch cascode cut off and the loop opened. Diode clamps on the fold nodes ended the
   cycle but leaked 0.2 uA at ff and 125 C and left the rising step at -40 C settling in
   5.8 us. Fix: sinks at 27 uA (1.5 times the tail), no clamps, the pair in the vddio well and
   a direct 0.18 pF Miller capacitor from the pad to the output NMOS gate, which bounds the
   output slew. The core alone in unity gain now settles a 1.2 V step with 5 ns edges in
   0.36 us to 0.46 us at every corner and temperature, with at most 13 mV of overshoot at fast
   and -40 C (core_step bench, signoff sim).

Rail clamp partly on during the supply ramp
   At ff and 125 C with wcs passives the clamp drew 455 uA during a 10 us ramp, with its gate
   at 0.45 V. Cause: the trigger lags the ramp by about 0.43 V and a 20 um x 0.4 um driver
   PMOS beat a 20 um NMOS in subthreshold. Fix: driver PMOS 20 um x 0.6 um and NMOS 40 um,
   giving 6.1 uA and 0.21 V.

Pad above 8 V in a 1 kV discharge
   The hbm bench took the pad to 12.6 V (typ) to 13.6 V (slow). Cause: the sg13_hv junction
   model turns linear above its imax of about 2.5 mA, so the discharge had to flow in the
   400 um PMOS channel, whose width the pad leakage budget caps. Fix: the kit's diodevdd_4kv
   and diodevss_4kv beside the grounded-gate devices, which were halved to 200 um each.
   ``signoff sim signoff/akamux.toml hbm`` now gives 5.96 V (typ), 6.07 V (slow) and 6.24 V
   (fast) at the pad, and bench/esd_leak.sp by hand gives 14.8 nA of ESD leakage at ff and
   125 C, down from 29.5 nA.

Core-supply detector released during the vddio ramp
   clear fell with vddio between 0.6 V and 0.9 V. Cause: the 0.75 uA pull-up could not follow
   a 10 us ramp. Fix: a 97 fF cap_cmim from vddio to the sense node.

Control logic clocked twice an edge in the mixed run
   ready came after 1.03 us instead of 2 us. Cause: an input bridge level between in_low and
   in_high reaches Icarus as x, and 0 to x to 1 is two rising edges. Fix: the input bridges
   switch at one threshold.

Offset search read the pad in power-down
   The first search on operating points read 3.27 V at the pad for every code. Cause: the
   select pin came from a ramp, which an operating point takes at time zero, so the macro was
   disabled. Fix: the search deck holds select and the supplies at their DC levels.

Whole-circuit transients too slow for the offset row
   The sparse solver took about 6 minutes for 33 us of the whole macro. Fix: KLU, about
   40 s for 20 us. A pulse clock source cut the timestep at every edge (108 s for 8 us); the
   clock is now a sinusoid into the logic's input bridge (8 s for 8 us).

Mixed runs stopped by the Icarus shim
   With a digital oscillator as the clock, the Icarus shim reported a time reversal whenever
   ngspice rejected a step after the logic had advanced, and the run was void. The sinusoidal
   clock made it rarer but did not end it: ``signoff sim signoff/akamux.toml settle --corner
   slow --at temp=27`` still stopped with ngspice at 26.16260666 us and Icarus at
   26.16265310 us. Cause: ngspice calls ``d_cosim`` after each Newton solution, before it
   tests the step's truncation error, so Icarus had already run to the time of a step that
   ngspice then rejected. Fix: the logic runs as XSPICE gates on the kit's cells
   (``netlist/ctrl.spice``), whose state ngspice backs up with every rejected step, as
   described in Logic in the whole-circuit runs.

Timestep held near 1.7 ns by the clock pin
   With the gates in place, the settle deck at typ and 27 C took 24808 timepoints for 38 us,
   against 8622 for 32 us before. Cause: the 5 fF on clk, behind its 1 kOhm, made a 5 ps pole
   that the sinusoidal clock drove at every step. Fix: no capacitor on clk, which gives about
   110 timepoints a microsecond against 590 with it, in runs of the same deck cut short.

Timestep too small at the logic's output edges
   ``signoff sim signoff/akamux.toml settle --corner typ --at temp=27`` stopped at 13.666 us,
   the first step after enable rose, with a timestep too small at the enable shifter, and at
   typ and 125 C and at the channel switch at 30.17 us in other trials. Each stop came on the
   step right after a gate output changed, with output edges of 30 ps to 140 ps from the
   ``dac_bridge``. The level shifters with the gates alone (``bench/ctrl_logic.sp`` with the
   sinusoidal clock) stopped the same way at fast and at typ and 125 C for edges of 30 ps to
   100 ps, and passed at all nine corners and temperatures for 300 ps and up. Fix: each
   output edge is the driving cell's transition into the core buffer and an estimated 100 fF
   of wiring (0.54 ns to 0.72 ns full swing), and the decks that move en or sel hold the
   timestep to 2 ns.

Power-up does not converge on some mismatch samples
   At the bias switch-on the transient stopped with a timestep too small on 154 of 180 offset
   samples. Three attempts were recorded. First, every node that floated in power-down (fold
   nodes, tail, mirror gate, sink diode, both cascode gates, class-AB gates) got a pull to its
   off rail and the bench's reference sink a 0.1 V compliance knee; the runs still stopped at
   the enable edge on four of four slow samples. Second, the runs were started from an
   operating point with vddio up; that operating point does not converge on five of six
   samples. Third, the enable transient was traced to the trim DAC: each unit was five
   0.3 um x 12.5 um devices in series, whose 256 inner nodes of a few fF moved at 15 V/us as the
   gate line fell. Fix: each unit is one 0.3 um x 62.5 um device (later 55.5 um, for the trim
   range), and the offset bench takes steps of at most 20 ns; a transient that still stops is
   repeated with 12 ns and then 7 ns steps, and a run that stops at all three fails. In the CI
   run of commit 1daddf0, 12 searches and 16 measurements of the 180 runs stopped at 20 ns and
   one measurement again at 12 ns; every run finished.

Off-channel isolation below 60 dB
   The transient isolation bench read 151 dB, an 11 nV swing at the pad against a vntol of
   10 uV, so it measured the simulator rather than the circuit. The AC bench that replaced it
   reads 59.5 dB (typ), 60.0 dB (slow) and 58.6 dB (fast) in ``signoff sim
   signoff/akamux.toml iso`` against the 60 dB stretch goal. Cause: the estimated 2.1 fF
   between neighbouring input lines (50 um of Metal2 at 1 um spacing) couples the off channel
   straight into the selected input, which its 10 kOhm source cannot hold. Without that
   coupling the same runs read 170 dB to 180 dB. With the lines 2 um apart (1.04 fF) the fast
   run, edited by hand, reads 64.7 dB. Those runs took the core as schematics. In the
   clean-clone CI run of commit b38e621, with the core extracted from its layout and the same
   2.1 fF estimate, the bench reads 63.8 dB (typ), 63.8 dB (slow) and 63.7 dB (fast), so the
   stretch row is met there; that extraction holds 68 fF between the buffer input and the
   core's other nets, which the schematic core does not have. The line coupling stays an
   estimate until the mux is drawn.

Rail clamp released during a discharge with a shorter trigger
   A trigger of about 0.65 us (rppd 250 um instead of 385 um) was simulated to widen the
   margin of the 10 us ramp, and cut the current at ff, 125 C and wcs passives from 6.1 uA
   to 2.8 uA. In the hbm deck, edited by hand to run for 1.5 us, the clamp gate then fell
   0.41 us into a 1 kV discharge while about 6 % of its current still flowed, and vddio rose
   again to 5.8 V (typ) and 7.2 V (fast), with the pad at 7.9 V. The hbm bench stopped at
   300 ns and could not see it. Fix: the trigger stays at about 1 us, and the hbm bench runs
   for 1.5 us. With that trigger the pad and vddio peaks are unchanged by the longer run.

Supply rejection lost to the pair's well
   With the pair moved into the vddio well, supply rejection fell from 71 dB to 47 dB at
   100 kHz at typ. Cause: the gate-to-well capacitance of the 150 um x 4 um pair couples
   vddio into the non-inverting input, which is driven through 10 kOhm; with a 1 Ohm source the
   figure returned to 71 dB. Fix: the pair at L 3 um (110.8 um, 332 um2, inside the matching
   budget), giving 51.7 dB to 52.0 dB at every corner and temperature (psrr bench, signoff sim).

Supply coupled through the pair's vddio well
   The psrr row on the extracted core read 51.6 dB to 51.9 dB at 100 kHz and about 31 dB at
   1 MHz (CI run of commit 2c9db24, ``make datasheet-plots`` at commit a7c551d), far below the
   65 dB and 50 dB that the supply budget aims at. Cause: the pair's gate-to-bulk and overlap
   capacitance, about 0.3 pF, couples its vddio well into the non-inverting input, which is
   driven through the sense point's 10 kOhm. Fix: the pair's well (wellq) is fed from vddio
   through rhigh (0.5 um x 60 um, 21 segments, about 4 MOhm at typ) and a cap_cmim of
   80 um x 80 um, and tied to vddio in power-down so that it never lags the supply ramp. The
   psrr bench on the schematic core then read 71.6 dB to 72.5 dB at typ (``signoff sim
   signoff/akamux.toml psrr --corner typ --schematic``), and core_step 0.38 us to 0.42 us.

Supply rejection at 1 MHz through the mux
   With the quiet well in place, the macro driven through mux8 with its select lines from the
   level shifters (psrr_mux bench) met 60 dB up to 100 kHz but read 44.3 dB to 46.4 dB at
   1 MHz at typ and 43.3 dB to 45.7 dB at slow on the schematic, against the own row
   psrr_1mhz (50 dB). Cause: the tail and trim units copy vbp against vddio, and the line's
   estimated 100 fF of wiring to vss divides vddio onto their gates. The tail current then
   ripples, and the fold mirror, whose pole is near 7 MHz, passes part of that common-mode
   ripple to the output. Runs of the whole-macro deck with single paths moved to a quiet DC
   source (typ, 27 C, schematic) gave 45.5 dB as drawn, 53.3 dB with no vbp wire load, and
   48.6 dB with the mux's select lines and PMOS wells quiet. Three attempts:

   1. the quiet well alone, as above: 43.3 dB worst (slow, 125 C, schematic);
   2. a 6 pF cap_cmim from vbp to vddio in bias: 49.1 dB to 50.6 dB on the extracted core
      (``signoff sim signoff/akamux.toml psrr_mux``, every corner and temperature);
   3. the bypass at 80 um x 80 um (9.6 pF), and the mux's output-side PMOS switches in a
      well of their own fed through rhigh (about 0.9 MOhm) and a 2 pF cap_cmim: 51.3 dB to
      53.8 dB on the extracted core, with psrr_mux at 63.6 dB to 74.0 dB.

   The third attempt met the row, but its bypass made the own row offset_drift fail (next
   entry), so it was dropped. A longer series switch in the vbp line (L 2 um to 8 um), tried
   beside the second, made the figure worse (48.9 dB against 49.2 dB at typ and 125 C) and
   was dropped too.

Offset drift with the vbp bypass
   A clean-clone CI run of the design with the bypass (78 minutes, SIGNOFF FAIL) missed the own row
   offset_drift at slow and 125 C with 0.351 mV at 0.2 V against 0.3 mV (typ 0.212 mV, fast
   0.126 mV), and offset_sigma rose from 0.77 mV to 0.89 mV. The schematic reads 0.315 mV
   (``signoff sim signoff/akamux.toml drift --corner slow --schematic``). With the mux's PMOS
   wells back on vddio it still reads 0.315 mV, and with the pair's well back on vddio
   0.314 mV. Without the 9.6 pF vbp bypass it reads 0.011 mV. Cause: the bypass, which the
   line switch and the reference diode charge slowly, so vbp and the trim units have not
   settled within a measurement segment. Fix: no bypass. The PMOS gate line from bias to
   core runs between vddio shields, so its estimated 100 fF of wiring ties it to vddio and
   none of it to vss (netlist/akamux.spice). With that line and the mux's filtered well,
   ``signoff sim signoff/akamux.toml psrr_mux`` reads psrr_1mhz 50.7 dB to 52.9 dB and
   psrr_mux 63.6 dB to 76.4 dB on the extracted core at every corner and temperature (worst
   1 MHz figure at slow and 125 C), and the drift run above 0.0105 mV. A 3 pF bypass beside
   the shielded line, also tried, read 52.4 dB at slow and 125 C but moved the same drift run
   to 0.052 mV, so it was dropped. A line switch of W 2 um and L 1 um instead of W 1 um and
   L 2 um read 49.7 dB there, because the switch's resistance also filters the reference
   diode's node, and was dropped.

Supply rejection at 1 MHz with reference wiring on iref
   The psrr_mux deck sinks the reference current with no capacitance on iref, as the psrr
   deck does. With 1 pF of reference wiring from iref to vss added to the top-level netlist,
   ``signoff sim signoff/akamux.toml psrr_mux --corner typ --at temp=125`` on the extracted
   core reads 38.0 dB at 1 MHz and 65.0 dB worst up to 100 kHz, against 51.0 dB and 72.6 dB
   without it. Cause: the capacitance to vss on the reference diode's gate divides vddio onto
   vbp, which the line switch's resistance and the gate capacitance of the tail and the trim
   units filter only above about 2 MHz. Not fixed: a filter on vbp low enough to remove it
   slows the bias at enable, as the 9.6 pF bypass above did. The rows psrr_mux and psrr_1mhz
   hold the macro with a reference source that adds no capacitance to vss, and the datasheet
   asks for the reference line to run between vddio shields.

GBW below 3 MHz at slow and 125 C
   With the repaired core the loop crossed at 2.91 MHz at slow and 125 C. Fix: Cc from
   52 um x 52 um to 50 um x 50 um, giving 3.12 MHz there; the phase margin is 64.2 deg at fast
   and -40 C (loop bench, signoff sim).

CI far over its 30 minutes
   The clean-clone CI run of commit 1daddf0 took 51 minutes, 35 of them in the 180 offset
   runs (about 93 s each with eight side by side). Causes: the -40 C and the 125 C run of each
   sample repeated the same 27 C search; each measurement held every level for 3 us; the
   startup and leak decks, which move neither en nor sel, kept steps of 10 ns over 160 us and
   60 us. Fix: a sample's second run reads the search result of its first (the drift runs of
   a corner likewise share their 27 C reference), keyed on the deck and the netlists so that
   only identical simulations are shared; 2 us levels (0.5 us ramp, average over 0.3 us).
   All figures below are on the extracted core. In ``signoff sim signoff/akamux.toml offset
   --corner typ --samples 8`` the 2 us levels gave the same codes as the 3 us levels of the
   1daddf0 CI run and offsets within 6 uV of them at both temperatures; the 16 runs took 104 s
   with eight side by side. With steps of up to 50 ns, ``signoff sim signoff/akamux.toml
   startup`` and ``... leak`` at the three corners moved startup by at most 0.4 nA (limit
   1 uA) and leak by less than 0.1 pA against the 1daddf0 CI run, in runs of 20 s to 53 s
   instead of 122 s to 292 s. With steps of up to 5 ns instead of 2 ns, ``signoff sim
   signoff/akamux.toml settle`` stopped at typ and fast at every temperature (timestep too
   small after an output edge of the gates), so the decks that move en or sel keep 2 ns. The
   clean-clone CI run of commit 9bbf4b9 then took 1716 s for ``make test``, 20 minutes of it
   in the offset runs; that of commit b38e621 took 1573 s for ``make test``, 1449 s of it in
   the specification rows. With the model, logic and flow benches and two more planted
   faults, that of commit 2c9db24 took 1392 s, 1238 s of it in the specification rows.

Flow stopped at the netlist's constant
   The stock flow on ``build/ctrl_gates.v`` stopped in global routing with DRT-0305 (net
   ``one_`` of signal type POWER is not routable). Cause: the mapped netlist tied the D pins of
   the two release-synchroniser registers to 1'h1, which OpenROAD reads as a supply net. Fix:
   the synthesis of ``rtl/ctrl_gates.py`` puts the kit's tie cells in place of constants and
   purges aliases, and the XSPICE writer folds the tie cells back into constants, so
   ``netlist/ctrl.spice`` is unchanged.

Global density rules on the placed logic
   The kit's minimal KLayout deck found 15 violations on the routed ctrl, one for each global
   density and fill rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), each
   over the whole 105.5 um die. Cause: those rules judge a chip's area after its fill, which a
   small block without fill cannot meet. Fix: the flow runs the deck with
   ``densityRules=false``, and every other rule of the deck finds nothing (``signoff sim
   signoff/akamux.toml flow``).

Placed netlist still in Verilator with the kit's cells
   ``vlnggen`` built a library from ``build/ctrl_gates.v`` with the kit's
   ``sg13g2_stdcell.v`` and ``sg13g2_udp.v`` (Verilator 5.046, 74 warnings that a specify
   block was ignored, no error), but with the pin stimulus of ``tests/test_ctrl_gates.py`` no
   output ever rose. Cause: each flop of the kit takes its clock and data through the nets
   ``delayed_CLK`` and ``delayed_D``, which only the ``$setuphold`` checks of the specify block
   drive, and Verilator ignores specify blocks. Icarus with ``-gno-specify`` joins those nets to
   the pins. Fix: Yosys gives each cell its Liberty function and flattens the netlist before
   Verilator reads it (``make ctrl-cosim``). Its first ``read_liberty`` stopped at
   ``sg13g2_lgcp_1`` ("Missing function on output int_GATE"), a clock-gating cell that ctrl
   does not use, so it runs with ``-ignore_miss_func``.

Supply rejection at DC below its design target at fast
   ``make datasheet-plots`` at commit a7c551d (``signoff sim bench/datasheet.toml psrr``,
   extracted core, each corner at its own temperature) reads 65.1 dB at 10 Hz at fast (ff,
   3.6 V, 125 C), against 71.7 dB at typ and 76.0 dB at slow and the 70 dB that the offset
   budget's supply line assumes. That line then spends about 0.17 mV instead of 0.10 mV,
   inside the budget's 0.51 mV margin, and the psrr row (worst from 10 Hz to 100 kHz, 51.6 dB
   at least) is set by 100 kHz, not by DC. The offset rows trim at 3.3 V and measure at 3.6 V
   at fast, so their CI figures include it. The cause has not been traced and nothing was
   changed.

Model bench at the fast process at 27 C
   ``signoff sim signoff/akamux.toml model --corner fast --at temp=27 --at vdd=3.3`` stopped in
   its input block run: one of the operating points at a trim code needed dynamic gmin
   stepping and printed "singular matrix" at the bias diode's internal source node, which the
   bench counts as a failed run. The same run at typ and slow, and at each corner's own supply
   and temperature, finished. Fix: the production trim on the model takes its parameters from
   the model bench at each corner's own conditions, as the model_settling row runs it, and
   holds the supply at the 3.3 V of the trim. The operating point at ff and 27 C was not
   pursued.

Supply rejection of the model below the psrr row
   ``make model-psrr`` at commit 505afcf reads 50.7 dB worst from 10 Hz to 100 kHz on the
   model with the typ parameters, against 51.8 dB to 51.9 dB at typ in the psrr row of the CI
   run of commit b38e621 (extracted core). Cause: the record runs through the mux, whose
   1 kOhm on resistance adds to the 10 kOhm source that carries the current of the pair's well
   capacitance, while the psrr bench drives the core alone. With ``ron`` at 1 Ohm the model
   reads 51.6 dB. At 10 MHz it then reads 20.3 dB against the transistor core's 18.5 dB
   (``make datasheet-plots`` at commit a7c551d), because its supply coupling is one DC term
   and two capacitors. Not fixed: the record keeps the mux, which the macro has, and the
   model's figures above 1 MHz read about 2 dB high. The transistor macro with its mux is
   now run for supply rejection by the psrr_mux bench; the model has not been compared with it.
