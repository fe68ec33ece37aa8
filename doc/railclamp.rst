Rail clamp
==========

Design
------

The rail clamp carries an electrostatic discharge from vddio to vss, whether it enters at
vddio or at the pad through diodevdd. It contains an RC trigger, an inverter and a wide
sg13_hv NMOS. A fast rise of vddio leaves the trigger node behind, so the inverter drives the
clamp gate towards vddio and the NMOS conducts until the trigger has charged. During a slow
supply ramp the trigger follows vddio and the inverter holds the clamp gate at vss.

=========  ============  ====================================  ==============================
Device     Type          Size                                  Function
=========  ============  ====================================  ==============================
xtrigger   rppd          0.5 um x 385 um, about 200 kOhm       trigger resistor
xtrigcap   cap_cmim      58 um x 58 um, about 5 pF             trigger capacitor
xdrivep    sg13_hv_pmos  20 um x 0.6 um, 2 fingers             pulls the clamp gate up
xdriven    sg13_hv_nmos  40 um x 0.45 um, 4 fingers            holds the clamp gate low
xclamp     sg13_hv_nmos  2000 um x 0.45 um, 100 fingers        discharge path
=========  ============  ====================================  ==============================

The trigger time constant is about 1 us. During a ramp the trigger lags vddio by the ramp
rate times this constant, about 0.36 V for a 10 us ramp to 3.6 V, which keeps the driver PMOS
below threshold. The same constant sets how long the clamp holds during a discharge. A
shorter trigger would widen the ramp margin, but it lets the clamp turn off while the tail of
a 1 kV human-body-model discharge still flows, and vddio then rises again (see Design
failures). In ``signoff sim signoff/akamux.toml hbm``, which runs for 1.5 us, a discharge
into the unpowered vddio peaks at 4.10 V (typ), 4.03 V (slow) and 4.53 V (fast), and one into
the pad at 5.96 V, 6.07 V and 6.24 V.

Supply ramps
------------

bench/clamp_ramp.sp ramps vddio from 0 V to 3.6 V through 1 Ohm of supply wiring into a
separate clamp for each ramp time, and prints the peak current into the clamp. The ramp ends
at 3.6 V at every corner, since the highest supply gives the steepest ramp. The corner rows
come from ``signoff sim signoff/akamux.toml clamp_ramp --corner CORNER``. The crossing rows
come from the same deck run by hand in ngspice with the kit's corner libraries named in the
row. All figures are from the schematic.

=============================================  =========  =========  =========  =========  ==========
Run                                            1 us (mA)  2 us (mA)  5 us (uA)  8 us (uA)  10 us (uA)
=============================================  =========  =========  =========  =========  ==========
clamp_ramp, typ (tt, 27 C)                     526        229        13.5       3.24       2.62
clamp_ramp, slow (ss, -40 C, wcs passives)     674        331        15.8       3.88       3.15
clamp_ramp, fast (ff, 125 C, bcs passives)     336        124        136        3.62       2.57
clamp_ramp by hand, ff, 125 C, wcs passives    541        229        42600      91.8       6.09
clamp_ramp by hand, ff, -40 C, wcs passives    726        346        43.3       3.68       3.00
clamp_ramp by hand, ss, 125 C, wcs passives    520        231        29000      5.36       2.72
clamp_ramp by hand, ss, -40 C, bcs passives    458        166        5.44       3.52       2.84
=============================================  =========  =========  =========  =========  ==========

In a 1 us ramp the clamp turns fully on, and its current is limited only by the bench's
1 Ohm of wiring. In a 10 us ramp the current at the three corners is at most 3.2 uA, almost
all of it the charging current of the block's own capacitance (about 7 pF), which halves
when the ramp time is doubled. With ff transistors at 125 C and wcs passives the clamp
channel adds about 3.5 uA, and an 8 us ramp there draws 92 uA. The project's own row
clamp_ramp holds the 10 us figure to 10 uA at every corner.

The same deck steps the supply from 3.6 V to 4.0 V with 1 ns edges after the 10 us ramp, as
bounce from the IO drivers would. The peak current is about 0.25 mA, almost all of it
capacitive, and the clamp gate stays below 7 mV in every run above. The off current after
the ramp is 0.25 uA at fast and within 2 nA at typ and slow.

Required supply ramp
--------------------

The datasheet requires a vddio ramp from 0 V to 3.6 V of at least 10 us, a rate of at most
0.36 V/us. This is the shortest of the simulated ramp times for which the clamp current stays
below 10 uA in every run above. At the three corners alone 8 us would do, but the crossing of
ff transistors at 125 C with wcs passives draws 92 uA there. The bound is 2.5 % of the
macro's 0.4 mA supply-current limit, and it separates charging current from conduction.
Below it the clamp channel is off. Above it the channel conducts, and the current grows by
orders of magnitude with the ramp rate (6.09 uA at 10 us and 42.6 mA at 5 us with ff
transistors at 125 C and wcs passives).
