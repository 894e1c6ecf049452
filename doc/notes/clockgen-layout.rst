Clock generator layout
======================

The phase generator is drawn by layout/clockgen.tcl as an NMOS row on the
VSS rail, a channel of Metal2 tracks and a PMOS row in its n-well under
the VDD rail. The three starved pull-ups lie above the VDD rail in the
same well. Every device has its gate contact toward the channel. A source
on a rail goes straight to it, and every other terminal drops a Metal1
stub to the track of its net, so a PMOS drawn over an NMOS shares the
stubs of their common nets. The mid nets of the series pairs are Metal1
bars between the facing contacts. The cell is 57.4 um by 15.4 um
(887 um2). It is clean in DRC, matches in LVS and passes the LU.b and
wide-line spacing scripts.

1. Floor plan
-------------

From left to right the rows hold the following groups.

==================  ==================================================
group               devices
==================  ==================================================
inputs              CLK and EDGE inverters, clock buffer, reset enable
hold-off stages     pull-down, ramp capacitor and hold inverter, three
                    times alike
enables             P1D enable, P2 enable and P2 predriver
P1B driver          five legs between two dummies, the EDGE enable,
                    the pull-down under leg4
output drivers      P1, P1D, P1DB, P2, P2B
==================  ==================================================

CLK and EDGE enter on their tracks at the left edge. The six phases leave
on their tracks at the right edge, each labelled there once on Metal2.
Each inner net is labelled with its schematic name on its track, the
series-pair mid nets on their bars and p1b_fast on its bus. Nets that do
not overlap share a track.

2. Matching
-----------

The five P1B legs (0.15 um / 1 um) stand side by side in one row, in one
orientation, sources left and drains right, with a dummy PMOS on VDD at
each end and the EDGE enable beside the dummy that follows the four
enabled legs. Their gate contacts share a Metal1 bar, which the P1B
pull-down's gate strap reaches from the reset_en track. Above the legs
a Metal2 bus joins the sources of legs 1 to 4 to the enable's drain
(p1b_fast), and a second bus joins the five drains. The P1B bus drops to
its track on Metal3. Leg0's source goes to the VDD rail. LVS merges
legs 1 to 4 and drops the two shorted dummies.

Each hold-off stage occupies its own tile of the rows, drawn alike:
pull-down, ramp capacitor and hold inverter. Each starved pull-up starts
above the ramp capacitor of its own stage, and its gate and drain drop
there on Metal3. The three pull-ups step up one stage at a time, so each
ramp net lies within its own tile. The ramp tracks are placed first, on
the lowest track, and the track above them is left empty over their
length. The extracted ramp wiring is 3.96 fF, 4.06 fF and 4.24 fF
against about 50 fF of ramp capacitance.

3. Failures
-----------

Short output track
   An output track that ran only from its driver to the right edge broke
   the Metal2 area rule (M2.d, 0.144 um2). Every track segment is now at
   least 0.75 um long.

P1B bus
   With the Metal3 drop beside leg4, the P1B bus first ended at the drop
   and left the drain of leg4 on a Metal2 stub of its own. LVS found
   leg4 apart from the other legs and DRC found the stub too small and
   too close (M2.b, M2.d). The bus now runs to the drain of leg4.

P1B edge in the first floor plan
   The first cut put the three pull-ups in a stack at one place, the
   ramp pull-downs and capacitors under the legs and the hold inverters
   among the enables, and packed the tracks freely. It was clean in DRC
   and matched in LVS, but the extracted P1B rise at EDGE high was
   2.77 ns at tt and 3.49 ns at ss_cold, over the 3 ns row. The P1 and
   P1B tracks ran side by side across the cell with 8.3 fF between
   them, and P1 falls while P1B rises. Rerun with the capacitances of
   P1B removed from the extracted netlist, the deck read 1.25 ns at tt,
   and 1.23 ns with all wiring removed, so the devices were not the
   cause. The P1B driver now sits next to the output drivers, its track
   runs only from the pull-down to the right edge and the tracks beside
   it stay empty. The extracted wiring on P1B fell from 18.2 fF to
   5.9 fF.

Ramp loads in the first floor plan
   The ramp nets of that cut carried 11.4 fF, 10.4 fF and 8.1 fF of
   wiring, since each stack position dropped to its tracks at a
   different place and the packed tracks gave each ramp other
   neighbours. This led to the tiles and the staircase of section 2.

4. Figures
----------

The following table compares the extracted cell, from ``signoff run
signoff/clockgen.toml``, with the schematic, from ``scripts/ngspice_corner
CORNER benches/block/clock_phases.sp``. Both drive the amplifier's phase
loads of the fixture for two frames at each EDGE setting. Fall 1 is EDGE
high and fall 4 is EDGE low.

=====================  =========  =========  =========  =========  =========  =========
figure (ns)            tt         tt         ss_cold    ss_cold    ff_hot     ff_hot
                       extracted  schematic  extracted  schematic  extracted  schematic
=====================  =========  =========  =========  =========  =========  =========
gap_min                83.69      71.40      107.51     88.85      77.65      68.20
gap12                  87.36      74.57      111.57     92.53      81.22      71.51
gap23                  86.37      74.11      109.94     91.76      80.63      71.12
gap45                  89.40      74.52      115.13     92.63      82.67      71.29
P1B rise, fall 1       1.598      1.258      1.957      1.547      1.501      1.187
P1B rise, fall 4       8.170      6.989      9.962      8.412      7.747      6.704
edge ratio             5.11       5.56       5.09       5.44       5.16       5.65
P1 fall, fall 1        1.218      0.848      1.547      1.046      1.133      0.794
P1 fall, fall 4        2.674      2.039      3.455      2.579      2.495      1.940
=====================  =========  =========  =========  =========  =========  =========

The rows of signoff/clockgen.toml are met at every corner. The gaps grow
by 13 % to 24 % over the schematic. The ramp wiring adds about 8 % to the
ramp capacitance, and each held net carries 7.6 fF to 9.2 fF of wiring
behind its weak hold inverter, whose gate crosses the threshold slowly.
The gap after P2 (gap45) also runs through reset_en, which carries
23.5 fF from the inputs to the P1B driver and the P1D enable, and it is
the longest of the three. The extracted wiring is 121.4 fF in 187
capacitors.

5. At the crossings
-------------------

``make crossings`` runs the same bench with every leaf extracted, so the
generator drives the extracted network, CMFB and range latch with the
estimated routes. At ss, 1.08 V and 70 C the P1B rise at EDGE high reads
3.26 ns, over the 3 ns of the row, and 2.55 ns, 1.62 ns and 2.58 ns at
the other three crossings; the ratio of the two settings stays 4.90 to
5.09 and the shortest gap 59.8 ns or more. That miss stood in
signoff/pending as clock_edge_crossing until the top level was drawn.
Its route loads put 7.5 fF on P1B against the 16 fF estimated, and P1 now
rises beside it behind a grounded line, so the rise at ss, 1.08 V and
70 C reads 2.68 ns, and 2.14, 1.36 and 2.09 ns at the other three
crossings (``make crossings``, doc/block_runs.rst, section 8).
