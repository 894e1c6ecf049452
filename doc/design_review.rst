Dalia design review
===================

1. Findings
-----------

The plan was reviewed before design by reading it against the
specification, a second review added two cases, and a third reviewed the
first circuit. Each finding has the test or run that covers it below.
Unless a row says otherwise, the figures come from ``signoff run
signoff/dalia.toml`` at tt, ss_cold and ff_hot with the network and the
OTA extracted (from the third step of architecture section 8.4 on, with
every leaf extracted), and from the block runs of doc/block_runs.rst.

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
     - amp bench, steps of both signs: gain40 +39.91 and gain10 +9.99 at
       tt, +39.78 and +9.98 at ff_hot. Met.
   * - DR2
     - high
     - A single refreshed CMFB pair converges too slowly after power-up.
     - Two sense pairs of 2 Cu in turn, each freshly charged when it
       reaches CMC.
     - startup bench: 2.4 mV at tt, 0.2 mV at ss_cold, 4.2 mV at ff_hot
       against 20 mV. amp bench frame 0 is within the 0.25 % frame error.
       Met.
   * - DR3
     - high
     - A switched balance capacitor does not count when S_R opens, so the
       charge split moves with the edge rate.
     - Capacitance hard-wired to each output (C_bo and VSS plates) equals
       that on X when S_R opens, counting only the fast paths (R3-6).
     - balance bench on the extracted network: -6.3 % to +6.4 % against
       +-10 %. offset bench at fall 1 and 4: 31.8 uV at tt and 67.2 uV at
       ff_hot (3 sigma of 20 samples), within 1 uV between the settings.
       Met.
   * - DR4
     - high
     - S_R and the mid-supply gates near threshold at ss_cold.
     - S_R was an NMOS of L = 2 um and is now a PMOS of 0.8 um / 1 um
       (R4-2); every switch's R_on is bounded.
     - Switch run at ss_cold: S_R 145.8 kOhm at its VCM (bound 0.3 MOhm),
       S_I 30 kOhm (3 MOhm), minimum S_F and S_G to the output 515 kOhm,
       to VCM 132 kOhm. loop bench pm_reset 88.5 deg at ss_cold. Met.
   * - DR5
     - high
     - VCM at ss_cold leaves no room for the output swing.
     - VCM 0.52 to 0.62 V at 1.08 V; the OTA holds its gain over
       VCM +- 0.2 V.
     - VCM 0.567 V at ss_cold; OTA run 82.5 dB at the swing edge (bound
       78 dB); amp bench at ss_cold with 0.36 V steps: frame error 0.11 %.
       Met. At the ss, 1.08 V, 70 C crossing the edge read 62.5 dB,
       78.7 dB since R4-4.
   * - DR6
     - medium
     - The loop bench has no DC operating point.
     - Bench-only DC paths and an operating-point check that fails the run.
       The 100 GOhm resistors of the plan lost to the kit's pA leakage, so
       the paths are 1 GH inductors (doc/notes/loop-dc-paths.rst).
     - loop bench: operating point within 6.1 mV of VCM at every corner,
       a row of signoff/dalia.toml. Met.
   * - DR7
     - medium
     - A RANGE edge inside the amplify phase switches Cf2 onto a held
       output.
     - A latch in the network, transparent only while P1D is high.
     - amp bench with RANGE toggled at a CLK rise, 1 us before one and in
       mid-amplify: every frame runs at the range latched in its own reset,
       largest frame error 0.25 % at ff_hot. Met.
   * - DR8
     - medium
     - CI time was budgeted on the offset runs alone.
     - A frame-time bound and three-frame offset runs from typed initial
       conditions.
     - One frame takes 4.9 s at tt with the network and the OTA extracted
       (``make frame-time``), against 20 s extracted. The CI wall time is
       in the README. Met.
   * - DR9
     - low
     - The reset noise lacked its (C_X/Cs)^2 factor.
     - The budget was redone at 90 uV.
     - noise bench estimate, with the reset-phase terms summed coherently
       (R3-2): see the table of section 3. Met.
   * - DR10
     - medium
     - VCM is a high-impedance node kicked every frame.
     - 2.1 pF of cap_cmim on VCM and a source follower driving it.
     - amp bench VCM ripple: 5.4 mV at tt, 11.2 mV at ss_cold, 30.7 mV
       at ff_hot. Printed, no row.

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
     - vcm_load run: 0.525 to 0.617 V while sourcing 140 nA over the
       corners and crossings. startup bench, lowest VCM after the first
       frame: 0.570 V at tt, 0.536 V at ss_cold, 0.609 V at ff_hot, and
       0.529 V at the ff, 1.08 V, 70 C crossing. Fixed.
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
     - Superseded by R3-6: the next stage's switch hides its capacitor at
       the turn-off time scale, so the balance now rests on capacitance
       hard-wired to the output.

