VCM divider kicked by the follower
==================================

After the supply divider of the VCM cell was changed from quarters to
fifths, the start-up bench read VCM between 0.42 V and 0.79 V at tt, and
the amp bench a VCM ripple of 138 mV at ss, 1.08 V, 70 C.

The divider's diode PMOS devices (0.15 um / 20 um, later 0.15 um / 4 um)
each carry about a fifth of the supply, below threshold, so the divider
carried pA. The shift PMOS (1 um / 8 um) is a source follower whose
source swings with the VCM follower's gate, and its gate capacitance
kicked the divider tap by up to 0.3 V, which took many frames to recover.

The divider devices are now 0.5 um / 4 um, and the shift PMOS is
0.3 um / 2.4 um (the same W/L on a quarter of the gate). The tap holds
within 1 uV over the frames at ss, 1.08 V, 70 C, and VCM is within 99 % of
its value 100 us after the supply ramp at every corner (vcm block run).
A 0.3 pF capacitor on the tap was tried first and removed, since it held
VCM back for milliseconds after power-up at ss_cold.
