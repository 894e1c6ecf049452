Summing-node leakage at ff_hot
==============================

In the amplify phase each summing node X floats, and current into it
moves its common mode. The following budget was taken at ff_hot with X at
0.69 V, the output at 0.82 V and P1B at the supply, device by device.

=====================================  ==========  ==========
Device on X                            before      now
=====================================  ==========  ==========
D_R gate (on, P1B high), into X        126 pA      65 pA
S_R (off), into X                      2.3 pA      0.8 pA
OTA input gate, out of X               about 5 pA  21 pA
Cs top plate                           0           0
=====================================  ==========  ==========

The dummy's gate tunnelling dominates. S_R is now 0.3 um / 2 um and D_R
0.15 um / 2 um, the minimum width, so the dummy's gate area fell from
1 um2 to 0.3 um2; R_on of S_R stays inside its 0.3 MOhm bound. The
remaining current is about 44 pA.

Removing C_bal from X (the balance now rests on C_bo at the outputs)
lowered the capacitance that X shows to a common-mode change, so the
drift per amplify phase did not fall as much as the current. The amp
bench reads a summing-node drift of 36.6 mV over the amplify phase at
ff_hot (49.6 mV with the C_bal removed and the old switches, 25 mV with
C_bal), 4.0 mV at tt and 0.5 mV at ss_cold. The drift is common mode.
The settle bench now takes a straight-line drift out of its final value
and prints it apart: at ff_hot the range-40 output drifts 0.014 % over one
amplify phase, and the settling error is 0.006 %.
