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
