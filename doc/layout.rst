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

+------------+-------------------------------------------------------------------------------+
| Column     | Contents, bottom to top                                                       |
+============+===============================================================================+
| 1          | the tail (xtail) and the 13 trim switches in one row; above it the trim unit  |
|            | array                                                                         |
+------------+-------------------------------------------------------------------------------+
| 2          | input pair, fold sinks, power-down switches of fold1, tail and fold2 in one   |
|            | row, NMOS cascodes, PMOS cascodes, mirror sources                             |
+------------+-------------------------------------------------------------------------------+
| 3          | the other NMOS devices of ota and outstage, one to a row                      |
+------------+-------------------------------------------------------------------------------+
| 4          | the other PMOS devices, one to a row, grouped by well (vddio first)           |
+------------+-------------------------------------------------------------------------------+
| capacitors | the well capacitor xcwell with the well resistor xrwell under it; above them  |
|            | the compensation capacitor xcc, with xcm to its left                          |
+------------+-------------------------------------------------------------------------------+

Every PMOS row lies in an NWell tied to its device's bulk net, so xabp and xrepab have wells
of their own. A row carries a tie strip along its full length (ptap1 to vss under an NMOS
row, ntap1 to the bulk net in a PMOS row) unless it has guard rings. The trim array has three
ntap1 rows (below, between and above its halves), because the kit's LU.a rule requires every
P+ area in a well to lie within 20 um of a well tie and a trim unit is over 60 um long. The
device columns are covered by ThickGateOx.

Guard rings are closed rings of ptap1 and ntap1 strips, 1 um wide. The sides of a ring stop
0.3 um short of its top and bottom strips, and plain active, implant and Metal1 close the
gap, because the contacts of two PCells that touch would come closer than Cnt.b.

+------------------------------+-----------------------------------------------------------+
| Devices                      | Rings, inside out                                         |
+==============================+===========================================================+
| input pair (xpin, xpfb)      | ntap1 on wellq, NWell 0.7 um beyond it, ptap1 on vss      |
+------------------------------+-----------------------------------------------------------+
| fold sinks (xsink1, xsink2)  | ptap1 on vss                                              |
+------------------------------+-----------------------------------------------------------+
| xoutn                        | ptap1 on vss                                              |
+------------------------------+-----------------------------------------------------------+
| xoutp                        | ntap1 on vddio, NWell 0.7 um beyond it, ptap1 on vss      |
+------------------------------+-----------------------------------------------------------+

Every MOS device with a terminal on the pad is ringed. The pair's NWell holds the pair, its
dummies and its ntap1 ring and nothing else, so it is tied to wellq alone.

The well capacitor (80 um x 80 um in the netlist) is drawn as two 80 um x 40 um plates in
parallel, because the kit's extra rule MIM.g allows at most 5625 um2 of MIM for one device.
LVS adds the two areas, and the extracted netlist holds two devices. The well resistor is the
kit's rhigh PCell with the netlist's w, l and b (0.5 um, 60 um a segment, 20 bends, so 21
segments), with the PCell's poly space of 0.18 um and its contact bars, and it lies under the
two plates. Its ends are brought up to Metal4 and run left into the last channel.

layout/core.py writes build/layout/core_wells.csv next to the GDS, with one line (net,
area_um2, perimeter_um) for every NWell region whose net is not vddio. Nets are named as in
the extracted netlist. The kit's Magic tech file leaves n-well junctions out of the
extraction, so the junction capacitance of these wells to the substrate has to be estimated
from this file.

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
   The pair sits in its own well, wellq, inside the rings listed above, and the well is
   fed from vddio only through the well filter (xrwell, xcwell) and the power-down switch
   xwellpre.

Fold sinks (xsink1, xsink2) and mirror sources (xsrc1, xsrc2)
   Drawn the same way as the pair, interdigitated with end dummies and common-centroid in
   two point-symmetric rows. The sinks have 8 fingers of each device in a row and start and
   end with the source. The sources have 3 fingers of each device in a row, so each row
   starts with a drain of one device and ends with a drain of the other.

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
   Each pair is drawn side by side in one row with a common gate strap. The second device
   is mirrored, so the row is symmetric about its middle, and in the PMOS cascodes (17
   fingers each) the two drains face each other. The power-down switches of fold1 and
   fold2 stand at the two ends of their row, with the tail's switch between them.

Matched nets
   The two nets of each matched pair get the same neighbours: fold1 and fold2 (at the pair,
   the sinks, the NMOS cascodes, their switches and the trim switches), top1 and top2,
   mirror and pgate at the PMOS cascodes, and mirror and ngate at the NMOS cascodes. In the
   rows each of their tracks lies between two tracks of a shield net: the common source in
   the pair, the sinks and the sources, vss beside the fold nodes and in the NMOS cascode
   row, and vddio in the PMOS cascode row. The wiring rules below carry this into the
   channels.

