Dalia block runs
================

1. Recorded runs
----------------

The block runs are make targets outside CI. Sections 2 to 5 run each
deck through ``scripts/ngspice_corner`` with the kit's models at one
corner, on the schematics, as does section 11. Sections 6, 8, 9 and 10
run through ``signoff sim`` with all six leaf cells extracted, and
section 7 with the network and the OTA extracted. Every
section holds runs on the design as built, with the PMOS reset pair, the
edge-rate input, the OTA's swing-edge devices, the weak switches of the
balance over the turn-off band and the next stage tracking only inside
the amplify phase (doc/notes/balance-band.rst). None comes from the
model.

2. Charge left on the summing node (``make charge``)
----------------------------------------------------

The whole amplifier on its board runs a short frame with its next stage
tracking only inside the amplify phases, on schematics. The charge that
S_R and its dummy leave on each summing node is its step across the P1B
rise and the P1 fall, read 20 ns after S_R opens, times C_X, which the
deck measures from the step of a known 2 fC pulse into XP read 20 ns
after the pulse. The following table gives it against the setting of
EDGE. XN and XP agree to the last digit on the schematic.

=======  ====  ========  ============
corner   fall  C_X (pF)  charge on X
=======  ====  ========  ============
tt       1     0.49      -0.146 fC
tt       4     0.46      -0.266 fC
ss_cold  1     0.23      +0.078 fC
ss_cold  4     0.22      +0.004 fC
ff_hot   1     0.71      -0.673 fC
ff_hot   4     0.66      -0.794 fC
=======  ====  ========  ============

The charge left on X is common to both nodes and moves by at most
0.12 fC between the settings, about 20 uV at the input over Cs, common
to both sides. C_X reads a fraction of a pF: behind the weak S_I
(doc/notes/balance-band.rst) little of the charge spreads into Cs within
20 ns, where the strong S_I of the design before let C_X read 3.9 to
5.0 pF. The pulse was once read 12 ns after it, which at ss_cold fell
where the step on X passed near zero as the charge spread into Cs
through the strong S_I, and gave 22 pF. Both steps are read at the same
delay after their cause.

3. Switch on-resistance (``make ron``)
--------------------------------------

Each switch carries 10 mV. S_R is read at the VCM of its corner, which
the deck takes from the bias cell's operating point, and the transmission
gates at their worst (highest) level between 0.1 V and vdd - 0.1 V; the
weak gates also at their lowest, since they hide what lies behind them
only while their R_on stays high. The following table gives the results
on the design as built (``scripts/ngspice_corner CORNER
benches/block/switch_ron.sp``, schematic).

=====================================  ========  ========  ========  ===========
Switch                                 tt        ss_cold   ff_hot    Bound
=====================================  ========  ========  ========  ===========
S_R, PMOS 0.8 um / 1 um, gate low      72.7 k    145.2 k   51.0 k    300 kOhm
VCM (V)                                0.617     0.567     0.660
S_I gate, 0.15 um / 4 um, highest      376.8 k   672.7 k   304.7 k   3 MOhm
S_I gate, lowest                       89.1 k    99.0 k    93.5 k
S_F and S_G gates to the output        29.1 k    514.7 k   9.4 k
Gates to VCM, 0.15 um / 8 um, highest  733.4 k   1253.7 k  601.1 k
Gates to VCM, lowest                   177.2 k   193.7 k   193.8 k
S_S gate                               6.7 k     14.9 k    4.6 k     300 kOhm
=====================================  ========  ========  ========  ===========

S_I and the far-plate gates to VCM are weak so that Cs, Cf and Cf2 stay
hidden below the turn-off band of S_R, and the CMFB's pair B sense
switches are the same gate as those to VCM (doc/notes/balance-band.rst).
At its highest R_on S_I settles Cs to 0.01 % in 38 us of the 250 us
reset phase at ss_cold.

4. OTA and bias (``make ota``, ``make vcm``)
--------------------------------------------

The OTA block run places the OTA as in the amplify phase, with the real
CMFB holding its phases, and the outputs loaded by the network at gain 40
and the next stage. It sweeps the differential input from zero outwards
and reads the gain as the secant between the amp bench's output levels
(0.36 V differential) and as its lowest value over VCM +- 0.2 V. The
following table gives its figures and those of the bias cell on the
design as built.

