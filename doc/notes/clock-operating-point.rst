Clock generator operating point
===============================

The clock generator's operating point failed gmin stepping and converged
only by source stepping, which left P1D at 1.17 V and P2 at 46 mV. Every
bench that runs the clock generator now sets its phases to the reset
state with .nodeset, matching CLK starting high.

The first P1 driver (NMOS 1 um / 0.13 um) fell in 0.55 ns, so fall = 4
could not slow it to a few ns. The driver is now 0.6 um / 1 um, which
falls in 2.8 ns at fall = 1 and 10.9 ns at fall = 4 at tt.

Edge rate as a parameter
------------------------

The P1 pull-down was sized by a parameter (w = 0.6u/fall), which the
benches set to slow the edge. An extracted cell is a subcircuit without
parameters, and ngspice stops on "0 formal but 1 actual params" when a
bench passes fall to it, so the clock generator could not be drawn that
way. The edge rate is now a static input, EDGE, which dalia brings out
and the product ties high. The edge that opens the reset switch is the
rise of P1B, since S_R became a PMOS (doc/notes/offset-budget.rst), and
its driver has five pull-up legs of 0.15 um / 1 um, four of them behind
an enable that EDGE turns off. P1 follows P1B through an inverter, so the
dummy turns on only after S_R has opened.

Every bench drives EDGE from its fall setting through a 1 kOhm resistor
(high at fall 1, low at fall 4). Any other fall stops the run. The clock
block run (``make clock``, whole-amplifier load on P1, P1B, P1D and P2,
schematic) gives the P1B rise (10 % to 90 %) in the following table.

=======  ===========  ===========  =====
corner   fall 1 (ns)  fall 4 (ns)  ratio
=======  ===========  ===========  =====
tt       0.98         5.66         5.77
ss_cold  1.18         6.70         5.66
ff_hot   0.93         5.46         5.84
=======  ===========  ===========  =====
