Network layout
==============

The network is drawn by layout/network.tcl: a 10 by 13 array of 10 um
cap_cmim units at a 13 um pitch inside a ring of dummies, with S_R, D_R,
the transmission gates and C_bo to its right. The cell is 186.5 um by
167.2 um, 17.4 um wider than before the long switches of
doc/notes/balance-band.rst and 0.25 um wider again since C_bo grew to
10.25 um for the drawn routes (doc/notes/top-level-layout.rst). It is clean in DRC, matches in LVS and meets the balance row
after the third attempt described below, and again with the PMOS reset
switch of the last section.

Devices drawn at the origin
---------------------------

The kit's draw procedures (sg13g2::sg13_lv_nmos_draw, sg13g2::via_draw)
reset the box to the origin before drawing, so every device of the first
trial landed on the same spot. Each distinct device and via is now made
once with magic::gencell, and its copies are placed by their origin with
getcell.

LVS and DRC
-----------

The first centre row put Cf on the wrong side, and LVS found one top
plate too many on XP. The centre-row pattern now holds Cf of XN in column
4 and Cf of XP in column 5.

The contact arrays of the tap strips carried only their own Metal1, which
broke the endcap enclosure at the strip ends (M1.c1). Metal1 is now drawn
0.05 um beyond them.

S_F and S_G shrank to 0.15 um / 0.13 um and S_R to 0.3 um / 2 um while
the layout was drawn, and the script reads its sizes from the schematic.
With the small gates 1.3 um apart, the Metal2 pads of neighbouring strap
vias came 0.20 um apart (M2.b, 0.21 um). These vias now have their pads
along the straps. At the 0.3 um S_R the output via made a Metal1 notch
against the gate contact (M1.b); it now sits below the contact, away from
the gate.

Balance of S_R
--------------

The extracted summing node carries 231 to 251 fF at the turn-off time
scale of S_R, against 152 fF in the schematic with its estimated loads.
The extra comes from the Cs bottom plates to the substrate (65 fF on each
A net, which X sees through Cs), TopMetal1 coupling between neighbouring
XN and XP columns (34 fF) and X to the dummy ring (31 fF). The output
carries 144 to 167 fF with C_bo at 9 um.

A larger C_bo alone does not close the row. C_bo is a MIM capacitor that
moves by 10 % with the cap corner, while most of the X side is wiring and
bottom-plate capacitance that does not, and at ff_hot with fall 4 X reads
8 % more than at fall 1. The balance bench gave the following figures on
the extracted cell, with the schematic as it stands (S_R 0.3 um / 2 um)
and with C_bo widened to 11.65 um in a copy of the project.

=========  ====  =========  ==================  ==============  =================
corner     fall  C_X (fF)   C_out (fF), 9 um    balance, 9 um   balance, 11.65 um
=========  ====  =========  ==================  ==============  =================
tt         1     231.3      154.8               +49.4 %         -2.8 %
tt         4     233.4      155.9               +49.8 %         -2.3 %
ss_cold    1     230.6      166.9               +38.2 %         -10.8 %
ss_cold    4     230.7      166.9               +38.2 %         -10.8 %
ff_hot     1     233.4      143.9               +62.2 %         +6.6 %
ff_hot     4     251.4      152.5               +64.8 %         +10.5 %
=========  ====  =========  ==================  ==============  =================

At 11.65 um the spread is centred, and the row still misses by 0.8 % at
ss_cold and 0.5 % at ff_hot. A linear fit to these runs says that
16 fF or more of capacitance on each output that does not follow the MIM
corner, such as wiring to VSS, would let a smaller C_bo meet the row at
every corner.

The third attempt draws that capacitance. Under each C_bo the output
spreads into plates on Metal2 and Metal4, interleaved with VSS plates on
Metal1, Metal3 and Metal5, the last being the bottom plate of C_bo. The
extraction puts 50.3 fF from each output to VSS, against 4.1 fF before,
and C_bo shrinks to 10.35 um, which centres the spread. The OTA enters the
bench as its schematic, which has carried no estimated wire loads since
the OTA was drawn. The balance bench gave the following figures on the
extracted cell.