3. Review of the first circuit
------------------------------

The following table lists the findings of the review of the first whole
circuit, each with its run and result. Schematic figures come from
``signoff sim`` runs of the committed benches, at the locked corners and at
the crossings of benches/crossings.toml; extracted figures name the
configuration that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Key
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R3-1
     - high
     - The OTA loses its gain at 70 C: in-loop 74 dB at ff_hot and 66 dB at
       ss, 1.08 V, 70 C; range-40 gain 38.995 at the latter.
     - Minimum-area S_F and S_G (their gate tunnelling loaded the outputs),
       a booster without its own cascode at half the sink density, PMOS
       sources at 0.14 to 0.18 V, and VCM from two fifths of the supply
       with 23 mV of drift over 0 C to 70 C at 1.08 V
       (doc/notes/ota-gain-hot.rst). The OTA block run now loads the
       outputs with the real network, CMFB and next stage.
     - OTA block run against the amp bench's in-loop gain, schematic:
       86.5/86.5 dB tt, 81.3/81.4 ff_hot, 80.4/80.4 ss 1.08 V 70 C,
       78.3/78.3 ff 1.08 V 70 C; within 0.1 dB at every corner and
       crossing. Range-40 gain 39.745 or more everywhere. Fixed. The gain
       at VCM + 0.2 V at ss, 1.08 V, 70 C was 63 dB, 78.7 dB since R4-4.
   * - R3-2
     - high
     - The noise estimate added the summing-node and plate terms in power.
     - One .noise output v(ap,an) + (C_X/Cs) v(xp,xn) for the reset phase,
       with C_X and Cs measured in the deck (doc/notes/noise-estimate.rst).
     - noise_island block run: kT/C within 0.7 % at every corner. noise
       bench, schematic: 72.8 uV tt, 70.2 uV ss_cold, 79.8 uV ff_hot
       against 120 uV. Met.
   * - R3-3
     - medium
     - About 0.15 nA leaks into each summing node at ff_hot.
     - Budget by device (doc/notes/summing-node-leakage.rst): the dummy's
       gate dominates; S_R and D_R shrank to 0.3 um and 0.15 um. The
       settle bench prints the drift apart from the settling error.
     - Current into X 44 pA (131 pA before). settle bench at ff_hot,
       schematic: error 0.006 %, drift 0.014 % a phase. amp bench X
       drift 36.6 mV at ff_hot (C_X is smaller without C_bal). Fixed.
   * - R3-4
     - medium
     - The crossings were not run.
     - ``make crossings`` runs the block decks and the amp, settle,
       startup, loop and noise benches at the four crossings through
       ``signoff sim benches/crossings.toml``.
     - doc/block_runs.rst, section 8, with the network and the OTA
       extracted: every row is met at every crossing. Fixed.
   * - R3-5
     - low
     - The noise and charge benches typed capacitances.
     - The noise bench measures C_X and Cs by .ac; the charge run measures
       C_X from a known 2 fC pulse.
     - noise and charge runs on the extracted network. Fixed.
   * - R3-6
     - high
     - The balance at S_R counted a next stage behind its own switch.
     - C_bal removed; C_bo hard-wired on each output, sized by the balance
       bench, which reads both terminals' capacitance at the time scale
       of the edge that opens S_R (the P1B rise since R4-2). The next stage's switch is of minimum gate area, and
       the README states what it may present.
     - balance bench, extracted network (signoff/network.toml): -6.3 %
       at ss_cold to +6.4 % at ff_hot, against +-10 %, with the PMOS
       pair and C_bo re-centred (doc/notes/network-layout.rst). The
       balance with the OTA extracted too was not rerun. Met.
   * - R3-7
     - high
     - A model on a block-run gain that the loop does not see.
     - The block run now agrees with the in-loop gain (R3-1). The model
       bench reads Cs, Cf, Cf2, the coupling and capacitance of X and the
       OTA input from the extracted netlist in use, and carries the
       conductance of X, mostly the gate tunnelling of D_R in amplify
       (0.51 nS at ff_hot), without which the model reads 0.19 % high
       at ff_hot.
     - model_gain at every corner (``signoff sim signoff/dalia.toml
       model``, network and OTA extracted): +0.0006 % tt, +0.0006 %
       ss_cold, +0.012 % ff_hot. Block-run secant against in-loop gain
       within 0.04 dB (doc/notes/model.rst).
   * - R3-8
     - medium
     - The controller never runs with the transistors.
     - A whole-circuit bench with dalia_ctrl through d_cosim
       (benches/cosim.sp): 19 frames with a reset pulse and RANGE_REQ
       moved in mid-reset, mid-amplify, 1 us before and 2 us after a CLK
       rise, and 1 us after and before a CLK fall.
     - Rows cosim_function, cosim_valid and cosim_range of
       signoff/dalia.toml at every corner, network and OTA extracted:
       frame error 0.11 % tt, 0.11 % ss_cold, 0.25 % ff_hot, no VALID or
       RANGE error (``signoff sim signoff/dalia.toml cosim``). Its first
       run found double clock edges in the bench's bridge
       (doc/notes/cosim-bridge.rst).

