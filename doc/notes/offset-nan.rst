Offset runs stopped by a NaN
============================

1. Failure
----------

The first CI run with all six leaf cells extracted (a clean clone with an
empty HOME) lost 2 of the 80 runs of the offset bench, both at ff_hot:
sample 1 at fall 1 and sample 6 at fall 4. Each stopped with "Timestep
too small ... trouble with node ibias", 75 ns and 72 ns after a CLK fall
(250.08 us and 750.07 us), so the offset row got no value and dalia
failed. With ``set ngdebug`` the same deck reports "node ibias is nan":
a NaN entered the solution, and ibias is only the first node that the
convergence test reaches. Every later retry at a shorter step failed the
same way, down to 1.25e-18 s.

At that moment the extracted clock generator's P1 hold-off stage
switches: p1_ramp crosses the hold inverter's threshold and p1_held
falls at about 15 mV/ns, in steps of 5.5 ns. Nothing on IBIAS moves
(0.2569 V). The runs with the clock generator's schematic had never
stopped this way.

2. Attempts
-----------

The failing run was repeated on its own deck, which reproduces it in
7 s. The following table gives what was tried.

=====================================================  ==================================
Change                                                 Result on the failing runs
=====================================================  ==================================
1 pF from IBIAS to VSS in the testbed                  both stop at the same time
``bypass=0`` or ``maxord=2``                           both stop; the steps do not change
``chgtol=1e-16``, ``abstol=1e-13``, ``trtol`` 3 or 10  both complete
schematic bias, clock generator, CMFB or range latch   sample 1 completes
bias cell's coupling capacitors to IBIAS removed       sample 1 completes
all of the bias cell's wiring capacitors removed       sample 1 still stops
1 GOhm or 10 GOhm from IBIAS to VSS, or 10 pF          sample 1 completes
=====================================================  ==================================

The rows that name sample 1 were not tried on sample 6.

Any change of the time steps moves the run past the point, so the NaN
comes from a model evaluation at a rare state that a Newton iterate
reaches, and the kit's MOS model does not recover from it. The device
that returns it was not found: ngspice prints only the node, and every
probe that was tried changed the time steps.

3. Fix
------

The offset bench reads the charge that S_R and D_R leave on X, which is
a fraction of a fC, while ngspice controls the time step to a charge
error of 10 fC (chgtol 1e-14). The bench now sets chgtol to 1e-16. The
80 runs at tt and ff_hot then complete (``signoff sim
signoff/dalia.toml offset --corner tt,ff_hot --samples 20 --at
fall=1,4``), with an offset of 49.4 uV at ff_hot. The tighter tolerance
moves the offset at tt, fall 1, by 0.2 uV (21.5 uV before) and makes the
bench about 1.7 times slower. The amp bench, on which the CPU budget of a
frame is measured, keeps ngspice's tolerance: with chgtol 1e-16 a frame
took 10.1 s, against 5.7 s.

The other whole-circuit benches can meet the same NaN, since its cause
was not found. None did in that CI run or in ``make crossings``.

With the top level drawn and simulated flat, the model bench's
transistor run met it at ff, 1.32 V, 0 C with wcs passives
(``make crossings``): ngspice stopped with "Timestep too small" on the
IBIAS node 50 ns after a CLK fall, during the clock generator's hold-off
switching. benches/block/model_transistor.sp now sets chgtol to 1e-16
too, and the run completes with a model gain error of -0.006 %
(``signoff sim benches/crossings.toml model --corner ff_cold_wcs``).

The clock generator's own bench met it next, at ff_hot, 84 ns after a
CLK fall, once a grounded track was added between the phase and bias
tracks of the top level; benches/block/clock_phases.sp now sets chgtol
to 1e-16 as well, and its rows hold at the three corners
(``signoff run signoff/clockgen.toml``). The whole-circuit benches
other than the offset keep ngspice's tolerance.