=========  ====  =========  ==========  =========
corner     fall  C_X (fF)   C_out (fF)  balance
=========  ====  =========  ==========  =========
tt         1     231.2      237.0       -2.4 %
tt         4     233.3      238.0       -2.0 %
ss_cold    1     230.5      252.9       -8.9 %
ss_cold    4     230.6      252.9       -8.8 %
ff_hot     1     233.2      222.1       +5.0 %
ff_hot     4     251.3      230.6       +8.9 %
=========  ====  =========  ==========  =========

The row is met at every corner and fall, with 1.1 % to spare at both
ends. Note that the extracted plate capacitance is the same in every
corner, while C_bo follows the cap corner. The layout is still clean in
DRC, matches in LVS and passes the LU.b and wide-line spacing scripts.

With the OTA drawn as well, the balance bench was run once more with both
cells extracted (the configuration of signoff/dalia.toml). At 10.35 um it
read -7.8 % at ss_cold and +10.0 % at ff_hot with fall 4, at the edge of
the row, since the extracted OTA adds its own drain and wiring
capacitance. C_bo is now 10.4 um, which gives the following figures.

=========  ====  ====================  ======================
corner     fall  network.toml          both cells extracted
=========  ====  ====================  ======================
tt         1     -3.2 %                -2.2 %
tt         4     -2.8 %                -1.7 %
ss_cold    1     -9.6 %                -8.6 %
ss_cold    4     -9.6 %                -8.6 %
ff_hot     1     +4.2 %                +5.2 %
ff_hot     4     +8.1 %                +9.2 %
=========  ====  ====================  ======================

The margin is 0.4 % to 0.8 % at the ends. The spread (18 % between
ss_cold and ff_hot at fall 4) comes from C_bo following the MIM corner and
from X reading 8 % more at ff_hot with the slower edge; more of the
output's capacitance as plates and less as C_bo would narrow it.

PMOS reset switch
-----------------

S_R (0.8 um / 1 um) and its dummy D_R (0.4 um / 1 um) are now PMOS, with
their bulk on VDD. On each side the pair sits in an n-well of its own,
which carries a VDD tap row 10.8 um from the centre line, above the P1
and P1B lines. A Metal2 line takes the tap over the VSS shield to the
tap row of the transmission gates' well. The XP side is the XN side
mirrored, which an XOR of the two halves of the GDS about y = 0 confirms
for the pair, its well and its tap. Magic writes nBuLay under every
tapped n-well, and the kit's deck then found four NBL.f violations (0.5
um from nBuLay to unrelated P+ active) at the substrate ties left and
right of the pair. Both ties now stand 0.25 um and 0.15 um further out.

The PMOS switch opens on the rise of P1B. At fall 4 (EDGE low) that rise
takes 7.6 ns to 9.7 ns against 1.5 ns to 1.9 ns at fall 1, so the
balance bench reads at 163 MHz to 210 MHz at fall 4, where the NMOS
switch was read near 480 MHz at tt. With the far-plate switches at
minimum size and C_bo at 10.4 um the row missed at ff_hot with fall 4,
where X read 301.5 fF against 261.6 fF on the output (+15.3 %), while
ss_cold read -9.7 %. That spread is wider than the row, so C_bo alone
could not close it. An .ac sweep of the extracted network at ff_hot
showed X falling from 387 fF at 108 MHz to 235 fF at 1.2 GHz. With the
switches that tie the Cf and Cf2 far plates to VCM removed from a copy
of the netlist, X at 210 MHz fell to 235 fF. These paths (Cf and Cf2
behind about 10 kOhm at ff_hot) had their corners inside the band of the
slower edge. Removing S_I instead moved X by only 8 fF.

