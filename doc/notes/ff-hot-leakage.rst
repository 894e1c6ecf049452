Leakage at ff_hot
=================

The first whole run met every row at tt and ss_cold and failed at ff_hot
(1.32 V, 70 C): gain 38.54 at range 40, offset 1686 uV (3 sigma of 20
samples, fall 4), settling off by orders of magnitude in the long amplify
phase, and an output common mode 185 mV below VCM after start-up.

Gate tunnelling of the kit's thin oxide is the cause. At ff_hot an NMOS
with its gate at the supply and its channel near 0.2 V draws about
0.1 nA per um2 of gate. The CMFB switches on CMC (0.3 um / 0.5 um) leaked
0.42 nA into CMC, which moved by more than 100 mV in one phase and left
the outputs off their common mode, the OTA off its gain, and the frame
error growing. The dummy D_R, on with its channel on X through the amplify
phase, injects 0.24 nA into each summing node at W = 1 um.

The attempts, each run at ff_hot with 20 mismatch samples:

1. As drawn first (S_R 2 um / 2 um, CMFB switches 0.3 um / 0.5 um): offset
   1686 uV, gain 38.54, start-up error 185 mV.
2. S_R 1 um / 2 um with D_R 0.5 um / 2 um, halving the dummy's gate: offset
   1552 uV, gain 38.75, start-up error 185 mV. R_on of S_R at ss_cold rises
   to 42 kOhm, inside the 0.3 MOhm bound.
3. Every CMFB switch at minimum area (0.15 um / 0.13 um, PMOS 0.3 um):
   offset 497 uV, gain 39.47, start-up error 1.3 mV, settling 0.090 % at
   range 40. The design keeps attempts 2 and 3.