4. Review of the built amplifier
--------------------------------

The following table lists the findings of the review of the amplifier as
signed off, with the network and the OTA extracted. The offset figures
are the absolute mean plus three sigma of 20 fixed-seed mismatch samples
at fall 1 and 4.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Key
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R4-1
     - high
     - The balance at S_R held at one frequency, not over the band that
       its turn-off spans: on the extracted network at tt, X read
       500.9 fF at the band's bottom (17.0 MHz) and 241.3 fF at its top
       (860 MHz), the output 360.5 and 244.3 fF, +39.0 % at worst. Cs
       behind S_I, Cf and Cf2 behind their far-plate switches and the
       CMFB sense capacitors behind theirs each dropped by 47 to 99 fF
       over the band at tt (``make balance-paths``, schematic).
     - The balance bench reads both terminals at ten points a decade over
       the band and at its top, and prints the band's ends and the worst.
       S_I (0.15 um / 4 um), the far-plate switches to VCM and the CMFB's
       pair B sense switches (0.15 um / 8 um) became weak enough to keep
       each corner below the band; each path now drops by at most 3.3 fF.
       C_bo re-centred at 10 um (doc/notes/balance-band.rst).
     - Balance bench, ``signoff sim signoff/network.toml balance --corner
       tt,ss_cold,ff_hot``, extracted network: -0.48 % at tt, -7.87 % at
       ss_cold, +7.04 % at ff_hot over the band, against +-10 %. The aim
       of +-5 % is missed at ss_cold and ff_hot, where C_bo follows the
       cap corner. Fixed.
   * - R4-2
     - high
     - The offset at ff_hot was the dummy's gate tunnelling: 638 uV at
       ff_hot against the stretch 300 uV, extracted, with the output
       drifting in a straight line through the amplify phase.
     - Offset budget by mechanism (doc/notes/offset-budget.rst). S_R and
       D_R became a PMOS pair, 0.8 um / 1 um on P1B and 0.4 um / 1 um on
       P1, after an NMOS pair at 1 um length missed (473.8 uV at ff_hot).
       The offset bench reads the output 10 us and 125 us into the last
       amplify phase and at its end, and prints the drift and the charge
       split apart.
     - Offset bench in ``signoff run signoff/dalia.toml``, network and OTA
       extracted: 31.8 and 31.6 uV at tt, 67.2 and 66.6 uV at ff_hot at
       fall 1 and 4, against the stretch 300 uV. At ff_hot the drift term
       is 49.9 uV and the split term 22.7 uV. Fixed.
   * - R4-3
     - medium
     - The routes between cells were not in the balance: X showed
       237 fF at the turn-off time scale, so each 10 fF of route was 4 %
       of the balance.
     - The wire loads between cells, each with its planned length and
       layer, are one subcircuit (spice/routes.sp) that dalia and the
       benches' static amplifier both place, so the balance, loop and
       noise benches count the routes that the amp bench counts. With
       the top level drawn, the whole-circuit benches simulate its flat
       extraction, and spice/routes.sp is generated from it
       (scripts/route_loads.py, ``make routes``) for the benches built
       from blocks; signoff/dalia_top.toml holds the committed file equal
       to the one built.
     - Balance bench with the routes, extracted network: the row above,
       met at every corner. Loop rows with the routes, ``signoff sim
       signoff/dalia.toml loop --corner tt,ss_cold,ff_hot``: all met
       (pm_cm 89.3 deg at worst). With the drawn routes, in the CI run
       that the README records: balance -0.27, -7.54 and +7.55 %, pm_cm
       89.3 deg at worst. Fixed.
   * - R4-4
     - low
     - The OTA gain at an output of VCM + 0.2 V is 62.5 dB at ss, 1.08 V,
       70 C, against the plan's 78 dB, and the model's THD there is
       -58.5 dB against the stretch -60 dB.
     - The PMOS sources (20 um / 8 um) and cascodes (32 um / 4 um) work in
       weak inversion, the cascode bias device xbpc_x is 2 um / 30 um so
       that it tracks over process, and the booster inputs are 16 um long
       (doc/notes/ota-swing-edge.rst). The OTA is redrawn, 46.2 um by
       87.2 um, and C_bo re-centred for its larger outputs. One attempt.
     - OTA block run, lowest gain over VCM +- 0.2 V with the network and
       the OTA extracted: 89.3 dB tt, 87.6 dB ss_cold, 83.3 dB ff_hot
       (``signoff run signoff/ota.toml``, network as schematic), and
       78.7 dB ss_hot_low, 79.8 dB ff_hot_low, 90.2 dB ff_cold_wcs,
       87.6 dB ss_cold_bcs (``make crossings``). Model THD -88.2 dB tt,
       -86.9 dB ss_cold, -87.7 dB ff_hot, and -77.0 dB at ss_hot_low,
       the worst crossing. With the weak switches of R4-1: 89.2 dB tt,
       87.6 dB ss_cold, 83.2 dB ff_hot (CI run) and 78.6 dB at
       ss_hot_low (``make crossings``); model THD -88.5 dB tt, -86.5 dB
       ss_cold, -87.9 dB ff_hot and -77.0 dB at ss_hot_low. Fixed.

