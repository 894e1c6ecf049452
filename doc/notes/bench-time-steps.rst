Time step failures in the benches
=================================

At ss_cold the amp bench stopped with 'timestep too small' at the CLK fall
of frame 7 (3.75 ms), with the transient's step limit at 2 us. The same
deck ran through with a limit of 1 us, which every transient bench now
uses; ten frames take 36 s at tt.

At ss_cold the startup bench stopped 38 us into the supply ramp. Its
50 nA bias source pushed its full current into the IBIAS pin while the
supply was still too low for the bias cell to take it, which no real
source does. The bias current now ramps with the supply.

The charge block run first asked for tran 0.05n with no maximum step.
ngspice then limits every step to 0.05 ns, and a 750 us run with the
extracted cells did not finish in 30 minutes. It now runs a short frame of
40 us and a half with a 2 ns maximum step, and the steps near the P1 fall
come from the edges themselves: 2.5 minutes for three corners.
