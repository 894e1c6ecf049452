Top-level layout
================

The top cell dalia is drawn by layout/dalia.tcl, which places the six
leaf cells from build/layout and draws the nets between them on fixed
tracks. It is 340.6 um by 167.2 um (56,950 um2). It is clean in DRC,
matches in LVS, and its LEF passes the sign-off's check
(``signoff run signoff/dalia_top.toml``). The LU.b and wide-line spacing
scripts pass on it (``make rules``).

1. Floor plan
-------------

The network sits at the origin, so y = 0 is the amplifier's axis, with
the XN side and OUTP above it. The OTA and the CMFB are placed on the
axis right of the network's switch band, each turned so that its own
axis lies on the amplifier's: the OTA with its input pair facing the
band, the CMFB with its ports facing the OTA. The clock generator sits
below the band with its outputs at the left end, under the P1B and P1
risers. The range latch sits above the band and reaches the network's
risers from their upper ends. The bias sits below the OTA.

2. Routes
---------

XP and XN leave the network on TopMetal2 at 1.5 to 3.5 um from the axis,
mirrored, cross the switch band over a grounded TopMetal1 shield that
covers every phase riser, and drop to Metal4 past C_bo to the OTA's gate
lines. Each adds 8.6 fF to its net, 3.1 fF of it to the other summing
node (spice/routes.sp). The landing at the OTA differs by 0.6 um between
the two, because the OTA's INP and INN lines are stacked in its own
layout. Over C_bo, whose top plate is the output, each line couples
0.49 fF to the output of its side. That adds to Cf and lowers the gain
by about 0.3 %, so the route loads keep every coupling between two
route nets of 0.05 fF or more as a capacitor between them, and the
model's network bench places them.

The outputs leave the network's output sheets on Metal3, cross the OTA
over its output lines and turn down on Metal4 to the CMFB's sense pads.
CMC runs on Metal4 along the axis. Bias lines and VCM leave their ports
on Metal4 and run on Metal5 tracks under the OTA. P1B and P1 rise
from the clock generator to their risers on Metal4, with a grounded
Metal4 line between them. The other
phases run east on Metal5 tracks to the risers and to the CMFB. Where a
phase on Metal4 crosses an output sheet of the network at a right angle,
a Metal3 strip tied to VSS lies between them. VDD and VSS run on two
Metal5 pairs, above and below the band.

The track of each net is given in the following table.

==============================  =======  ====================
net                             layer    y (um)
==============================  =======  ====================
VSS, VDD (below)                Metal5   -20.5, -22.0
P2, P1D, P1DB, P2B              Metal5   -24.5 to -26.6
grounded shield                 Metal5   -27.3
VCM, VBN, VBPC, VBP, VBT        Metal5   -28.0 to -30.8
VSS, VDD (above)                Metal5   19.6, 21.0
range latch phases and gates    Metal5   22.5 to 26.7
==============================  =======  ====================

3. Failures met
---------------

The first LVS found VBN on OUTN. The VBN riser to the CMFB crossed the
OUTN turn to the sense pad on the same Metal4. VBN now passes under it
on Metal3.

The first DRC found six isolated Metal1 pads: the supply stacks had been
set on the leaves' rails by their bounding boxes, which hold gaps, and
the bias's VBN port is a comb whose fingers left a 0.1 um notch beside
the via. Each stack now sits on a point read from the port's own
polygon, between the comb's fingers for VBN.

TopMetal2 failed its width rule where the XP and XN lines met the
network's wider summing-node lines with an offset edge. The extensions
now start flush with the lines' inner edges.

With the drawn routes, the network's balance row read +11.85 % at ff_hot
against +-10 %, with -3.57 % at ss_cold and +4.35 % at tt
(``signoff run signoff/network.toml``). The outputs carry 9.2 fF of
route against the 20 fF estimated, and X 8.6 fF against 6 fF, so X
gained on the output. C_bo grows from 10 um to 10.3 um a side, which
gave -0.43 % tt, -7.69 % ss_cold and +7.32 % ff_hot; 10.35 um gave
-1.14, -8.36 and +6.58 %.

With every route coupling lumped to VSS, the model's gain sat 0.36 %
above the transistors' at ff_hot (CI run on a clean clone), against
+-0.5 %, because the X to output coupling over C_bo acts as feedback
capacitance. Kept between the nets, and placed in the model's network
bench, it gives 0.002 % (``signoff sim signoff/dalia.toml model
--corner ff_hot``). The couplings also showed P1 and P1B beside each
other for 30 um, 5.3 fF between them, which slowed the P1B rise to
2.25 ns at tt and 2.77 ns at ss_cold. P1 now rises one track over with a
grounded line between (0.26 fF), and the rise is back to 1.79 and
2.11 ns. The balance then read -0.98, -8.21 and +7.13 % at C_bo of
10.3 um, and C_bo at 10.25 um centres it at -0.27 % tt, -7.54 % ss_cold
and +7.55 % ff_hot (``signoff run signoff/network.toml``).

The crossings then showed the lowest VCM in start-up at 0.519 V at ff,
1.08 V, 70 C, against the 0.52 V of the start-up row, where it had read
0.527 V on the estimated routes (``make crossings``). The VCM track ran
beside the P2B track for 116 um, 15.2 fF between them, so each P2B edge
kicked VCM by about 8 mV through its 2.1 pF. A grounded Metal5 track now
lies between the phase tracks and those of VCM and the bias lines, which
leaves 0.49 fF, and the crossing reads 0.527 V again
(``signoff sim benches/crossings.toml startup --corner ff_hot_low``).