5. Review of the plan beyond the specification
----------------------------------------------

The following table lists the findings of the review of architecture
section 8 before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Key
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - DR11
     - high
     - The clock generator's slow edge was a parameter (fall), and an
       extracted cell is a subcircuit without parameters, so ngspice
       stops on "0 formal but 1 actual params" once the cell is drawn.
     - A static edge-rate input EDGE on clockgen and dalia, tied high in
       the product. The P1B driver, whose rise opens the PMOS reset
       switch, has five pull-up legs of 0.15 um / 1 um, four of them
       enabled by EDGE. Every bench drives EDGE from its fall setting
       through a real source, and no subcircuit in spice/ has a
       parameter (doc/notes/clock-operating-point.rst).
     - Clock block run with the whole amplifier's load (``make clock``,
       schematic): P1B rise 0.98 / 5.66 ns at tt, 1.18 / 6.70 ns at
       ss_cold and 0.93 / 5.46 ns at ff_hot at fall 1 / 4, a ratio of
       5.6 to 5.8 against at least 4. With the routes of the phases
       counted (DR13), 1.26 / 6.99 ns at tt, 1.55 / 8.41 ns at ss_cold
       and 1.19 / 6.70 ns at ff_hot, a ratio of 5.4 to 5.6. The offset
       row runs at fall 1 and 4 through EDGE. Fixed.
   * - DR12
     - medium
     - Two of the three leakage fixes of the plan could not pass as
       written (thick oxide, a PMOS pair on an edge that fall did not
       slow), and the third (S_R and D_R at 1 um) could not reach the
       aim alone.
     - Thick oxide dropped. Attempt 1, the NMOS pair at 1 um: 473.8 uV at
       ff_hot at fall 1 and 4 (schematic). Attempt 2, the PMOS pair
       0.8 um / 1 um with its turn-off edge slowed by EDGE: 61.0 and
       60.7 uV (schematic). Attempt 2 is kept. R_on of S_R at its VCM is
       72.8 kOhm at tt, 145.8 kOhm at ss_cold and 50.9 kOhm at ff_hot
       against 0.3 MOhm (``make ron``).
     - Offset row at fall 1 and 4 through EDGE, 20 samples at ff_hot, each
       attempt recorded in doc/notes/offset-budget.rst. The kept design
       reads 67.2 uV at ff_hot extracted (R4-2). Fixed.
   * - DR13
     - medium
     - Route loads and the real P1 load never reached the benches that
       judge the balance, and the band was read from a clock generator
       driving one network with no route (0.94 and 3.3 ns at tt).
     - The route subcircuit of R4-3 in dalia and in static_amp. The
       balance bench drives the phases from a clock generator at each
       edge setting loaded by every gate on its phases and their routes
       (phase_load in the fixture), and takes the band from that P1B
       rise.
     - Balance bench, extracted network: P1B rises in 1.85 and 9.34 ns
       at tt, 2.26 and 11.47 ns at ss_cold, 1.71 and 8.81 ns at ff_hot,
       so the band starts at 13.9 to 18.1 MHz; the band's ends are
       printed and the row is met over it (R4-1). Fixed.
   * - DR14
     - low
     - The top level would be built before its leaves, and Magic makes
       an empty cell with no Error line for a placed cell it cannot
       read.
     - ``make layout`` draws the leaves (``layout-leaves``), then the top
       (``layout-top``), which first checks that every cell placed in
       dalia in spice/dalia.sp has its build/layout/CELL.mag and stops
       with the cell's name otherwise. Its log is checked for "couldn't
       be read", and the LEF must exist.
     - From an empty build/, ``make layout`` draws the six leaves before
       the top. With build/layout/ota.mag deleted, ``make layout-top``
       stops with "layout of dalia: placed cell ota has no
       build/layout/ota.mag" before Magic starts. The LEF's pins are the
       top cell's eleven ports (``signoff run signoff/dalia_top.toml``,
       lef check). Fixed.
   * - DR15
     - medium
     - Two steps of the plan were each about twice the size of one.
     - Four steps: dummy leakage, OTA edge and edge-rate input; balance
       over the band with the route loads; the four leaf cells drawn;
       the top level drawn and the whole circuit extracted.
     - The first step is the one recorded in R4-2, R4-4, DR11 and DR12,
       the second the one recorded in R4-1, R4-3 and DR13. In the third
       the CMFB, clock generator, bias and range latch were drawn, each
       signed off on its own row (``signoff run signoff/CELL.toml``,
       extracted), and every whole-circuit row runs with all six leaves
       extracted. In the fourth the top level was drawn
       (doc/notes/top-level-layout.rst), and the whole-circuit rows run
       on its flat extraction.

