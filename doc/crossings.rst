Crossing runs
=============

The signoff corners pair slow transistors with the low supply and cold, and fast transistors
with the high supply and hot. The specification's ranges also allow the crossings below, so
each block's shortest bench was run once at each of them, outside CI. Every figure comes from
the schematic netlists, simulated on 2026-12-25.

+--------------+---------+------------+-------+-----------+----------+
| Crossing     | Process | vddio (V)  | Temp  | Passives  | vdd_core |
+==============+=========+============+=======+===========+==========+
| cold_high_io | ss      | 3.6        | -40 C | wcs       | 1.08 V   |
+--------------+---------+------------+-------+-----------+----------+
| hot_low_io   | ff      | 3.0        | 125 C | bcs       | 1.32 V   |
+--------------+---------+------------+-------+-----------+----------+
| fast_wcs     | ff      | 3.6        | 125 C | wcs       | 1.32 V   |
+--------------+---------+------------+-------+-----------+----------+
| slow_bcs     | ss      | 3.0        | -40 C | bcs       | 1.08 V   |
+--------------+---------+------------+-------+-----------+----------+

Buffer core and bias
--------------------

``signoff sim bench/crossings.toml headroom loop core_step iso`` (the configuration that
``make crossings`` runs; it judges no row):

+--------------+---------------+----------+-----------+--------------+-----------------+
| Crossing     | headroom (mV) | PM (deg) | UGF (MHz) | core step    | isolation (dB)  |
|              |               |          |           | (us)         |                 |
+==============+===============+==========+===========+==============+=================+
| cold_high_io | 61.9          | 71.0     | 4.31      | 0.395        | 64.1            |
+--------------+---------------+----------+-----------+--------------+-----------------+
| hot_low_io   | 53.4          | 66.1     | 3.88      | 0.395        | 64.0            |
+--------------+---------------+----------+-----------+--------------+-----------------+
| fast_wcs     | 52.8          | 71.7     | 3.23      | 0.395        | 65.7            |
+--------------+---------------+----------+-----------+--------------+-----------------+
| slow_bcs     | 61.5          | 65.2     | 5.22      | 0.350        | 62.0            |
+--------------+---------------+----------+-----------+--------------+-----------------+

Every figure holds the limit of its row (headroom at least 50 mV, phase margin at least
55 deg, core step at most 2 us; isolation is a stretch row at 60 dB). The tightest device at
hot_low_io and fast_wcs is the output NMOS with the pad at 0.2 V, as at the fast corner.

Phase margin with and without the bond-pad estimate (loop bench at fast and -40 C): 64.21 deg
with the 0.25 pF estimate and 64.30 deg without it, so the estimate moves the margin by
0.08 deg.

Level shifters
--------------

bench/lshift_cross.sp (``make blocks``) runs one shifter driving a T-switch and one trim bit
at ss, -40 C, vddio 3.6 V and vdd_core 1.08 V, flipped both ways in a transient: the outputs
switch in 3.99 ns (on), 3.12 ns (inverse on), 1.70 ns (off) and 5.47 ns (inverse off), and
settle at the rails (3.6 V and below 1 nV).

Mux
---

bench/mux_ron.sp, on resistance over 0.2 V to 1.4 V and output capacitance:

+------------------------------+-------------+-----------+----------------+
| Case                         | Ron (kOhm)  | Cout (pF) | off leak (nA)  |
+==============================+=============+===========+================+
| ss, -40 C, 3.0 V, wcs        | 1.39        | 0.111     | 0.000          |
+------------------------------+-------------+-----------+----------------+
| ss, -40 C, 3.6 V, wcs        | 0.88        | 0.110     | 0.000          |
+------------------------------+-------------+-----------+----------------+
| ff, 125 C, 3.0 V, bcs        | 2.12        | 0.111     | 0.386          |
+------------------------------+-------------+-----------+----------------+

The highest on resistance is hot at the low supply, 2.12 kOhm against the 5 kOhm budget.

Pad protection and rail clamp
-----------------------------

bench/esd_leak.sp at ff, 125 C and 3.6 V (bcs): 14.8 nA of ESD leakage with the pad at
0 V, against the 35 nA budget. The rail clamp's crossing runs in a 10 us ramp are listed in
doc/railclamp.rst (6.09 uA at ff, 125 C with wcs passives, the highest).

Not run at the crossings
------------------------

The whole-circuit benches (settle, scan, startup, idd, leak) and the offset row were not run
at the crossings. The startup bench is listed in ``make crossings`` and was not run there.
