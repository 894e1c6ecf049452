Measurement errors in the first benches
=======================================

Four measurements of the first benches read wrong, each for a reason of
ngspice's control language, and a later check of the charge run let a
failed measure through.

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

The charge run's window check read the second P1D fall with a measure.
At ss, 1.08 V and 70 C, P1D falls after the end of the 60.1 us run, so
the measure failed, and the model bench, which stops on any ngspice
error, stopped there. The block run had printed its charges all the same,
since the check of the failed measure did not stop it. The check now reads
P1D 5 ns after the known charge is read and asks that it still be high.
The charges at ss, 1.08 V and 70 C and at tt are unchanged.

With the PMOS reset switch and the slower far-plate switches, the charge
run read C_X as 22 pF at ss_cold, more than Cs, Cf and Cf2 together. It
read the step of the known 2 fC pulse 12 ns after the pulse, and at
ss_cold the step on X passes near zero about 9 ns after it while the
charge spreads into Cs through S_I, then settles near 300 uV. The step
left by S_R was read 20 ns after the switch opened. Both steps are now
read 20 ns after their cause, from the P1B rise for S_R, and the check
asks that P1D still be high at 60.05 us. C_X now reads 3.9 pF to 5.0 pF
over the corners on the schematic (doc/block_runs.rst, section 2).
