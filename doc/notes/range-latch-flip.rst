Range latch flipped in coarse time steps
========================================

The RANGE latch flipped while it was closed when RANGE changed in the
middle of an amplify phase, so frame 5 of the amp bench ran at gain 10
instead of 40. The same latch alone held its state with 0.1 ns steps and
flipped with 2 us steps: its nodes carried only the gates of minimum
devices, about 1 fF, and ngspice settled the bistable pair on the wrong
side. The estimated wire loads of the latch and gating nodes (2 fF each,
10 um of Metal2) were missing; with them the latch holds at the benches'
step limit.
