Measurement errors in the first benches
=======================================

Four measurements of the first benches read wrong, each for a reason of
ngspice's control language.

- The amp bench's frame table came out as the frame index in every column.
  A vector made with vector() in the transient plot takes that plot's time
  scale, and its elements were never set because a measure of v(inp,inn)
  found no such vector. The measures now use differences made with let,
  and the table is written from a plot of its own.
- The power bench multiplied by {vdd}, which the control language does not
  expand; it now averages -i(vdd) v(vdd).
- The noise bench took the square root of ngspice's integrated noise, which
  is already an rms voltage, and printed 16 mV. The totals are now used as
  they are.
- The loop bench read a phase margin of 450 deg at one corner, where the
  phase came out unwrapped by a full turn. The phase at the crossing is
  now brought into (-360, 0] before the margin is taken.
