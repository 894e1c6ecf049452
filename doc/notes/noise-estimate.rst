Noise estimate above the limit
==============================

The noise bench estimates 169 uV rms at tt, 162 uV at ss_cold and 189 uV
at ff_hot against 120 uV. The terms at tt are 28 uV from the amplify
phase, 130 uV from the summing-node noise frozen by S_R (referred by
C_X/Cs) and 104 uV from the input plates frozen by S_I. The plan budgeted
65 uV and 40 uV for the last two.

The summing-node term is the OTA's noise over the reset loop bandwidth on
C_X. The top PMOS sources run at twice the input pair's current in weak
inversion, so their noise current equals the input pair's and the OTA's
excess factor is well above the 2 of the plan; the sinks and the boosters
add more.

The plate term is larger than the kT/Cs of the plan. When S_I opens, S_R
has already opened, so each plate sees Cs in series with the rest of C_X
(1.6 pF) rather than Cs on a held summing node. By hand that is kT/C on
1.26 pF per plate, 81 uV differential at 27 C against 40 uV, but attempt 2
below shows that this is not all of it. Both terms also count the OTA
noise that they share, so the estimate errs high.

Attempts:

1. This design: 169 uV at tt, 189 uV at ff_hot.
2. A scratch copy with a unit capacitor of 20 um x 20 um for Cs, Cf and
   Cf2 (600 fF, four times the area; C_bal unchanged): 152 uV at tt, with
   the reset term at 113 uV and the plate term at 99 uV. Offset (129 uV at
   ff_hot) and settling held. Not adopted: the plate term hardly moved, so
   it is not set by kT/C on the plates as the hand estimate above assumed,
   and four times the area buys 10 %.

The row stays in signoff/pending. The next attempt needs the plate term's
sources, by device, before any resizing, and PMOS sources and NMOS sinks
at a lower gm/Id so that the OTA's excess factor falls.