==================================  ========  ========  ========
Figure                              tt        ss_cold   ff_hot
==================================  ========  ========  ========
Gain at +-0.18 V, secant (dB)       90.6      90.0      83.6
Lowest gain over VCM +- 0.2 V (dB)  89.2      87.8      82.7
PMOS source Vsd (mV)                114       106       128
NMOS sink Vds (mV)                  206       268       133
Unity-gain frequency (kHz)          418       688       428
OTA current (nA)                    528       526       530
Bias current with IBIAS (nA)        202       200       218
VCM (V)                             0.617     0.567     0.660
VCM sourcing 140 nA (V)             0.578     0.532     0.616
==================================  ========  ========  ========

5. Clock phases (``make clock``)
--------------------------------

The clock generator drives the loads that the network, CMFB and range
logic put on its phases, with the routes of the phases (phase_load in
benches/fixture.sp) and the network's nodes held at 0.6 V. Gaps run
from the end of one edge (10 % or 90 % of the supply) to the start of the
next, and the P1B rise, which opens S_R, from 10 % to 90 %. The following
table gives the figures at fall 1 (EDGE high) unless named.

=============================  ========  ========  ========
Figure                         tt        ss_cold   ff_hot
=============================  ========  ========  ========
Gap P1 to P1D (ns)             74.6      92.5      71.5
Gap P1D to P2 (ns)             74.1      91.8      71.1
Gap P2 to P1 (ns)              74.5      92.6      71.3
Shortest gap, fall 1 and 4     71.4      88.9      68.2
P1B rise, fall 1 (ns)          1.26      1.55      1.19
P1B rise, fall 4 (ns)          6.99      8.41      6.70
Ratio of the two               5.56      5.44      5.65
P1 fall, fall 1 (ns)           0.85      1.05      0.79
P1 fall, fall 4 (ns)           2.04      2.58      1.94
P1 behind P1B at 50 % (ns)     0.53      0.79      0.44
Supply (nA)                    7.0       2.0       68.3
=============================  ========  ========  ========

P1 follows P1B through one inverter, so the dummy turns on after S_R has
opened at either setting. The table above is on schematic loads.

With every cell drawn, the clock generator's own row
(``signoff run signoff/clockgen.toml``) and the balance bench
(``signoff run signoff/network.toml``) both drive the extracted network,
CMFB and range latch with the route loads taken from the top level's
extraction, from an extracted clock generator. The following table gives
the P1B rise that each reads, side by side, and the turn-off band that
the balance bench takes from it.

=============================  ========  ========  ========
Figure                         tt        ss_cold   ff_hot
=============================  ========  ========  ========
Clock row, fall 1 (ns)         1.78      2.09      1.68
Balance bench, fall 1 (ns)     1.78      2.09      1.69
Clock row, fall 4 (ns)         8.69      10.74     8.19
Balance bench, fall 4 (ns)     8.72      10.74     8.22
Band (MHz)                     18-894    15-762    19-944
=============================  ========  ========  ========

The two agree within 1 %. On the estimated routes the band ran from
15.0 MHz at tt, since those put 16 fF on P1B and P1 against 7.5 and
6.8 fF drawn. The balance over the new band is -0.27 % at tt, -7.54 % at
ss_cold and +7.55 % at ff_hot, after C_bo grew to 10.25 um
(doc/notes/top-level-layout.rst).

6. CPU time
-----------

``make frame-time`` runs the amp bench (ten frames of the whole circuit) at
tt on one core, on the flat extraction of the top level: 33.6 s wall on a
machine of 8 cores with nothing else running, so one frame takes 3.4 s
against the 10 s of the plan for a frame of the extracted top level. With
the six leaves extracted and estimated routes it had taken 57.4 s, on the
same machine under other load. The CI wall time on a fresh clone is in
the README.

7. Offset at ss_cold
--------------------

The offset row runs at tt and ff_hot. ``signoff sim signoff/dalia.toml
offset --corner ss_cold --samples 20 --at fall=1,4``, with the network and
the OTA extracted, gives 20.3 uV at fall 1 and 20.2 uV at fall 4 (absolute
mean plus three sigma), so the goal of 100 uV holds at the three corners.

8. Crossings of the ranges (``make crossings``)
-----------------------------------------------

``make crossings`` runs each bench of benches/crossings.toml once at each
crossing through ``signoff sim``, with the cells extracted as in
signoff/dalia.toml (the whole-circuit benches on the flat extraction of
the top level, the others on the extracted leaves with the route loads
taken from it): ss at 1.08 V and 70 C (ss_hot_low), ff at 1.08 V
and 70 C (ff_hot_low), ff at 1.32 V and 0 C with wcs passives
(ff_cold_wcs), and ss at 1.08 V and 0 C with bcs passives (ss_cold_bcs).
The following table gives the block runs on the design as built.

