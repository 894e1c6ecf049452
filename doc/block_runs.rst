Dalia block runs
================

1. Recorded runs
----------------

The block runs are make targets outside CI. Each deck runs through
``scripts/ngspice_corner`` with the kit's models at one corner, on the
schematics. Sections 2 to 6 hold the runs on the design as built, with
the PMOS reset pair and the edge-rate input, and sections 7 to 10 those
with the network and the OTA extracted. None comes from the model.

2. Charge left on the summing node (``make charge``)
----------------------------------------------------

The whole amplifier on its board runs a short frame with its next stage
tracking through its own switch, on schematics. The charge that S_R and
its dummy leave on each summing node is its step across the P1B rise and
the P1 fall, read 20 ns after S_R opens, times C_X, which the deck
measures from the step of a known 2 fC pulse into XP read 20 ns after
the pulse. The following table gives it against the setting of EDGE. XN
and XP agree to the last digit on the schematic.

=======  ====  ========  ============
corner   fall  C_X (pF)  charge on X
=======  ====  ========  ============
tt       1     4.95      -0.044 fC
tt       4     4.89      -0.071 fC
ss_cold  1     3.92      +0.104 fC
ss_cold  4     3.88      +0.076 fC
ff_hot   1     5.02      -0.196 fC
ff_hot   4     4.98      -0.216 fC
=======  ====  ========  ============

The charge left on X is common to both nodes and moves by at most
0.03 fC between the settings, about 5 uV at the input over Cs. The
pulse was first read 12 ns after it, which at ss_cold fell where the
step on X passes near zero as the charge spreads into Cs through S_I, and
gave 22 pF. Both steps are now read at the same delay after their cause.

3. Switch on-resistance (``make ron``)
--------------------------------------

Each switch carries 10 mV. S_R is read at the VCM of its corner, which
the deck takes from the bias cell's operating point, and the transmission
gates at their worst level between 0.1 V and vdd - 0.1 V. The following
table gives the results on the design as built.

===================================  ========  ========  ========  ===========
Switch                               tt        ss_cold   ff_hot    Bound
===================================  ========  ========  ========  ===========
S_R, PMOS 0.8 um / 1 um, gate low    72.8 k    145.8 k   50.9 k    300 kOhm
VCM (V)                              0.617     0.567     0.660
S_I gate                             12.8 k    29.9 k    8.7 k     3 MOhm
S_F and S_G gates to the output      29.1 k    514.7 k   9.4 k
S_F and S_G gates to VCM, 1 um long  60.5 k    132.0 k   44.0 k
S_S gate                             6.7 k     14.9 k    4.6 k     300 kOhm
===================================  ========  ========  ========  ===========

The gates to VCM are 1 um long so that Cf and Cf2 stay hidden below the
turn-off band of S_R (doc/notes/network-layout.rst). Their lower
threshold makes them stronger than the minimum gates to the output at
ss_cold.

4. OTA and bias (``make ota``, ``make vcm``)
--------------------------------------------

The OTA block run closes an ideal common-mode loop in the testbench and
sweeps the differential input open loop with 1.6 pF on each output. The
following table gives its figures and those of the bias cell.

==================================  ========  ========  ========
Figure                              tt        ss_cold   ff_hot
==================================  ========  ========  ========
Gain at the centre (dB)             90.5      88.4      84.0
Lowest gain over VCM +- 0.2 V (dB)  87.6      78.3      82.8
Input gm (uS)                       4.49      4.66      4.19
OTA current (nA)                    527       525       530
Bias current with IBIAS (nA)        226       225       231
VCM (V)                             0.612     0.579     0.647
VCM sourcing 140 nA (V)             0.576     0.546     0.605
==================================  ========  ========  ========

5. Clock phases (``make clock``)
--------------------------------

The clock generator drives the loads that the network, CMFB and range
logic put on its phases, with the network's nodes held at 0.6 V. Gaps run
from the end of one edge (10 % or 90 % of the supply) to the start of the
next, and the P1B rise, which opens S_R, from 10 % to 90 %. The following
table gives the figures at fall 1 (EDGE high) unless named.

