Core layout
===========

The core (subcircuit ``core``: ota, outstage and trimdac) is drawn as one flat cell, core,
by layout/core.py into build/layout/core.gds. Every transistor, tie and capacitor is one of
the kit's KLayout PCells (pmosHV, nmosHV, ptap1, ntap1, cmim), generated one at a time by
layout/pcell.py under KLayout's Python and placed and wired with gdstk. Widths, lengths and
finger counts are read from netlist/ota.spice, netlist/outstage.spice and
netlist/trimdac.spice on every run, so a change of size needs only ``make layout``. The
mux, bias and pad protection are not drawn.

.. image:: core_layout.png

The plot is written by layout/plot.py (``make layout-plot``) with implants, wells and thick
oxide hidden.

Floorplan
---------

The devices sit in rows, and the rows are stacked into four columns, each with a routing
channel on its right. The MIM capacitors stand right of the last channel.

+--------+-----------------------------------------------------------------------------------+
| Column | Contents, bottom to top                                                           |
+========+===================================================================================+
| 1      | trim unit array; above it the tail (xtail) and the 13 trim switches in one row    |
+--------+-----------------------------------------------------------------------------------+
| 2      | fold sinks, NMOS cascodes, input pair, PMOS cascodes, mirror sources              |
+--------+-----------------------------------------------------------------------------------+
| 3      | the other NMOS devices of ota and outstage, one to a row                          |
+--------+-----------------------------------------------------------------------------------+
| 4      | the other PMOS devices, one to a row, grouped by well (vddio first)               |
+--------+-----------------------------------------------------------------------------------+

Every PMOS row lies in an NWell tied to its device's bulk net, so the pair, xabp and xrepab
have wells of their own when their bulk is not vddio. Every row carries a tie strip along
its full length: ptap1 to vss under an NMOS row, ntap1 to the bulk net in a PMOS row. The
trim array has three ntap1 rows (below, between and above its halves), because the kit's
LU.a rule requires every P+ area in a well to lie within 20 um of a well tie and a trim unit
is over 60 um long. The whole drawn area is covered by ThickGateOx.

Matching
--------

Input pair (xpin, xpfb)
   Both devices share one diffusion in two rows of the same finger width, half of each
   device's fingers in each row, with the drains of the two devices alternating along the
   row. The second row is the first one mirrored, so the pattern is point-symmetric and both
   devices have their centroid at the centre. A row starts and ends with the common source
   when each device has an even number of fingers in it, and with a drain when the number
   is odd. One dummy gate stands at each end of each row on a diffusion of its own, with
   gate, source and drain on the bulk net. The gates of one device are strapped above the
   row and those of the other below it; the strap between the two rows serves both rows.

Fold sinks (xsink1, xsink2) and mirror sources (xsrc1, xsrc2)
   Drawn the same way as the pair, interdigitated with end dummies. A pair of devices with
   an odd finger count (the sources, 5 fingers each) is drawn as one row.

Trim units
   The 64 units (63 binary-weighted and the fixed one), each the trim unit of
   netlist/trimdac.spice in one diffusion (one 0.3 um x 55.5 um device; a series stack is
   drawn with its gates in a line), sit one to a row in two halves of 32 rows. Row
   positions come in pairs mirrored about the array's centre, and every bit takes whole
   pairs, so every bit has its centroid at the centre. Bit 0 and the fixed unit share the
   innermost pair. The pairs are handed out in bit-reversed order from the centre outward, so
   each bit is spread over the array. Each half has a dummy row at both ends, whose
   diffusion is tied to vbp, and its gates run through the whole half as continuous poly.

NMOS and PMOS cascodes (xncas1, xncas2, xpcas1, xpcas2)
   Each pair is drawn side by side in one row with a common gate strap.

Wiring
------

Metal1 is used inside devices, for gate straps and for ties. Every net of a row leaves on a
horizontal Metal2 track and runs right to a vertical Metal3 trunk of that net in the
column's channel. Trunks of one net in different channels are joined by a horizontal
Metal4 line. The capacitors' top plates are TopMetal1 and their bottom plates Metal5;
each plate is brought down to Metal4 beside the capacitor and joined to its net's trunk.
As in the netlist, the pad side of the compensation capacitor is its top plate, so the
bottom plate, with its larger coupling to the substrate, is on fold2.

Ports
-----

Every port of ``core`` is labelled on its Metal3 trunk (layer 30, text type 25) in the top
cell.

