Offset budget at gain 40
========================

The offset bench reads the differential output at three points of the
last amplify phase: 10 us in, half way (125 us) and at its end (250 us).
Leakage into the summing nodes makes the output drift in a straight line
once the loop has settled, so twice the change over the second half is
the drift over the whole phase (leak) and the end value less that drift
is what the charge split of S_R and the OTA leave at the start of the
phase (split). Each figure below is the absolute mean plus three sigma of
20 fixed-seed mismatch samples, referred to the input, from ``signoff sim
signoff/dalia.toml offset --schematic --samples 20`` on the schematics of
the network and the OTA. The X drift is the common drift of each summing
node over the phase after the first 10 us, the same on XP and XN within
0.03 mV (sigma of the difference) in every run.

Mechanisms
----------

The following table gives the budget for the reset pair as first built
(NMOS S_R 0.3 um / 2 um with a 0.15 um / 2 um dummy) and as built now
(PMOS S_R 0.8 um / 1 um with a 0.4 um / 1 um dummy, and the far-plate
switches to VCM 1 um long), at fall 1.

==============  =======  ===========  ===========  ==========  ===============
design          corner   offset (uV)  split (uV)   leak (uV)   X drift (mV)
==============  =======  ===========  ===========  ==========  ===============
NMOS 0.3/2      tt       95.7         26.6         91.8        3.87 / 3.87
NMOS 0.3/2      ff_hot   689.3        42.4         700.1       34.57 / 34.56
PMOS 0.8/1      tt       27.8         15.5         18.7        0.23 / 0.23
PMOS 0.8/1      ff_hot   60.7         18.6         43.8        6.39 / 6.40
==============  =======  ===========  ===========  ==========  ===============

The drift was the offset of the first design: the leak term alone reached
700 uV at ff_hot and 92 uV at tt, while the charge split stayed within
43 uV. Its sigma tracks the common drift of the summing nodes, about
7 uV of input offset for each mV of X drift in the NMOS design at both
corners, and 2.2 uV/mV in the PMOS one. The reading 10 us into the
phase still holds part of the settling step (sigma 22.5 uV at ff_hot for
the PMOS pair) and is anti-correlated with the drift (r = -0.61 at ff_hot,
-0.77 at tt), so it is not a term of the final offset.

Currents into X
---------------

A single-device run at ff_hot with X at 0.69 V, the output at 0.82 V and
the gates at their amplify-phase levels gives the current that each
device of the reset pair moves in or out of X.

=====================================  ========  ========
Device                                 ff_hot    tt
=====================================  ========  ========
NMOS D_R 0.15 um / 2 um, on, into X    65 pA     5.2 pA
NMOS S_R 0.3 um / 2 um, off, out of X  0.28 pA   0.04 pA
PMOS D_R 0.4 um / 1 um, on, out of X   9.9 pA    2.9 pA
PMOS S_R 0.8 um / 1 um, off, into X    1.8 pA    0.15 pA
=====================================  ========  ========

The NMOS dummy's gate tunnelling dominated. The PMOS dummy, with a
larger gate, draws about a seventh of it at ff_hot, and the common drift
of the summing nodes fell from 34.6 mV to 6.4 mV over the phase at ff_hot.

Attempts
--------

Each attempt keeps the half-width, same-length rule for the dummy and the
R_on bound of 0.3 MOhm, and was run at ff_hot at fall 1 and 4.

1. NMOS pair at L = 1 um (0.3 um / 1 um, dummy 0.15 um / 1 um), with the
   clock generator of that time: 473.8 uV at fall 1 and 473.8 uV at
   fall 4, leak 487 uV, split 26 uV, X drift 21.2 mV. Misses 300 uV.
2. PMOS pair, S_R 0.8 um / 1 um on P1B and D_R 0.4 um / 1 um on P1, with
   the P1B rise slowed by EDGE: 61.0 uV at fall 1 and 60.7 uV at fall 4,
   28.3 and 28.4 uV at tt. Kept. With the far-plate switches to VCM then
   made 1 um long for the balance (doc/notes/network-layout.rst) it reads
   60.7 and 60.4 uV at ff_hot and 27.8 and 27.6 uV at tt, and with the
   OTA's swing-edge devices and C_bo at 9.9 um, 60.1 and 59.6 uV at
   ff_hot and 26.9 and 26.9 uV at tt. R_on of S_R at its VCM is 72.8 kOhm at
   tt, 145.8 kOhm at ss_cold and 50.9 kOhm at ff_hot (``make ron``).

Side runs on the earlier clock generator, which slowed the P1 fall only,
gave 77 uV at ff_hot for a PMOS pair of 0.6 um / 2 um and 51 uV for
0.6 um / 1 um. The 0.6 um / 1 um switch reads 393 kOhm at 0.52 V at
ss_cold, against the bound, so the pair was widened to 0.8 um. The PMOS
switch turns off on the rise of P1B, so the edge-rate input of the clock
generator slows that edge (doc/notes/clock-operating-point.rst), and the
dummy's gate P1 is driven from P1B through one inverter so that it turns
on after S_R opens.

Extracted
---------

The following table gives the same budget from the offset runs of
``signoff run signoff/dalia.toml``, with the network and the OTA
extracted, on the design as built (OTA with its swing-edge devices,
C_bo 9.9 um).

=======  ====  ===========  ===========  ==========  ============
corner   fall  offset (uV)  split (uV)   leak (uV)   X drift (mV)
=======  ====  ===========  ===========  ==========  ============
tt       1     31.8         19.2         20.5        0.28
tt       4     31.6         19.2         20.4        0.28
ff_hot   1     67.2         22.7         49.9        5.53
ff_hot   4     66.6         22.5         49.1        5.53
=======  ====  ===========  ===========  ==========  ============

The stretch row of 300 uV is met at both corners and both settings, and
so is the goal of 100 uV at tt and ff_hot. Every figure before this
section is schematic.
