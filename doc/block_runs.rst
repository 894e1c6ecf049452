Dalia block runs
================

1. Recorded runs
----------------

The block runs are make targets outside CI. Each deck runs through
``scripts/ngspice_corner`` with the kit's models at one corner, on the
schematics. Sections 2 to 6 were run before the review of the first
circuit and the network layout, on the design of that time. Sections 7
to 9 hold the runs since, with the network and the OTA extracted. None comes from
the model.

2. Charge left on the summing node (``make charge``)
----------------------------------------------------

The network sits in reset with its next stage connected (1 pF tracking),
and only P1 and P1B switch. The charge that S_R and its dummy leave on X
and the charge sent to the output are read from the voltage steps, at tt.
The following table gives them against the fall setting of the P1 driver.

====  ==============  =================
fall  charge on X     charge on output
====  ==============  =================
1     +0.113 fC       -3.479 fC
2     +0.113 fC       -3.479 fC
3     +0.112 fC       -3.478 fC
4     +0.112 fC       -3.477 fC
====  ==============  =================

The charge left on X is 3 % of the half that the dummy absorbs, and it
does not move with the edge rate, which is what the balance capacitor is
for. With S_R at 2 um / 2 um (before the ff_hot leakage fix) the same run
gave +0.008 fC at fall 1 and -0.009 fC at fall 4.

3. Switch on-resistance (``make ron``)
--------------------------------------

Each switch carries 10 mV. S_R is read at 0.58 V, the transmission gates at
their worst level between 0.1 V and vdd - 0.1 V. The following table gives
the results.

=======================  ========  ========  ========  ===========
Switch                   tt        ss_cold   ff_hot    Bound
=======================  ========  ========  ========  ===========
S_R, NMOS 1 um / 2 um    17.8 k    42.1 k    13.4 k    300 kOhm
S_I and S_F gates        12.8 k    29.9 k    8.7 k     3 MOhm
S_S gate                 6.7 k     14.9 k    4.6 k     300 kOhm
=======================  ========  ========  ========  ===========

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

Gaps run from the end of one edge (10 % or 90 % of the supply) to the start
of the next. The following table gives them at fall 1.

==================  ========  ========  ========
Figure              tt        ss_cold   ff_hot
==================  ========  ========  ========
Gap P1 to P1D (ns)  73.2      89.6      70.8
Gap P1D to P2 (ns)  70.1      85.2      68.7
Gap P2 to P1 (ns)   70.5      85.8      69.0
P1 fall time (ns)   2.78      3.41      2.61
Supply (nA)         10.0      4.8       75.2
==================  ========  ========  ========

At fall 4 the P1 fall time is 10.9 ns at tt, 14.5 ns at ss_cold and 9.75 ns
at ff_hot, and every gap stays within 2.4 ns of its fall 1 value.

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