=====================================  ==========  ==========  ===========  ===========
Figure                                 ss_hot_low  ff_hot_low  ff_cold_wcs  ss_cold_bcs
=====================================  ==========  ==========  ===========  ===========
OTA gain at +-0.18 V, secant (dB)      84.6        82.8        91.5         89.8
OTA gain, lowest to +-0.2 V (dB)       78.7        79.8        90.4         87.7
OTA source Vsd / sink Vds (mV)         128 / 218   127 / 133   105 / 182    106 / 268
VCM (V)                                0.591       0.569       0.638        0.567
VCM sourcing 140 nA (V)                0.547       0.525       0.602        0.532
S_R R_on (kOhm, bound 300)             106         66          52           145
S_I gate R_on, highest (kOhm, 3000)    683         378         259          673
S_I gate R_on, lowest (kOhm)           135         109         68           99
S_F and S_G to the output (kOhm)       153         18          10           515
Gates to VCM, highest (kOhm)           1296        744         510          1254
Gates to VCM, lowest (kOhm)            264         219         137          194
P1B rise, fall 1 (ns)                  2.68        2.14        1.36         2.09
P1B rise, fall 4 (ns)                  13.40       10.47       6.57         10.74
Shortest phase gap (ns)                133.1       92.9        60.8         107.2
CMFB common-mode error (mV, 10)        3.55        3.97        3.04         0.71
Range latch errors (0)                 0           0           0            0
=====================================  ==========  ==========  ===========  ===========

The clock block run drives the extracted network, CMFB and range latch
with the route loads of the drawn top level, as the clock generator's
own rows do. On the estimated routes the P1B rise at ss_hot_low read
3.26 ns against the 3 ns of that row; with the drawn routes, which put
less on P1B and shield it from P1, it reads 2.68 ns, so every figure
holds its row at every crossing.

The following table gives the whole-circuit benches at the crossings,
judged against the rows of signoff/dalia.toml.

===============================  ==========  ==========  ===========  ===========
Figure                           ss_hot_low  ff_hot_low  ff_cold_wcs  ss_cold_bcs
===============================  ==========  ==========  ===========  ===========
Frame error (%, row 2)           0.25        0.32        0.20         0.22
Gain, range 40 (39.2 to 40.8)    39.780      39.717      39.828       39.805
Gain, range 10 (9.8 to 10.2)     9.987       9.982       9.989        9.988
In-loop OTA gain (dB)            84.5        82.7        91.4         89.8
Settling, range 40 (%, 0.1)      0.0034      0.0013      0.0024       0.0010
Phase margin, worst (deg, 60)    90.2        89.7        89.7         90.8
CM phase margin (deg, 55)        94.7        89.7        89.7         109.2
Start-up CM error (mV, 20)       1.4         2.2         1.6          0.7
Lowest VCM in start-up (V)       0.550       0.527       0.582        0.534
Model gain error (%, +-0.5)      -0.003      +0.004      -0.004       -0.013
THD, model (dB)                  -76.8       -78.7       -90.7        -86.4
Noise estimate (uV, 120)         68.2        75.4        61.7         66.0
===============================  ==========  ==========  ===========  ===========

Every row is met at every crossing, and the OTA holds 78 dB over
VCM +- 0.2 V at each (doc/notes/ota-swing-edge.rst). The whole run took
about 9 minutes on a machine of 8 cores, on the extracted top level.
On the first run with the top level drawn, the lowest VCM in start-up
read 0.519 V at ff_hot_low and the model's transistor run stopped at
ff_cold_wcs; both were mended before this run
(doc/notes/top-level-layout.rst, doc/notes/offset-nan.rst).

9. Charge left on the summing nodes (``make charge``)
-----------------------------------------------------

The charge run uses the whole amplifier on its board, with the next
stage tracking only inside the amplify phases, and every leaf cell
extracted (``signoff sim benches/crossings.toml charge``). Each step is
read 20 ns after its cause, and C_X from the known 2 fC pulse, so C_X is
that of the time scale of 20 ns, on which little of the charge spreads
into Cs behind the weak S_I. The following table gives the charge left
on each summing node on the design as built, with C_X at fall 1 (at
fall 4 it reads 2 % to 7 % less).

