OTA gain at 70 C
================

The in-loop OTA gain (differential output over the differential summing
node between the two gain-40 frames of opposite sign in the amp bench)
was 86 dB at tt, 74 dB at ff_hot and 66 dB at ss, 1.08 V, 70 C, and the
range-40 gain fell to 38.995 at the last of these. The OTA block run, with
an ideal common-mode loop and plain capacitive loads, read 84 dB at
ff_hot and so did not see the loss. Three causes were found.

Switch gates on the outputs
---------------------------

The OTA's output resistance is about 2.4 GOhm at ff_hot, so 0.4 nS of load
halves the gain. Every switch that is on while it touches an output draws
gate-tunnelling current that moves with the output level: S_F and S_G
(0.5 um / 0.5 um NMOS, 1 um / 0.5 um PMOS) and the next stage's sampling
gate (1 um / 0.13 um, 2 um / 0.13 um). With the network and the next stage
on the outputs the block run fell from 83.6 dB to 73.8 dB at ff_hot, the
in-loop figure. S_F and S_G are now of minimum area (0.15 um / 0.13 um,
PMOS 0.3 um), with the same R_on, and the next stage of the fixture uses a
minimum gate too, which the README states as a requirement on the next
stage. The block run now drives the outputs through the real network,
CMFB and next stage, and agrees with the in-loop gain within 0.1 dB at
every corner and crossing.

Booster cascode in triode
-------------------------

At ff_hot the NMOS cascode gates sat at 0.16 V, and the booster's own
cascode (gate on VBNC) had 44 mV across it. The booster is now a plain
common-source stage, whose output needs only its own saturation, and VBNC
and its bias branch are removed (25 nA). The booster input is at half the
sink density instead of a quarter, which raises the sink drain from 81 mV
to 109 mV at ff_hot (255 mV at ss_cold).

Room at the top
---------------

At ss, 1.08 V, 70 C the PMOS sources took 0.21 V and VCM sat at 0.625 V,
leaving 68 mV for the high output's PMOS cascode. The low-voltage cascode
level now sets the sources at 0.14 V to 0.18 V (xbpc_x 0.15 um / 8 um), and
VCM comes from two fifths of the supply with a PMOS shift and an NMOS
follower whose slopes nearly cancel: 0.567 V at ss_cold, 0.590 V at ss,
1.08 V, 70 C, 0.617 V at tt and 0.660 V at ff_hot (it moved 46 mV between
0 C and 70 C at 1.08 V before, 23 mV now). Sources at 0.10 V (xbpc_x 4 um)
cost 10 dB at ff_hot, since their drain resistance falls near 4 U_T.

Result
------

The following table gives the gain at the amp bench's output levels
(0.36 V differential, secant between the two signs) from the OTA block run
(``make crossings``, bench ota) and from the amp bench, on schematics.

===========  ==========  ============  ==================
corner       block (dB)  in-loop (dB)  lowest at +-0.2 V
===========  ==========  ============  ==================
tt           86.5        86.5          84.7
ss_cold      86.1        86.0          82.7
ff_hot       81.3        81.4          80.2
ss_hot_low   80.4        80.4          62.8
ff_hot_low   78.3        78.3          73.7
ff_cold_wcs  84.2        84.2          83.0
ss_cold_bcs  86.1        86.1          82.7
===========  ==========  ============  ==================

At ss, 1.08 V, 70 C the high output at VCM + 0.2 V still leaves the PMOS
cascode near 4 U_T, so the gain at that edge is 63 dB. The amp bench's
outputs (VCM +- 0.18 V) keep 80 dB there, and the stretch THD row on the
model is the figure that this edge will move.

The block run's DC sweep first started at -2 mV and found a false state
with CMC below ground from an unbounded model of the CMFB charge. The
model is now bounded by a tanh and each sweep starts from the operating
point at zero.
