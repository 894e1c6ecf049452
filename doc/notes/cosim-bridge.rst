Double clock edges through the d_cosim bridge
=============================================

The first run of the cosim bench at tt moved RANGE one CLK rise after
RANGE_REQ instead of two, and raised VALID in frame 5 instead of frame 9.
The bench's adc_bridge had its thresholds at 0.4 and 0.6 of the supply,
and between them it sends an unknown. Each CLK rise then reached
dalia_ctrl as 0 to x and x to 1, which Verilog takes as two rising edges,
so every flip-flop moved twice per frame.

Both thresholds now sit at half the supply, so the bridge never sends an
unknown. The next run at tt gave no RANGE or VALID error in 19 frames.
The controller itself was not at fault: its own testbench drives clean
edges.

A d_cosim instance also never sees a level that its input holds from
time zero, so an asynchronous reset that is low at the start of a run is
lost. The bench starts RST_N high and pulses it low from 20 us to 60 us.
