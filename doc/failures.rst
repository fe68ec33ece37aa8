Design failures
===============

Each entry gives what failed, the cause and the fix. Every figure is from the schematic
netlists, simulated on 2026-12-25 in one of three ways: the core (ota, outstage, bias,
trimdac) alone in unity gain, run by hand at the corner named; the block decks under bench/,
run by hand; or ``signoff sim signoff/akamux.toml BENCH`` and the CI run of
``signoff run signoff/akamux.toml`` for whole-circuit figures. Figures after a fix that still
stand are the CI run's, as listed in README.md.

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
   The headroom bench shows the output-branch NMOS cascode at -91 mV and the PMOS cascode at
   -61 mV below saturation at fast, and the output NMOS at 26 mV with the pad at 0.2 V. Cause:
   the output NMOS gate voltage, which is the cascode's drain, falls to about 0.55 V hot and
   fast, while the sinks keep their vdsat. Open, listed in signoff/pending.

Limit cycle when enabled at 0.8 V
   With the selected input at 0.8 V, enabling the macro let the pad overshoot to 2.9 V, and
   the buffer then swung between about 0.3 V and 1.1 V with a period near 2 us. The same cycle
   started on channel changes from 0.2 V to 1.0 V and 1.25 V in the scan, and it raised the
   supply current to 0.44 mA. Cause: the pad slewed faster than the fold branch could carry
   the Miller current, so fold2 followed the pad through Cc, the output-branch NMOS cascode cut
   off and the loop opened. Fix: an NMOS diode from each fold node to vss, which holds the
   fold nodes below about 0.7 V. Three other fixes were simulated on the core at typ: a
   smaller Cc ended the cycle but left 16 degrees of phase margin at fast; 30 uA sinks ended
   it but moved the offset by 1 mV between 27 C and 125 C; anti-parallel diodes between the
   two fold nodes ended it after power-up but not after a step to 1.25 V. The diodes carry up
   to 0.2 uA at ff and 125 C and move the offset there by about 1 mV, and the rising step to
   1.4 V now settles in 5.8 us at typ and -40 C. Both are open, listed in signoff/pending.

Rail clamp partly on during the supply ramp
   At ff and 125 C with wcs passives the clamp drew 455 uA during a 10 us ramp, with its gate
   at 0.45 V. Cause: the trigger lags the ramp by about 0.43 V and a 20 um x 0.4 um driver
   PMOS beat a 20 um NMOS in subthreshold. Fix: driver PMOS 20 um x 0.6 um and NMOS 40 um,
   giving 6.1 uA and 0.21 V.

Pad above 8 V in a 1 kV discharge
   The pad reaches 12.6 V at tt. Cause: in the kit's models the PMOS drain junction carries
   only milliamps forward, so the discharge must flow in the PMOS channel, and 400 um is the
   width that the pad leakage budget allows. Open, listed in signoff/pending.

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
   At the bias switch-on the transient stops with a timestep too small at the reference node
   on most offset samples. A weaker line switch (xline, 1 um x 2 um) and wider tolerances
   (vntol 10 uV, abstol 0.1 nA) cured the nominal runs only. The nodes that float in
   power-down (fold nodes, sink gate line) are the likely cause. Open, listed in
   signoff/pending.