Input shield
   Each gate track of the pair (inp once, between the rows, and inn twice, below and above
   them) lies between two vss lines: the outermost track positions in each row are vss, and
   each outer gate strap has a vss line beyond it. These lines run with the gate tracks to
   the channel, where the inp and inn trunks stand at the right end, each between two vss
   trunks. No vddio line or vddio well lies within 5 um of inp or inn.

Wiring
------

Metal1 is used inside devices, for gate straps and for ties. Every net of a row leaves on a
horizontal Metal2 track and runs right to a vertical Metal3 trunk of that net in the
column's channel. The trunks of a net are joined by a horizontal Metal4 line from each
channel to the next one that holds the net. The capacitors' top plates are TopMetal1 and
their bottom plates Metal5; each plate is brought down to Metal4 left of the capacitor and
runs left to its net's trunk in the last channel. As in the netlist, the pad side of the
compensation capacitor is its top plate, so the bottom plate, with its larger coupling to
the substrate, is on fold2.

The channels keep the neighbours of the matched nets equal:

- In column 1's channel the fold1 and fold2 trunks, and in column 2's channel the trunks of
  fold1, fold2, top1, top2, mirror, ngate and pgate, each stand between two shield trunks.
  In column 2 one slot holds a trunk below and another above where their heights do not
  overlap (fold1 below top1, fold2 below top2, ngate below pgate), and a shield slot holds
  vss below and vddio above. In columns 3 and 4 a fold trunk stands between two vss trunks.
- The tracks of a matched pair both run to the farther of its two trunks, so that each
  crosses the same trunks. Supply tracks run to the last trunk of the channel.
- The inp and inn trunks stand at the right end of column 2's channel, inp left of inn,
  each between two vss trunks.
- A Metal4 join runs at the height where it passes over the fewest Metal2 tracks of other
  nets, keeps off the blocks of column 2 and needs the shortest trunk extensions. The joins
  of fold1 and fold2 have a vss line on each side, and they run with the tail's join below
  the columns.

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

DRC, LVS and the area come from ``signoff run signoff/core.toml`` (verdict SIGNOFF PASS; the
area is its figure core.area_um2), and the rules row from ``make rules``. The phase margin,
supply rejection and core step rows were simulated before the well filter, the guard rings
and the input shield were drawn, with ``signoff sim signoff/akamux.toml`` and the benches
loop, psrr and core_step at each corner on the extracted core, and the figures in
parentheses from the same runs with ``--schematic``. Ranges cover -40 C, 27 C and 125 C.

+------------------------------------+---------------------+---------------------+---------------------+
| Check                              | typ                 | slow                | fast                |
+====================================+=====================+=====================+=====================+
| DRC markers, kit deck              | 0                                                               |
+------------------------------------+---------------------+---------------------+---------------------+
| LVS                                | match                                                           |
+------------------------------------+---------------------+---------------------+---------------------+
| layout/rules.py                    | no violation                                                    |
+------------------------------------+---------------------+---------------------+---------------------+
| area                               | 55175 um2 (373.6 um x 147.7 um)                                 |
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

In the netlist of ``signoff extract signoff/core.toml core`` inp and inn have no
capacitance to vddio. The couplings of fold1 and fold2 over 2 fF are these (fF):

+-------------------------------+-------+-------+
| Net                           | fold1 | fold2 |
+===============================+=======+=======+
| vss                           | 185.6 | 240.7 |
+-------------------------------+-------+-------+
| tail                          | 56.3  | 56.3  |
+-------------------------------+-------+-------+
| vbn                           | 11.0  | 11.0  |
+-------------------------------+-------+-------+
| own gate (inn, inp)           | 5.1   | 5.1   |
+-------------------------------+-------+-------+
| vcn                           | 3.2   | 3.2   |
+-------------------------------+-------+-------+
| cascode drain (mirror, ngate) | 3.0   | 3.3   |
+-------------------------------+-------+-------+
| the other fold node           | 2.6   | 2.6   |
+-------------------------------+-------+-------+
| wellq                         | 2.6   | 2.7   |
+-------------------------------+-------+-------+
| pad                           |       | 3.4   |
+-------------------------------+-------+-------+
| vddio                         | 1.2   | 1.7   |
+-------------------------------+-------+-------+

fold2 carries the compensation capacitor's bottom plate and its lead, hence its larger vss
figure and its coupling to pad. The wells in build/layout/core_wells.csv are these:

+-------------+------------+----------------+
| Net         | Area (um2) | Perimeter (um) |
+=============+============+================+
| pgate       | 90.77      | 39.28          |
+-------------+------------+----------------+
| xota_wellq  | 1495.12    | 163.20         |
+-------------+------------+----------------+
| xout_rp     | 76.61      | 42.10          |
+-------------+------------+----------------+
