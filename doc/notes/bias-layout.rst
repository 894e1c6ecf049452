Bias layout
===========

The bias cell is drawn by layout/bias.tcl. Every mirror device is a row of
single fingers turned by 90 degrees, so the contacts of each finger lie
above and below its gate and its gate contact lies to its right. A row's
fingers share one Metal1 gate line through their gate contacts, and each
finger's drain strap runs straight up or down into the finger of its
cascode. The cell is 78.8 um by 45.7 um (3604 um2), of which the
decoupling capacitor takes 38.6 um by 38.6 um. It is clean in DRC,
matches in LVS and passes the LU.b and wide-line spacing scripts.

1. Floor plan
-------------

The rows are placed from the bottom up as follows.

=====================  ==================================================
row                    contents
=====================  ==================================================
substrate tie          VSS, joined on Metal3 to the top tie
NMOS mirror            fingers on VBN, with xbt beside them
NMOS cascodes          fingers on IBIAS, one over each mirror finger
channel                Metal2 buses VCM, VBT, VBPC and VBP
PMOS cascodes          fingers on VBPC, in the n-well
PMOS mirror            fingers on VBP, one over each cascode finger
well tie               VDD
xbpc_x                 flipped, its gate contact facing the well tie
divider row            xdiv_5 to xdiv_1, xshift and xfollow
substrate tie          VSS
=====================  ==================================================

The capacitor stands to the right of the rows. TopMetal1 takes its top
plate to the end of the VCM bus, and a Metal5 tab takes its bottom plate
to the bottom substrate tie. The generator draws cap_cmim up to 30 um a
side, so the script raises its bound to draw the schematic's single
37.4 um square. The kit's DRC has no upper bound on a MIM.

2. Matching
-----------

The NMOS mirror row holds eight 0.4 um / 8 um fingers in the order D F R
C P R F D, with D a dummy, F xfollow_b, R xref, C xbpc_n and P xbp_n. The
cascode row above holds 0.8 um / 2 um fingers in the same order, with F
xfollow_c, R xref_top, C xbpc_c and P xbp_nc. Each dummy is covered with
Metal1 that ties its gate, drain and source to VSS, and LVS drops it. The
two fingers of xfollow_b meet on vcm_sink through a Metal2 link between
the rows.

The PMOS mirror row holds the 2 um / 8 um fingers D xbt_p xbp xshift_b D,
and the cascode row below it D xbt_c xbp_c xbpc_d D, with the dummies
on VDD. xshift_b and xbpc_d share a column but no net, so that column is
cut between the rows. shift leaves on Metal2 to the right, and bpc_mid
comes down from the drain of xbpc_x on Metal3.

The five divider devices are equal 0.5 um / 4 um fingers in one row, each
in a well of its own whose tie is joined to its source. Every inner net
is labelled with its schematic name (bpc_sink, bpc_mid, bp_sink, bp_mid,
bt_src, fifth1 to fifth4, shift, vcm_sink).

3. Failures
-----------

The first divider wells were 2.1 um wide, and LVS found six pnpMPA
devices in place of the divider and shift PMOS. Magic draws nBuLay under
every tapped well, and the kit's GDS reader takes a tapped well narrower
than 2.28 um for a pnpMPA. Every well in the divider row is now 2.7 um
wide, and the wells stand 3.3 um apart for the nBuLay spacing of other
nets (NBL.c, 3.2 um).

A via under the VBP riser met only Metal2 on its bus and left a Metal1
pad of 0.06 um2 (M1.d). It was removed. The corner of the bpc_mid route
on Metal3 left a notch narrower than 0.2 um (M3.a), so each segment now
runs past the corner by its half width.

4. Results
----------

The following table gives VCM while it sources 140 nA, from the vcm_load
bench on the extracted cell (``signoff run signoff/bias.toml``) and on the
schematic. The row asks for 0.52 V to 0.70 V.

=========  ===============  ===============
corner     extracted (V)    schematic (V)
=========  ===============  ===============
tt         0.5777           0.578
ss_cold    0.5319           0.532
ff_hot     0.6161           0.616
=========  ===============  ===============

The extraction adds 84.9 fF of wiring capacitance (bias.wiring_fF), and
no figure of the DC runs moves by 1 mV. In the start-up run VCM reaches
99 % of its final value at 116 us at ss_cold, against 85 us on the
schematic, and near 100 us at tt and ff_hot in both. Every bias level
lands within 5 uV of its DC value by 400 us.
