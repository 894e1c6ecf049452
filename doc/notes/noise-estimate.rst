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

The plate term is larger than kT/Cs for a reason of the phase order. When
S_I opens, S_R has already opened, so each plate sees Cs in series with the
rest of C_X (1.6 pF) rather than Cs on a held summing node. By hand that is
kT/C on 1.26 pF per plate, 81 uV differential at 27 C against the 40 uV of
the plan. The .noise run holds S_R closed, and the OTA does not hold X at
the few MHz where S_I's noise lies, so it sees nearly the same capacitance.
Both terms also count the OTA noise that they share, so the estimate errs
high.

Attempt 1 (this design): 169 uV at tt, 189 uV at ff_hot. The row stays in
signoff/pending. Both large terms scale as one over the square root of the
unit capacitor, so scaling the bench figures by hand, a unit of 20 um x
20 um (600 fF, four times the area) would bring ff_hot to about 100 uV,
with C_bal at about 1.5 units and a reset loop of 22 kHz on 32 pF. The
other step is PMOS sources and NMOS sinks at a lower gm/Id, so that the
OTA's excess factor falls towards 1.5, which costs headroom at ss_cold.
Neither has been simulated.