6. Review after the dummy's leakage was taken out
-------------------------------------------------

The following table lists the findings of the review of the amplifier
after the reset pair became PMOS and the clock generator gained its
edge-rate input.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Key
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R5-1
     - high
     - No binding row saw a dummy on the wrong phase. With the XP dummy's
       gate on P1B the offset bench read 424 uV at tt, 211 uV at
       ss_cold and 989 uV at ff_hot with no mismatch, inside the 1 mV
       row, and the planted fault was caught only by ``function_tt``, at
       2.05 % against 2 %.
     - The row offset_nominal judges the offset bench with no mismatch
       samples at tt, ss_cold and ff_hot, at fall 1 and 4, within
       +-50 uV. The fault dummy_on_wrong_phase is aimed at it.
     - ``signoff run signoff/dalia.toml`` in the CI run on a clean clone,
       on the flat extraction of the drawn top level, and its fault check.
       Without the fault the offset reads -0.52 and -0.49 uV at tt, -0.50
       and -0.56 uV at ss_cold, -0.14 and -0.43 uV at ff_hot (fall 1 and
       4); signoff/dalia_top.toml reads the same. With the fault it reads
       +397.8 and +397.2 uV at tt, +198.8 and +198.8 uV at ss_cold,
       +904.5 and +902.9 uV at ff_hot, a catch of 8.0, 3.98 and 18 times
       the bound. On the leaves with the estimated routes the catch at
       ss_cold was 3.9 (197.3 uV), short of the factor of four asked for;
       on the top level it is 3.98, still just short of four. Met at every
       corner and fall.
   * - R5-2
     - medium
     - The edge that sets the band was measured on schematic loads: the
       clock block run read the P1B rise as 0.98 and 5.66 ns at tt, the
       balance bench 1.57 and 7.98 ns on the extracted network alone.
     - The balance bench takes the band from a clock generator at each
       edge setting that drives the extracted network, the other cells'
       phase gates and the routes of the phases (band_clocks in the
       fixture), as DR13 asks. signoff/clockgen.toml now lists the
       network, CMFB and range latch drawn, so the clock generator's own
       rows read the edge on the same loads, with the route loads taken
       from the top level's extraction.
     - Balance bench, extracted network: 1.85 and 9.34 ns at tt, printed
       with the band (doc/notes/balance-band.rst). Clock block run,
       schematic: 1.26 and 6.99 ns at tt (doc/block_runs.rst, section 5).
       With every leaf drawn, the balance bench reads 2.14 and 10.58 ns
       at tt on the extracted clock generator, network, CMFB and range
       latch with the estimated routes (``signoff sim
       signoff/network.toml balance --corner tt``), and the clock
       generator's own row reads 1.60 and 8.17 ns on the extracted
       generator driving schematic loads (``signoff run
       signoff/clockgen.toml``). With the top level drawn, the clock
       row and the balance bench read 1.78 and 1.78 ns at tt, 2.09 and
       2.09 ns at ss_cold, 1.68 and 1.69 ns at ff_hot at fall 1, and
       8.69 ns against 8.72 ns at tt at fall 4 (doc/block_runs.rst,
       section 5). The band at tt moves from 15.0 to 18.3 MHz; the
       balance over it, rerun, reads -0.27 % at tt, -7.54 % at ss_cold
       and +7.55 % at ff_hot with C_bo at 10.25 um
       (doc/notes/top-level-layout.rst). Fixed.
   * - R5-3
     - low
     - The plan and one step still spoke of the P1 fall, while the edge
       that opens the PMOS S_R is the P1B rise and the dummy sits on P1.
     - The project's benches and documents take the P1B rise as the edge
       that opens S_R, and the dummy's gate is P1.
     - None needed. The balance bench and the clock block run measure
       the P1B rise.
   * - R5-4
     - medium
     - On a fresh clone with an empty HOME, ``make sim`` stops because
       the layout of the OTA has not been built; so do the model,
       offset-tt, crossings and frame-time targets. CI runs only
       ``make test``, which builds the layouts.
     - Every make target that reads a drawn cell draws it first (sim,
       model, offset-tt, crossings, frame-time, datasheet, signoff), and
       crossings also builds the controller for d_cosim. .ci/run runs
       ``make sim`` on the fresh checkout before ``make test``.
     - ``make sim`` on a fresh clone with an empty HOME passed in 44 s
       with the leaves drawn first, before the top level was added;
       .ci/run on a clean clone now runs it first (README, section 4).
       Fixed.

