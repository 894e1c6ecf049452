Clock generator operating point
===============================

The clock generator's operating point failed gmin stepping and converged
only by source stepping, which left P1D at 1.17 V and P2 at 46 mV. Every
bench that runs the clock generator now sets its phases to the reset
state with .nodeset, matching CLK starting high.

The first P1 driver (NMOS 1 um / 0.13 um) fell in 0.55 ns, so fall = 4
could not slow it to a few ns. The driver is now 0.6 um / 1 um, which
falls in 2.8 ns at fall = 1 and 10.9 ns at fall = 4 at tt.