=============================  ========  ========  ========
Figure                         tt        ss_cold   ff_hot
=============================  ========  ========  ========
Gap P1 to P1D (ns)             74.5      92.5      71.4
Gap P1D to P2 (ns)             74.8      92.9      71.6
Gap P2 to P1 (ns)              75.2      93.6      71.9
Shortest gap, fall 1 and 4     71.8      89.3      68.6
P1B rise, fall 1 (ns)          0.98      1.18      0.93
P1B rise, fall 4 (ns)          5.66      6.70      5.46
Ratio of the two               5.77      5.66      5.84
P1 fall (ns)                   0.70      0.86      0.67
P1 behind P1B at 50 % (ns)     0.43      0.62      0.36
Supply (nA)                    6.4       1.5       66.6
=============================  ========  ========  ========

P1 follows P1B through one inverter, so the dummy turns on after S_R has
opened at either setting. The balance bench reads a slower P1B rise on
the extracted network (1.57 ns and 7.98 ns at tt), since the extracted
P1B line carries more than the schematic loads of this deck.

6. CPU time
-----------

``make frame-time`` runs the amp bench (ten frames of the whole circuit) at
tt on one core: 36.1 s wall, so one frame takes 3.6 s against the 10 s of
the plan. A whole ``signoff run`` on 8 cores took 2 min 29 s, and
``.ci/run`` on a fresh clone with an empty HOME took 2 min 27 s (145 s for
``make test``).

7. Frame time since the layouts
-------------------------------

``make frame-time`` runs the amp bench (ten frames) at tt on one core with
the network and the OTA extracted: 49.0 s wall, 4.9 s a frame, against the
20 s of the plan for an extracted frame.

8. Crossings of the ranges (``make crossings``)
-----------------------------------------------

``make crossings`` runs each bench of benches/crossings.toml once at each
crossing through ``signoff sim``, with the network and the OTA extracted as
in signoff/dalia.toml: ss at 1.08 V and 70 C (ss_hot_low), ff at 1.08 V
and 70 C (ff_hot_low), ff at 1.32 V and 0 C with wcs passives
(ff_cold_wcs), and ss at 1.08 V and 0 C with bcs passives (ss_cold_bcs).
The following table gives the block runs.

=====================================  ==========  ==========  ===========  ===========
Figure                                 ss_hot_low  ff_hot_low  ff_cold_wcs  ss_cold_bcs
=====================================  ==========  ==========  ===========  ===========
OTA gain at +-0.18 V, secant (dB)      80.1        78.4        84.1         85.9
OTA gain, lowest to +-0.2 V (dB)       62.5        73.7        83.0         82.5
OTA source Vsd / sink Vds (mV)         181 / 200   141 / 109   113 / 164    150 / 255
VCM (V)                                0.590       0.569       0.638        0.567
VCM sourcing 140 nA (V)                0.546       0.525       0.602        0.532
S_R R_on (kOhm, bound 300)             155         81          32           154
S_I gate R_on (kOhm, bound 3000)       24.7        12.2        8.1          29.9
S_F and S_G gate R_on (kOhm)           153         18          10           515
P1 fall time (ns)                      4.48        3.15        2.27         2.92
Shortest phase gap (ns)                108.9       80.6        52.2         86.5
=====================================  ==========  ==========  ===========  ===========

The following table gives the whole-circuit benches at the crossings,
judged against the rows of signoff/dalia.toml.