===========  ==========  ==================  ==================
corner       C_X (pF)    fall 1, XN / XP     fall 4, XN / XP
===========  ==========  ==================  ==================
tt           0.44        -0.223 / -0.261 fC  -0.340 / -0.380 fC
ss_cold      0.32        -0.046 / -0.078 fC  -0.131 / -0.165 fC
ff_hot       0.54        -0.563 / -0.607 fC  -0.695 / -0.740 fC
ss_hot_low   0.32        -0.162 / -0.195 fC  -0.299 / -0.333 fC
ff_hot_low   0.44        -0.323 / -0.358 fC  -0.467 / -0.503 fC
ff_cold_wcs  0.67        -0.336 / -0.380 fC  -0.449 / -0.495 fC
ss_cold_bcs  0.32        -0.080 / -0.113 fC  -0.162 / -0.196 fC
===========  ==========  ==================  ==================

The tt row comes from the datasheet's charge sweep (build/datasheet),
the ss_cold and ff_hot rows from ``--corner ss_cold,ff_hot`` and the
crossings from ``make crossings``. Most of the charge is common to both
nodes. The difference between XN and XP is at most 0.046 fC
(ff_cold_wcs, fall 4), about 7 uV at the input over Cs, and it moves by
at most 0.002 fC from fall 1 to fall 4. The steps on X are 0.1 to 1.4 mV,
read with the benches' tolerance (reltol 1e-4 and ngspice's charge
tolerance of 10 fC), and were not checked at a tighter tolerance, as the
offset bench now is (doc/notes/offset-nan.rst).

10. Controller and model at the crossings
-----------------------------------------

``make crossings`` also runs the cosim bench (the whole circuit with
dalia_ctrl through d_cosim) and the model bench at each crossing, with
all six leaf cells extracted. The following table gives their
figures.

=====================================  ==========  ==========  ===========  ===========
Figure                                 ss_hot_low  ff_hot_low  ff_cold_wcs  ss_cold_bcs
=====================================  ==========  ==========  ===========  ===========
Frame error with dalia_ctrl (%)        0.13        0.18        0.08         0.08
VALID and RANGE errors                 0, 0        0, 0        0, 0         0, 0
Gain at range 40, transistors          39.891      39.853      39.939       39.941
Gain at range 40, model                39.893      39.858      39.942       39.941
Model gain error (%, +-0.5)            +0.007      +0.014      +0.008       +0.002
THD on the model (dB, stretch -60)     -76.8       -79.0       -90.5        -86.2
=====================================  ==========  ==========  ===========  ===========

The THD is worst at ss_hot_low, where it is the 3rd harmonic (-77.5 dB)
of the OTA gain's fall towards the swing edge.

11. Paths at the terminals of S_R (``make balance-paths``)
----------------------------------------------------------

benches/block/balance_paths.sp measures the turn-off band as the balance
bench does, then holds copies of the amplifier as just after edge 1 and
reads XN and OUTP at both ends of the band. In each copy one path is made
frequency-independent (1 uF from the node behind its capacitor to
ground), and the difference from the design gives that path's drop from
the bottom of the band to its top. The copy with the next stage
tracking shows what the next stage would add if it were connected when
S_R opens. The following table gives the runs on the schematic, on the
design as built (doc/notes/balance-band.rst gives the design before).

==================================================  ============  ============  ============
Figure                                              tt            ss_cold       ff_hot
==================================================  ============  ============  ============
Band (MHz)                                          22.8-1268     19.0-1034     23.8-1346
X, bottom and top of the band (fF)                  103.1/99.6    97.2/95.9     107.4/101.5
Output, bottom and top of the band (fF)             207.8/203.7   221.4/217.9   193.9/188.7
Drop of Cs through S_I (fF)                         0.20          0.07          0.35
Drop of Cf through its switch to VCM (fF)           2.19          0.89          3.56
Drop of Cf2 through its switch to VCM (fF)          2.39          1.54          3.15
Drop of the CMFB pair B on the output (fF)          3.31          1.92          4.70
Next stage, were it tracking, on the output (fF)    57.8          0.33          400.0
==================================================  ============  ============  ============

Every path that stays connected drops by at most 4.7 fF over the band.
The schematic's X carries no wiring inside the network, so its
imbalance is not the row's; the row is read on the extracted network.
A next stage tracking through the CLK fall would add up to 400 fF at
the bottom of the band at ff_hot, which is why it holds then.