7. Review of the EEG plan
-------------------------

The following table lists the findings of the review of architecture
section 9, the chopped front stage of the EEG release. None is built
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Key
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - DR16
     - high
     - The noise budget could not close with the plan's own bandwidth:
       1.49 uV against 1 uV.
     - In the plan: the folded term budgeted from C_m of at least 40 pF
       per side, the Cs kick recovered by the second stage, the CDS term
       taken at range 10.
     - Open, listed in signoff/pending under chopamp.
   * - DR17
     - high
     - The virtual grounds' DC level was set by gate leakage times a
       pseudo-resistor of 2.7 GOhm to 4.7 TOhm, up to 0.3 V at ss_cold.
     - In the plan: a DC path of 1 to 10 GOhm at every corner and a row
       on the virtual grounds' level.
     - Open, listed in signoff/pending under chopamp.
   * - DR18
     - medium
     - The CMRR row was bounded by the electrode model's bias resistors
       (62 dB), not by the chip.
     - In the plan: the chip judged with equal electrodes over mismatch,
       the unequal case printed as a system figure.
     - Open, listed in signoff/pending under dalia_eeg.
   * - DR19
     - medium
     - The EEG rows did not fit in CI, and the power line had no room
       for bias.
     - In the plan: EEG benches from typed initial conditions within
       8 minutes of CI, and a line of their own for bias and CMFB.
     - Open, listed in signoff/pending under dalia_eeg.
   * - DR20
     - medium
     - The sample does not fall at the ripple's zero crossing by timing
       alone: -1.6 to -2.9 us with S_I at 13 to 30 kOhm.
     - In the plan: chopclk delays the chopper phases from the CLK edges
       by a designed amount. S_I is now 89 to 673 kOhm (R4-1), which
       moves the sampler's lag, so that delay is to be set on the
       switch as built.
     - Open, listed in signoff/pending under chopclk.

