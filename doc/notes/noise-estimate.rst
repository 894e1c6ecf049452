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
add more. The plate term also carries the OTA noise that reaches the plates
through Cs while S_I is closed, so the two terms count their correlated
part twice, and the estimate errs high.

Attempt 1 (this design): 169 uV at tt. The row stays in signoff/pending.
The next step is PMOS sources and NMOS sinks at a lower gm/Id, so that
the OTA's excess factor falls towards 1.5, which costs headroom at
ss_cold.
