OTA layout
==========

The OTA is drawn by layout/ota.tcl as two columns mirrored about the
centre line. Each column holds the PMOS source over its cascode and the
NMOS cascode over its sink, with one Metal1 strap for each inner net. The
input pair and the tail sit between the columns, the booster loads run
across the top and the booster inputs lie under the sinks. A device with
several fingers is drawn as a stack of single-finger rows. The input pair
is one diffusion of four 10 um fingers in the order A B B A (A for xinn),
with a dummy at each end whose gate, drain and source are on VSS. The cell
is 46.2 um by 87.2 um (4032 um2). It is clean in DRC, matches in LVS and
passes the LU.b and wide-line spacing scripts. Except for the two fold
tracks above the input pair, the cell is its own mirror image.

Stacked fingers
---------------

The first stack shared each gate contact between two neighbouring rows
(poverlap 1). With that option the generator keeps the gate contacts at
the full gate length, and on 0.4 um fingers their Metal1 came 0.08 um from
the contact pads (M1.b). Each row now has its own gate contact, half the
gate length long (polycov 50), and a strap down the middle of the stack
joins them.

The finger width was first taken as W/ng in Tcl, which divides the
schematic's whole-number sizes as integers. For the tail, 4/10 gave 0, the
generator drew its minimum of 0.15 um and LVS found W = 1.5 um against
4 um. The width is now divided in floating point.

Well ties and vias
------------------

With a well tie along the top only, the PMOS cascodes lay more than 20 um
from it (LU.a). Each column now carries a well tie of its own on its outer
side.

The via generator's default orientation lays the long side of the Metal1
pad across the strap under it. On the tail's gate strap this left notches
against the gate contacts (M1.b). The vias are now drawn with the long
side along the strap (orient inverse).

Extracted gain
--------------

The ota bench read the input pair's gm through the device name xinp, and
the extracted netlist has no such device, since Magic numbers the devices
and xinp is drawn as two fingers. ngspice stopped with an error at every
corner, so the gain row of signoff/ota.toml got no value. The bench no
longer reads a device by name. The gain at the amp bench's levels
(0.36 V differential, secant) compares with the schematic and its
estimated wire loads as follows, for the cell as first drawn; the row of
signoff/ota.toml then held the lowest gain over VCM +- 0.2 V, 84.6 dB at
tt, 82.6 dB at ss_cold and 80.3 dB at ff_hot.

=========  ==================  ==================
corner     extracted (dB)      schematic (dB)
=========  ==================  ==================
tt         86.35               86.50
ss_cold    85.85               86.06
ff_hot     81.39               81.34
=========  ==================  ==================

The wiring adds 117 fF in all. The outputs carry 2.0 fF each, against the
4 fF estimated, and the fold nodes 8.3 fF (fold_p) and 6.0 fF (fold_n).
The A drains lie at the ends of the input diffusion beside the dummies,
so fold_p also has 6.8 um2 of drain junction with 41 um of perimeter in
the input pair, and fold_n 3.8 um2 with 21 um.

The amp bench at tt, with the network and the OTA both extracted, gave
the following figures, next to a run with the OTA schematic.

===============  ==========  ==========
figure           extracted   schematic
===============  ==========  ==========
gain40           39.911      39.913
gain10           9.9943      9.9944
error_pct        0.106       0.107
inloop_gain_db   86.34       86.50
===============  ==========  ==========

Wider PMOS devices
------------------

The sources and cascodes grew for the swing edge (see the note on the OTA
gain at the swing edge), and the PMOS columns grew from 23 um to 63 um in
height. The rows are now placed from the measured height of each
generated stack, so the floor plan follows the schematic's sizes. The
booster inputs became 16 um long and cross the substrate ties of the
centre, so each tie now stops above them and joins the bottom tie on
Metal2. The tie nearest any N+ area is at most 9.4 um away (LU.b script).