===============================  ==========  ==========  ===========  ===========
Figure                           ss_hot_low  ff_hot_low  ff_cold_wcs  ss_cold_bcs
===============================  ==========  ==========  ===========  ===========
Frame error (%, row 2)           0.20        0.28        0.17         0.11
Gain, range 40 (39.2 to 40.8)    39.827      39.751      39.853       39.911
Gain, range 10 (9.8 to 10.2)     9.989       9.984       9.990        9.995
In-loop OTA gain (dB)            80.1        78.3        84.2         85.8
Settling, range 40 (%, 0.1)      0.0017      0.0004      0.0046       0.0005
Phase margin, worst (deg, 60)    87.5        88.0        88.6         89.8
CM phase margin (deg, 55)        93.9        88.6        88.9         102.9
Start-up CM error (mV, 20)       2.3         0.8         3.6          0.4
Lowest VCM in start-up (V)       0.550       0.529       0.559        0.535
Noise estimate (uV, 120)         70.5        75.7        60.8         67.9
===============================  ==========  ==========  ===========  ===========

Every row is met at every crossing. The OTA's gain at VCM + 0.2 V at
ss_hot_low (62.5 dB) misses the plan's 78 dB and is listed in
signoff/pending; it does not reach a row, since the amp bench's outputs
stay within VCM +- 0.18 V.

9. Charge left on the summing nodes (``make charge``)
-----------------------------------------------------

The charge run uses the whole amplifier on its board, with the next
stage tracking through its own switch, and the network and OTA extracted
(``signoff sim benches/crossings.toml charge``). It measures C_X in the
deck from the step of a known 2 fC pulse about 10 ns after S_R opens, so
C_X is that of the turn-off time scale, at which Cs is seen only partly
through S_I; it moves with R_on of S_I over the corners. The following
table gives the charge left on each summing node.

===========  ==========  ==================  ==================
corner       C_X (pF)    fall 1, XN / XP     fall 4, XN / XP
===========  ==========  ==================  ==================
tt           3.50        0.125 / 0.096 fC    0.150 / 0.118 fC
ss_cold      1.32        0.097 / 0.064 fC    0.123 / 0.082 fC
ff_hot       3.49        0.092 / 0.072 fC    0.100 / 0.078 fC
ss_hot_low   2.04        0.045 / 0.012 fC    0.063 / 0.021 fC
ff_hot_low   2.87        0.118 / 0.091 fC    0.147 / 0.116 fC
ff_cold_wcs  4.34        0.172 / 0.153 fC    0.187 / 0.165 fC
ss_cold_bcs  1.28        0.076 / 0.043 fC    0.100 / 0.060 fC
===========  ==========  ==================  ==================

Most of the charge is common to both nodes. The difference between XN
and XP is at most 0.042 fC, about 7 uV at the input over Cs, and it moves
by at most 0.02 fC from fall 1 to fall 4. The steps are tens of uV, read
with the benches' tolerance (reltol 1e-4); a run at reltol 1e-5 over a
whole 500 us frame did not finish in 30 minutes and was stopped, so the
figures were not checked at a tighter tolerance.

10. Controller and model at the crossings
-----------------------------------------

``make crossings`` also runs the cosim bench (the whole circuit with
dalia_ctrl through d_cosim) and the model bench at each crossing, with
the network and the OTA extracted. The following table gives their
figures.

=====================================  ==========  ==========  ===========  ===========
Figure                                 ss_hot_low  ff_hot_low  ff_cold_wcs  ss_cold_bcs
=====================================  ==========  ==========  ===========  ===========
Frame error with dalia_ctrl (%)        0.20        0.28        0.17         0.11
VALID and RANGE errors                 0, 0        0, 0        0, 0         0, 0
Gain at range 40, transistors          39.835      39.753      39.853       39.913
Gain at range 40, model                39.835      39.759      39.856       39.914
Model gain error (%, +-0.5)            -0.001      +0.015      +0.006       +0.004
THD on the model (dB, stretch -60)     -58.5       -72.5       -86.9        -80.9
=====================================  ==========  ==========  ===========  ===========

At ss_hot_low the model's THD of -58.5 dB misses the stretch limit by
1.5 dB. It is the 3rd harmonic (-60.0 dB) of the OTA gain's fall at an
output of VCM + 0.2 V, where the block run reads 62.5 dB (section 8).
The model bench first stopped at ss_hot_low on a failed measure in the
charge run, since mended (doc/notes/bench-measures.rst).

