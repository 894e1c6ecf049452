Dalia design review
===================

1. Findings
-----------

The plan was reviewed before design by reading it against the
specification, and a second review added two cases. Each finding has the
test or run that covers it below. The figures come from the schematic runs
of ``signoff run signoff/dalia.toml`` at tt, ss_cold and ff_hot, and from
the block runs of doc/block_runs.rst; no layout has been extracted yet.

The following table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Key
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - DR1
     - high
     - The input capacitors as first drawn made the gain -40.
     - The capacitor of INP sits on XN and that of INN on XP.
     - amp bench, steps of both signs: gain40 +39.88 and gain10 +9.99 at
       tt, +39.47 and +9.95 at ff_hot. Met.
   * - DR2
     - high
     - A single refreshed CMFB pair converges too slowly after power-up.
     - Two sense pairs of 2 Cu in turn, each freshly charged when it
       reaches CMC.
     - startup bench: 1.5 mV at tt, 0.2 mV at ss_cold, 1.3 mV at ff_hot
       against 20 mV. amp bench frame 0 is within the 0.13 % frame error.
       Met.
   * - DR3
     - high
     - A switched balance capacitor does not count when S_R opens, so the
       charge split moves with the edge rate.
     - C_bal of 6 Cu hard-wired from X to VSS; X carries 1.02 pF and the
       output 1.03 pF when S_R opens.
     - Charge run: 0.113 fC left on X at fall 1 to 4, against 3.48 fC sent
       to the output. offset bench at fall 1 and 4: 68 uV at tt and 497 uV
       at ff_hot (3 sigma of 20 samples), the same at both settings. Met.
   * - DR4
     - high
     - S_R and the mid-supply gates near threshold at ss_cold.
     - S_R is an NMOS of L = 2 um; every switch's R_on is bounded.
     - Switch run at ss_cold: S_R 42 kOhm (bound 0.3 MOhm), gates 30 kOhm
       (3 MOhm). loop bench pm_reset 91.4 deg at ss_cold. Met.
   * - DR5
     - high
     - VCM at ss_cold leaves no room for the output swing.
     - VCM 0.52 to 0.62 V at 1.08 V; the OTA holds its gain over
       VCM +- 0.2 V.
     - VCM 0.579 V at ss_cold; OTA run 78.3 dB at the swing edge (bound
       78 dB); amp bench at ss_cold with 0.36 V steps: frame error 0.12 %.
       Met, with 0.3 dB to spare.
   * - DR6
     - medium
     - The loop bench has no DC operating point.
     - Bench-only DC paths and an operating-point check that fails the run.
       The 100 GOhm resistors of the plan lost to the kit's pA leakage, so
       the paths are 1 GH inductors (doc/notes/loop-dc-paths.rst).
     - loop bench: operating point within 3.6 mV of VCM at every corner,
       a row of signoff/dalia.toml. Met.
   * - DR7
     - medium
     - A RANGE edge inside the amplify phase switches Cf2 onto a held
       output.
     - A latch in the network, transparent only while P1D is high.
     - amp bench with RANGE toggled at a CLK rise, 1 us before one and in
       mid-amplify: every frame runs at the range latched in its own reset,
       largest frame error 0.60 % at ff_hot. Met.
   * - DR8
     - medium
     - CI time was budgeted on the offset runs alone.
     - A frame-time bound and three-frame offset runs from typed initial
       conditions.
     - One frame takes 3.6 s at tt against 10 s; the whole sign-off run
       takes 2.5 min on 8 cores. Met.
   * - DR9
     - low
     - The reset noise lacked its (C_X/Cs)^2 factor.
     - The budget was redone at 90 uV.
     - noise bench estimate: 169 uV at tt, 189 uV at ff_hot against
       120 uV, and 152 uV at tt with a unit four times larger. Open, listed
       in signoff/pending (doc/notes/noise-estimate.rst).
   * - DR10
     - medium
     - VCM is a high-impedance node kicked every frame.
     - 2.1 pF of cap_cmim on VCM and a source follower driving it.
     - amp bench VCM ripple: 6.8 mV at tt, 8.5 mV at ss_cold, 25 mV at
       ff_hot. Printed, no row.

2. Second review
----------------

The following table lists the two cases of the second review. Both held
for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Key
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R2-1
     - high
     - At power-up the two 10 MOhm electrode bias resistors draw up to
       114 nA from VCM for seconds, and a weak VCM sags out of range while
       the start-up row compares the outputs with the sagging VCM.
     - The bias cell drives VCM with a source follower that holds its range
       while sourcing 140 nA. The startup bench starts with the coupling
       capacitors holding the half-cell potentials and the pins at 0 V, and
       two rows of the project hold VCM within 0.52 to 0.70 V from the end
       of the first frame.
     - vcm_load run: 0.546 to 0.605 V while sourcing 140 nA. startup bench:
       VCM 0.573 to 0.581 V at tt, 0.546 to 0.552 V at ss_cold, 0.598 to
       0.611 V at ff_hot. Fixed.
   * - R2-2
     - high
     - The balance at S_R counted the 1 pF next stage, which a real sampler
       disconnects once it has sampled, so the output would carry about
       0.03 pF against 1.02 pF on X.
     - The next stage is specified to hold from the CLK rise for at most
       200 us and to track again before the CLK falls, so it is connected
       when S_R opens, and C_bal is sized for that state. Every
       whole-circuit bench loads each output with a sampler that holds for
       100 us from each CLK rise; the charge run keeps it connected.
     - Charge run as DR3; offset bench with the switched load as DR3.
       Fixed.

3. Changes to the plan
----------------------

The design departs from the plan in three places, each reviewed against the
cases above.

- The OTA drives its NMOS cascode gates from boosters, because a plain
  cascode of the kit's long NMOS reaches only 67 dB. VBNC biases the
  booster cascodes (doc/notes/ota-gain-cascode.rst).
- S_R is 1 um / 2 um with a 0.5 um / 2 um dummy, and every CMFB switch is
  of minimum area, because gate tunnelling at ff_hot charged the summing
  nodes and CMC (doc/notes/ff-hot-leakage.rst).
- The bias cell draws 226 nA with IBIAS at tt, and the whole amplifier
  0.91 uW.