8. Open items
-------------

The top level is drawn, and every whole-circuit row runs on its flat
extraction (R4-3, R5-2, DR14, doc/notes/top-level-layout.rst). The views
and names of architecture section 8.6 stand in signoff/pending as views,
and the EEG release as its four cells. The planted fault that puts the
XP dummy's gate on P1B is aimed at offset_nominal, which catches it by
a factor of 3.98 at ss_cold and 8 and 18 at tt and ff_hot (R5-1): the
row is met, but the catch at ss_cold is just short of the factor of
four that R5-1 asks for, with the row's 50 uV bound kept; it stands in
signoff/pending as offset_nominal_catch.
``function_tt`` no longer gates that fault. Three benches that drive the
extracted clock generator through its hold-off switching met a stuck or
failed time step at one corner each, and hold the charge error to
0.1 fC (offset, the model's transistor run and the clock bench); the
other whole-circuit benches keep ngspice's tolerance and can meet it
(doc/notes/offset-nan.rst).

9. Changes to the plan
----------------------

The design departs from the plan in the following places, each reviewed
against the cases above.

- The OTA drives its NMOS cascode gates from common-source boosters,
  because a plain cascode of the kit's long NMOS reaches only 67 dB
  (doc/notes/ota-gain-cascode.rst). The boosters have no cascode and VBNC
  is gone (R3-1).
- C_bal is replaced by C_bo on each output, since only hard-wired
  capacitance counts when S_R opens (R3-6).
  C_bo is 10.25 um a side, which centres the balance with the drawn
  routes (doc/notes/top-level-layout.rst).
- The whole-circuit rows run on the flat extraction of the drawn top
  level. The benches that build the amplifier from its blocks place
  route loads generated from that extraction, which keep every coupling
  between two route nets as a capacitor between them (R4-3).
- S_R and D_R are a PMOS pair, 0.8 um / 1 um on P1B and 0.4 um / 1 um
  on P1, because the NMOS dummy's gate tunnelling set the offset at
  ff_hot (R4-2, doc/notes/offset-budget.rst). The CMFB switches but
  pair B's sense switches, the S_F and S_G switches to the output and
  the next stage's gate are of minimum area, because gate tunnelling at
  ff_hot charged the summing nodes and CMC and loaded the outputs
  (doc/notes/ff-hot-leakage.rst, R3-1, R3-3). The switches that hide a
  capacitor from S_R over its turn-off band are narrow and long instead
  (R4-1): S_I at 0.15 um / 4 um, the far-plate switches to VCM and
  pair B's sense switches at 0.15 um / 8 um, whose gates face only VCM,
  the far plates or a driven output while they conduct.
- The far-plate switches to VCM hide Cf and Cf2 at 177 kOhm to
  1.25 MOhm rather than the plan's about 4 MOhm, which the bench shows
  is enough: each path drops by under 2.4 fF over the band at tt
  (doc/notes/balance-band.rst).
- The clock generator has a static edge-rate input, EDGE, in place of
  the parameter fall, and the edge it slows is the P1B rise that opens
  the PMOS reset switch (DR11).
- VCM comes from two fifths of the supply (doc/notes/vcm-divider.rst).
- The RANGE latch and the Cf2 gating are a cell of their own (rangectl),
  so the drawn network holds capacitors, switches and dummies.
- Each CMFB sense capacitor is two units of Cu (10 um x 10 um) in a ring
  of dummy units rather than one square of 2 Cu, so the sense pairs match
  as the network's arrays do. Each grew by about 1.4 %, the perimeter of
  the second unit (doc/notes/cmfb-layout.rst); the balance at tt reads
  -1.26 % with every leaf drawn, against -0.48 % with the network alone
  (``signoff sim signoff/network.toml balance --corner tt``).
- The output balance of S_R rests partly on Metal2 and Metal4 plates
  under C_bo, which do not follow the MIM corner as C_bo does
  (doc/notes/network-layout.rst).
- The whole amplifier draws 0.88 uW at tt (power bench).
