CMFB layout
===========

The CMFB is drawn by layout/cmfb.tcl as a capacitor array over a band of
switches, mirrored about the centre line with the OUTP half on the left.
The cell is 76.2 um by 63.25 um (4820 um2). It is clean in DRC, matches
in LVS and passes the LU.b and wide-line spacing scripts.

1. Floor plan
-------------

The array holds 6 by 4 units of the network's Cu (10 um cap_cmim) at a
13 um pitch. The 16 units of the outer ring are dummies with both plates
on VSS, which LVS drops. The eight inner units form four columns of two,
SBP, SAP, SAN and SBN from left to right. Pair A therefore sits on both
sides of the centre line and pair B outside it. In each column the top
plates are joined on TopMetal1 and the bottom plates on Metal5 across the
row gap. The sense node leaves the lower unit on TopMetal2 over the dummy
row and comes down to its strap in the band through a via stack.

The bottom plates of the two centre columns form BA and leave on Metal4
down the centre line. Those of the outer columns form BB, each column
dropping on Metal4 to a Metal3 line under the array.

The band holds an NMOS row over a PMOS row, with the clock lines on
Metal2 outside the rows and one Metal1 strap for each net between them.
The centre holds the four bottom-plate switches in the order VBN xabvn BA
xabn CMC xbbn BB xbbvn VBN. Each side holds the chain VCM xav SA xao OUT
xbo SB xbv VCM, with every switch a transmission gate. A substrate tie
runs between the array and the band and also takes the dummy ring. The
PMOS rows share one n-well, whose tap runs along the bottom of the band.

The ports and the labelled inner nets are listed in the following table.

=============================  =======  ===============================
net                            layer    place
=============================  =======  ===============================
OUTP, OUTN                     Metal1   strap between xao and xbo
CMC                            Metal1   centre strap
VCM, VBN                       Metal2   lines under the well tap
P1D, P2, P1DB, P2B             Metal2   clock lines
VDD                            Metal1   n-well tap
VSS                            Metal1   substrate tie
SAP, SAN, SBP, SBN, BA, BB     Metal1   their straps
=============================  =======  ===============================

2. Matching
-----------

The two halves are mirror images of each other. An XOR of the GDS with
its mirror about x = 0 leaves shapes only within 2.04 um of the axis, where
the four bottom-plate switches and the BA and BB risers sit. Both sense
pairs, the long pair B output switches and their wiring are therefore
exact mirrors, and OUTP and OUTN carry the same 0.89 fF of wiring.

Each sense capacitor was one 14.14 um square. It is now two 10 um units
in the schematic, written as two instances rather than m=2, since copies
made with m= share one mismatch draw. LVS merges the two units of each
capacitor on both sides and matched four capacitors and 20 MOS. The perimeter of two units
adds about 1.4 % to each capacitor (315 fF against 311 fF). The estimated
wire loads (cwsap to cwbb, 8 fF each) are gone from the schematic.

3. Extracted wiring
-------------------

The extraction holds 95.5 fF of wiring in all. The following table gives
the total on each inner net, beside the 8 fF each that the schematic
used to estimate.

=========  ===========
net        wiring
=========  ===========
SAP, SAN   9.7 fF
SBP, SBN   9.4 fF
BA         15.3 fF
BB         22.9 fF
CMC        0.6 fF
=========  ===========

BB carries more than BA because its Metal3 line crosses the whole band
under the array. Between the pairs, SAP couples to SAN and to SBP with
0.9 fF each, and BA to BB with 1.4 fF.

4. Common-mode bench
--------------------

benches/block/cmfb_cm.sp closes the common-mode loop of the OTA schematic
(fed by the bias schematic) with the CMFB, the OTA inputs at VCM and 1 pF
on each output. Phases from pulse sources behind 5 kOhm, about the
on-resistance of the clock generator's drivers, run four frames at
2 kS/s, and the outputs
start about 0.2 V above VCM. The row reads the larger magnitude of the
common-mode error at the end of the last reset and amplify phases.

CMC floats at DC, and with every switch open at t = 0 the operating
point failed. The run now starts in reset. The first version joined a DC
model of the sense pair's charge (VBN plus the output error) to CMC
through an inductor, as the OTA gain bench does. At 1e15 H the first time
step failed. At 1 GH the inductor kept its operating-point current of
about 48 pA into CMC through the run, which walked the output common mode
down by 15 mV to 28 mV in each phase and read 22.8 mV at tt. A switch
that let go of the model 1 ns into the run then gave the figures below,
but it put an ideal element on CMC between the two blocks. The deck now
sets CMC by .ic to 0.25 V, as the amp bench does, and read the same
figures to 0.01 mV on the schematic and on the extracted cell. The
5 kOhm behind each phase, which came after, moves them by up to 0.1 mV.

The figures of ``signoff run signoff/cmfb.toml`` (CMFB extracted) are
listed in the following table, beside a run of the same deck on the
schematic (``scripts/ngspice_corner``). A run takes about 2 s a corner.

=========  ============  ==============  ============  ============
corner     reset (mV)    amplify (mV)    row (mV)      schematic
=========  ============  ==============  ============  ============
tt         -3.41         -0.63           3.41          2.98
ss_cold    -1.05         -0.48           1.05          1.14
ff_hot     -7.04         -1.71           7.04          6.60
=========  ============  ==============  ============  ============

On the schematic at tt and ff_hot, both phases repeat within 0.02 mV from
the second frame on, and the level drifts by up to 1.9 mV within a phase.
In the extracted runs the reset phase, with pair B behind its long
switches, ends lower than the amplify phase at every corner. The amplifier's
own configuration, signoff/dalia.toml, simulates the drawn CMFB.
