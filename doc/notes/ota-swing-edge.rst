OTA gain at the swing edge
==========================

The OTA must hold 78 dB over VCM +- 0.2 V on each output at every corner
and crossing. At the high output the PMOS source and the PMOS cascode
share what is left above it: 0.29 V at ss, 1.08 V, 70 C (ss_hot_low),
where VCM is 0.59 V, and 0.31 V at ff, 1.08 V, 70 C (ff_hot_low). In weak
inversion each device needs about 4 U_T (118 mV at 70 C), and near
saturation its drain conductance falls as exp(-V_DS/U_T). The output
resistance of the stack is then bounded by about U_T exp(V/U_T)/(n I_S),
with V the headroom and I_S the source current, so the headroom must be
split evenly and neither device may sit in moderate inversion.

Cause
-----

The sources were 4 um / 8 um in moderate inversion, with a saturation
voltage of 0.154 V, and sat at 0.18 V at ss_hot_low. The cascode of the
high output had 0.11 V across it there, and the gain at VCM + 0.2 V was
62.5 dB. At ff_hot_low the sources sat at 0.14 V, below their own
saturation voltage of 0.152 V, and that crossing missed too (73.6 dB).
The bias device xbpc_x was 0.15 um wide, and its narrow-channel threshold
set the source Vsd 40 mV higher at ss than at ff at the same temperature.
A sweep of the VBPC level on those devices (a scratch copy of the block
deck with a source in series with VBPC, schematic) found no split better
than 70.7 dB at ss_hot_low, so the bias alone could not mend it.

Attempt 1
---------

The devices were changed as listed in the following table. The VBP
devices of the bias cell and the booster loads keep their density ratio
to the sources, and the bias cascodes theirs to the OTA cascodes.

==================================  ===============  ===============
Device                              before           after
==================================  ===============  ===============
xsrcp, xsrcn (ng = 10)              4 um / 8 um      20 um / 8 um
xpcasp, xpcasn (ng = 5)             8 um / 4 um      32 um / 4 um
xbloadp, xbloadn                    0.4 um / 16 um   2 um / 16 um
xbampp, xbampn                      0.4 um / 8 um    0.4 um / 16 um
xbp, xbt_p, xshift_b (bias)         0.4 um / 8 um    2 um / 8 um
xbp_c, xbt_c, xbpc_d (bias)         1.6 um / 4 um    6.4 um / 4 um
xbpc_x (bias)                       0.15 um / 8 um   2 um / 30 um
==================================  ===============  ===============

The sources now work in weak inversion with a saturation voltage of
0.127 V, and the wider cascodes sit deeper in it. The wide xbpc_x tracks
xbpc_d over process, and the source Vsd is 128 mV at ff_hot, 128 mV at
ss_hot_low, 127 mV at ff_hot_low, 114 mV at tt, 106 mV at ss_cold and
105 mV at ff_cold_wcs (operating point of the block run, schematic). The
booster inputs at a quarter of the sink density raise the sink drain at
ff_hot from 109 mV to 133 mV, which is worth about 1.2 dB at ff_hot_low.

The lowest gain over VCM +- 0.2 V (a_min_db of the block run, ``signoff
sim benches/crossings.toml ota``) is given in the following table, before
and after the change. The extracted columns have the network and the OTA
extracted, and the schematic column ran with ``--schematic``.

===========  ====================  ====================  ====================
corner       before, extracted     after, schematic      after, extracted
===========  ====================  ====================  ====================
tt           84.6 dB               89.1 dB               89.3 dB
ss_cold      82.6 dB               87.8 dB               87.6 dB
ff_hot       80.3 dB               82.6 dB               83.5 dB
ss_hot_low   62.5 dB               78.8 dB               78.6 dB
ff_hot_low   73.6 dB               79.2 dB               79.6 dB
ff_cold_wcs  83.1 dB               89.3 dB               90.3 dB
ss_cold_bcs  82.6 dB               87.8 dB               87.6 dB
===========  ====================  ====================  ====================

The model's THD (model bench through ``signoff sim``, network
and OTA extracted) is given in the following table, before and after the
change.

===========  ==========  ==========
corner       before      after
===========  ==========  ==========
tt           -85.3 dB    -88.5 dB
ss_cold      -80.8 dB    -86.9 dB
ff_hot       -84.6 dB    -88.2 dB
ss_hot_low   -58.4 dB    -77.0 dB
ff_hot_low   -72.6 dB    -78.5 dB
ff_cold_wcs  -87.1 dB    -90.7 dB
ss_cold_bcs  -80.6 dB    -86.5 dB
===========  ==========  ==========

The margin is smallest at ss_hot_low (0.6 dB, extracted), where the VBPC
sweep on the new devices peaks near 79 dB at a source Vsd of 123 mV. A
cascode of 64 um lost 1.6 dB at ff_hot_low in the same sweep. The attempt
is kept.

Cost
----

The OTA is drawn 46.2 um by 87.2 um (4032 um2), against 46.2 um by
45.6 um. Every row of signoff/dalia.toml is met with the network and the
OTA extracted (``signoff run signoff/dalia.toml --only spec``), and so is
every row that the benches of benches/crossings.toml judge at the four
crossings (``signoff sim``, one bench at a time). Against
the design before the change, compared on schematics at tt, ss_cold and
ff_hot, the noise estimate rose by 2.5 uV to 2.9 uV, since the sources in
weak inversion have more gm, the worst phase margin moved from 87.9 deg
to 87.5 deg, and the supply power at tt stayed at 0.883 uW. The loop
bench's operating point at ff_hot moved from 6.4 mV to 8.1 mV off VCM
(7.9 mV extracted) against its 10 mV row, because the sinks, now nearer
saturation, carry more current at the same CMC.

The wider cascodes add about 14 fF to each output at the turn-off time
scale of S_R (balance bench, OTA schematic), which moves the network's
balance by about 5 points towards the output. The balance row of
signoff/network.toml was not met before the change (-10.2 % to +14.5 %)
and reads -14.4 % to +9.4 % after it.

Sweep range of the block run
----------------------------

With the new OTA extracted at ff_cold_wcs, the DC solution of the block
run folds back on itself at an output of 1.04 V, far past the swing, and
ngspice reached it only by source stepping. The model bench stops on the
warnings of the failed gmin stepping. Each DC sweep of the block run now
ends at the first of its ranges (20 uV to 0.6 mV) that carries the output
past the swing, on the same 0.2 uV grid from zero. The figures at the
other corners are unchanged, and ff_cold_wcs no longer reaches the fold.