The switches from the far plates to VCM (xsfv*, xsgv*) are therefore 1
um long, at the same widths. Their worst on-resistance over the supply
is 60 kOhm at tt, 132 kOhm at ss_cold and 44 kOhm at ff_hot (switch
bench on the schematic, ``make ron``), which puts the corner of Cf2 near
8 MHz at ff_hot and settles a far plate in about 0.1 us at ss_cold. The
minimum switch read 515 kOhm at ss_cold, since the longer channel has
the lower threshold. The switches from the far plates to the output stay
at minimum size, since their gate tunnelling at 70 C loads the output.
With the longer switches and C_bo at 10.4 um the row read -9.1 % at
ss_cold to +4.0 % at ff_hot, and C_bo at 10.24 um centred the spread
(-6.7 % to +6.6 %) on the OTA of that time.

The OTA, redrawn with wider PMOS cascodes for its swing edge
(doc/notes/ota-swing-edge.rst), adds about 13 fF to each output, and
moved the row to -11.3 % at ss_cold. C_bo is now 9.9 um on each output.
The following table gives the balance bench on the extracted network
with C_bo at 9.9 um and the new OTA as its schematic, from ``signoff sim
signoff/network.toml balance --corner tt,ss_cold,ff_hot --at fall=1,4``.
The frequency is 10 / (2 pi t_r), with t_r the 10 to 90 % rise of P1B.

=========  ====  ==========  =========  ==========  =========
corner     fall  freq (MHz)  C_X (fF)   C_out (fF)  balance
=========  ====  ==========  =========  ==========  =========
tt         1     1013        234.8      234.3       +0.2 %
tt         4     200         240.1      239.6       +0.2 %
ss_cold    1     835         233.3      249.1       -6.3 %
ss_cold    4     163         234.6      249.2       -5.8 %
ff_hot     1     1091        235.4      221.2       +6.4 %
ff_hot     4     210         245.5      257.5       -4.6 %
=========  ====  ==========  =========  ==========  =========

The row holds with 3.6 % to spare at both ends. The output still has
paths inside the band, the CMFB sense capacitors behind their switches
and the next stage behind its minimum gate, so it reads 16 % more at
ff_hot with fall 4 than with fall 1. Without those two paths, in a copy
of the bench with C_bo at 10.4 um, the output reads a flat 221 fF from
100 MHz to 500 MHz at ff_hot.

With the PMOS pair, the longer far-plate switches, the new OTA and C_bo
at 9.9 um, ``signoff run signoff/dalia.toml`` (network and OTA extracted)
meets every row, and the offset at gain 40 is 31.8 uV at tt and 67.2 uV
at ff_hot (doc/notes/offset-budget.rst). The planted fault that puts the
XP dummy's gate on P1B takes the frame error of ``function_tt`` to
2.06 % against 2 %, so it is caught, though by a small margin. With the
weak switches of doc/notes/balance-band.rst it reads 2.05 %.

Balance over the turn-off band
------------------------------

The row now reads the worst imbalance over the whole band that the
turn-off of S_R spans, from 1 / (2 pi t_r) at fall 4 to 10 / (2 pi t_r)
at fall 1, with P1B driving its whole load and routes. Each path's share
at both ends of the band, the change that hid every switched path from
S_R and the figures at each corner are in doc/notes/balance-band.rst.
The following table gives, at tt on the schematic (``make
balance-paths``), what each path drops from the bottom of the band to
its top, before and after that change.

==========  ====================================  ==========  =========
terminal    path                                  before      after
==========  ====================================  ==========  =========
X           Cs through S_I                        59.7 fF     0.20 fF
X           Cf through its switch to VCM          70.0 fF     2.19 fF
X           Cf2 through its switch to VCM         46.8 fF     2.39 fF
output      CMFB pair B through its switches      98.7 fF     3.31 fF
output      next stage, were it tracking          50.1 fF     57.8 fF
==========  ====================================  ==========  =========

On the extracted network the worst over the band went from +39.0 % at tt
to -0.48 % at tt, -7.87 % at ss_cold and +7.04 % at ff_hot, with C_bo at
10 um (``signoff sim signoff/network.toml balance --corner
tt,ss_cold,ff_hot``).
