Loop bench operating point
==========================

The loop bench first defined its operating point with 100 GOhm resistors
across the open switches. The kit's gate and junction leakage on the
summing nodes and on CMC is a few pA, which dropped 0.3 V across them: the
summing nodes sat at -0.11 V, the outputs at 0.2 V, and no loop crossed
0 dB. The DC paths are now 1 GH inductors, which are shorts at DC and
open above 1 Hz. The operating point is then within 3.5 mV of VCM at tt.

After the OTA and VCM changes of the review of the first circuit, the
range-10 case at ss_cold found a second operating point with the summing
nodes at 37 mV and the outputs at 0.21 V, and the bench's own check
stopped it. Each copy of the amplifier now has .nodeset hints at the VCM
level on its outputs, summing nodes and CMC, and the check passes within
1.2 mV at ss_cold.