+------------------------------+--------------------------------------------------+
| Ports                        | Function                                         |
+==============================+==================================================+
| inp, inn                     | buffer inputs (inn is tied to pad in the macro)  |
+------------------------------+--------------------------------------------------+
| pad                          | buffer output                                    |
+------------------------------+--------------------------------------------------+
| vbp, vcp, vbn, vcn           | bias lines from the bias block                   |
+------------------------------+--------------------------------------------------+
| pd, pdb                      | power-down                                       |
+------------------------------+--------------------------------------------------+
| t0 to t5, tb0 to tb5         | trim code and its inverse                        |
+------------------------------+--------------------------------------------------+
| vddio, vss                   | supply and ground                                |
+------------------------------+--------------------------------------------------+

Checks
------

``signoff run signoff/core.toml`` runs the kit's KLayout DRC deck (main and extra rules),
extracts the layout with Magic and compares it with the schematic (``core`` with its three
subcircuits), extracts capacitance only for simulation, and simulates the configuration's
row on the extracted core. signoff/akamux.toml lists the drawn core as a cell with its
layout, so the macro's psrr and phase_margin rows are judged on the extracted core.

layout/rules.py measures two of the kit's rules on build/layout/core.gds as well
(``make rules``, run by ``make test``):

+----------------+------------------------------------------------------------------------+
| Rule           | Measured                                                               |
+================+========================================================================+
| LU.b           | every N+ active area outside an NWell within 20 um of a P+ substrate   |
|                | tie outside an NWell                                                   |
+----------------+------------------------------------------------------------------------+
| M1.e, M1.f     | Metal1 space beside a line wider than 0.3 um at least 0.22 um over a   |
|                | parallel run above 1 um; 0.6 um where width and run exceed 10 um       |
+----------------+------------------------------------------------------------------------+
| Mn.e, Mn.f     | Metal2 to Metal5: 0.24 um beside a line wider than 0.39 um over a run  |
|                | above 1 um; 0.6 um where width and run exceed 10 um                    |
+----------------+------------------------------------------------------------------------+
| TM2.bR         | TopMetal2: 5 um beside a line wider than 5 um over a run above 50 um   |
+----------------+------------------------------------------------------------------------+

Layer numbers come from the kit's sg13g2.lyp. The spacing is measured between facing
edges of separate shapes after each layer is merged; notches within one shape are left to
the kit's deck. The script prints every violation with its place and the worst value of
each rule, and exits with 1 on a violation and 2 when the GDS or a layer cannot be read.
Its tests (tests/test_rules.py) write small cases from tests/cases/rules/ into GDS files.

The planted fault tests/faults/trim_half_rewired.patch wires the upper half of the trim
array from the lower half's list of outputs, and the configuration's fault check requires
LVS to fail on it.

Results
-------

The figures below are those of the repaired core's netlists. DRC and LVS come from
``signoff run signoff/core.toml`` (verdict SIGNOFF PASS). Phase margin, supply rejection
and the core step come from ``signoff sim signoff/akamux.toml`` with the benches loop, psrr
and core_step at each corner on the extracted core, and the figures in parentheses from the
same runs with ``--schematic``. Ranges cover -40 C, 27 C and 125 C.

+------------------------------------+---------------------+---------------------+---------------------+
| Check                              | typ                 | slow                | fast                |
+====================================+=====================+=====================+=====================+
| DRC markers, kit deck              | 0                                                               |
+------------------------------------+---------------------+---------------------+---------------------+
| LVS                                | match                                                           |
+------------------------------------+---------------------+---------------------+---------------------+
| layout/rules.py                    | no violation                                                    |
+------------------------------------+---------------------+---------------------+---------------------+
| area                               | 35947 um2 (343 um x 105 um)                                     |
+------------------------------------+---------------------+---------------------+---------------------+
| phase margin (deg), at least 55    | 67.1 to 69.1        | 70.1 to 72.0        | 63.6 to 65.4        |
|                                    | (67.8 to 69.8)      | (70.8 to 72.8)      | (64.2 to 66.2)      |
+------------------------------------+---------------------+---------------------+---------------------+
| supply rejection (dB), at least 40 | 51.8 (52.1)         | 51.6 (51.9)         | 51.8 (52.1)         |
+------------------------------------+---------------------+---------------------+---------------------+
| core step (us), at most 2.0        | 0.39 to 0.43        | 0.38 to 0.41        | 0.35 to 0.40        |
+------------------------------------+---------------------+---------------------+---------------------+

The layout costs about 0.7 degrees of phase margin and 0.3 dB of supply rejection against
the schematic.
