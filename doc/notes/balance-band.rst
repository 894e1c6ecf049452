Balance of S_R over its turn-off band
=====================================

The channel of S_R empties while P1B moves through the last part of its
rise, so the split of its charge is set by what each terminal shows over
a band of frequencies. The band runs from 1 / (2 pi t_r) at fall 4 to
10 / (2 pi t_r) at fall 1, with t_r the 10 % to 90 % rise of P1B from the
clock generator driving every gate on its phases and their routes
(phase_load in benches/fixture.sp). The network row reads the worst
imbalance over that band, at ten points a decade and at its top.

The band
--------

=========  ===========  ===========  ===============
corner     t_r, fall 1  t_r, fall 4  band
=========  ===========  ===========  ===============
tt         1.85 ns      9.34 ns      17.0 to 860 MHz
ss_cold    2.26 ns      11.47 ns     13.9 to 705 MHz
ff_hot     1.71 ns      8.81 ns      18.1 to 931 MHz
=========  ===========  ===========  ===============

These come from ``signoff sim signoff/network.toml balance --corner
tt,ss_cold,ff_hot``, with the network extracted. On the schematic the
same bench reads 1.25 ns and 6.97 ns at tt, 22.8 to 1268 MHz.

The paths
---------

Each path behind a switch shows its capacitor at the bottom of the band
and little of it at the top, so it moves the split with the edge rate.
``make balance-paths`` (benches/block/balance_paths.sp, schematic) holds
copies of the amplifier as just after edge 1, and in each copy one path
is made frequency-independent by 1 uF from the node behind its
capacitor to ground. What the path shows beyond its flat value at each
end of the band, and its drop from the bottom to the top, come from the
difference between that copy and the design. One copy lets the next stage
track, to show what it would add. The routes are flat capacitors
(spice/routes.sp) and drop by nothing.

The following table gives the drop of each path from the bottom of the
band to its top at tt, on the design before and after the change below.

==========  ==================================================  ==========  =========
terminal    path                                                before      after
==========  ==================================================  ==========  =========
X           Cs through its input plate and S_I                  59.7 fF     0.20 fF
X           Cf through its far-plate switch to VCM              70.0 fF     2.19 fF
X           Cf2 through its far-plate switch to VCM             46.8 fF     2.39 fF
output      CMFB pair B sense capacitors through their switch   98.7 fF     3.31 fF
output      next stage through its gate, were it tracking       50.1 fF     57.8 fF
X           routes (6 fF), flat capacitors                      0 fF        0 fF
output      routes (20 fF), flat capacitors                     0 fF        0 fF
X           whole terminal, bottom to top                       257.1 to    103.1 to
                                                                85.4 fF     99.6 fF
output      whole terminal, bottom to top                       291.6 to    207.8 to
                                                                192.1 fF    203.7 fF
==========  ==================================================  ==========  =========

Before the change the next stage tracked through the CLK fall, so its
drop counted in the design's figures; after it, it is disconnected then
and its copy only shows what it would add. What X loses over the band
after the change (3.6 fF) is within the sum of its paths (4.8 fF); the
OTA gate, the junctions and the routes add nothing that moves.

doc/block_runs.rst, section 11, gives the same drops at ss_cold and
ff_hot after the change: at most 4.7 fF for every path that stays
connected, and 400 fF at ff_hot for a next stage were it tracking.

On the extracted network the design before the change read X at
500.9 fF at the bottom of the band at tt and 241.3 fF at its top,
against 360.5 fF and 244.3 fF on the output: +39.0 % at worst
(``signoff sim signoff/network.toml balance --corner tt``).

The change
----------

A capacitor C behind a switch of on-resistance R, with a parasitic C_p
at the node between them, shows about C_p + 1 / (w^2 R^2 C) at angular
frequency w while w R C_p < 1, and C_p at higher frequencies. The path
is hidden when the second term is small at the bottom of the band. So
every such switch became weak rather than strong: a switch strong enough
to put the corner above the band would need tens of ohms.

- S_I, from 0.5 um / 0.5 um NMOS with a 1 um / 0.5 um PMOS to
  0.15 um / 4 um for both. Its R_on is 89 to 673 kOhm over the supply and
  the corners (``make ron``): Cs (6.07 pF) then shows under 1 fF beyond
  its flat value at 22.8 MHz, and still settles to 0.01 % in 38 us of
  the 250 us reset phase at ss_cold.
- The far-plate switches of Cf and Cf2 to VCM, from 0.15 um / 1 um NMOS
  with a 0.3 um / 1 um PMOS to 0.15 um / 8 um for both: 177 kOhm to
  1.25 MOhm.
- The CMFB's pair B sense switches, which connect its 0.3 pF to the
  outputs in the reset phase, from the minimum gate to the same
  0.15 um / 8 um gate. The common-mode loop holds: pm_cm 89.3 deg at
  ff_hot to 111.8 deg at ss_cold against 55 deg, and every other loop row
  is met (``signoff sim signoff/dalia.toml loop --corner
  tt,ss_cold,ff_hot``, network and OTA extracted).
- The next stage tracks only from 5 us after the CLK fall to the CLK
  rise, so it is disconnected when S_R opens. Every bench's testbed has
  that timing, and the README and the datasheet state it as a
  requirement on the user's next stage.

S_R, its half-width dummy of the same length on P1, and C_bo as the
only hard-wired balance are unchanged. The drawn network takes the new
sizes from the schematic, which makes its row of switches 17.4 um longer
(the cell is 186.3 um by 167.2 um), and stays clean in DRC and LVS
(``signoff run signoff/network.toml --only drc,lvs``).

Results
-------

The following table gives the worst imbalance over the band, X against
the output, on the extracted network (``signoff sim signoff/network.toml
balance --corner tt,ss_cold,ff_hot``), with C_bo as it was (9.9 um) and
re-centred (10 um).

=========  ==================  ==================  ============  ============
corner     X, bottom to top    output, C_bo 10 um  C_bo 9.9 um   C_bo 10 um
=========  ==================  ==================  ============  ============
tt         263.8 to 257.4 fF   264.9 to 258.2 fF   +1.43 %       -0.48 %
ss_cold    256.3 to 254.3 fF   278.2 to 272.4 fF   -6.52 %       -7.87 %
ff_hot     269.1 to 258.7 fF   251.4 to 243.2 fF   +8.51 %       +7.04 %
=========  ==================  ==================  ============  ============

The row (+-10 %) is met at every corner with the first change, so no
further attempt was needed for it. The aim of +-5 % is not reached at
ss_cold and ff_hot. Over the band each terminal now moves by at most
4 %, and the spread between corners comes from C_bo, a MIM capacitor
that follows the cap corner (up at ss_cold with wcs, down at ff_hot with
bcs), while X is mostly the OTA gate, wiring and bottom-plate
capacitance, which does not. Capacitance on the output that tracks
what X holds, such as more of it as wiring plates or a MOS gate in
place of part of C_bo, would narrow the spread; it is not drawn.

Benches that the weak switches broke
------------------------------------

- The model bench read Cs from the input pins as the imaginary part of
  the admittance between 1 kHz and 20 kHz. Behind the weak S_I that
  reading fell with frequency (2.4 % apart at tt, extracted), and the
  bench stopped. Cs is now read from the imaginary part of the
  impedance, which is exact for a capacitor behind a series resistance
  with a shunt capacitance between them (tests/test_model.py checks it on
  6 pF behind 5 MOhm), and every capacitance read of the bench runs from
  100 Hz to 2 kHz, where S_I still holds the plates it closes (C_X at
  sampling was 2.1 % apart over the old window).
- The noise bench's reading of C_X between 100 Hz and 1 kHz, with S_R
  open and the OTA running open loop, rose towards 100 Hz as 1/f^2: 5.9 %
  apart at tt on the extracted network. The OTA's gain multiplies the
  coupling of X to the outputs until well above its open-loop pole. The
  bench now holds both outputs with 1 F for its capacitance reads only,
  as the model bench does; C_X reads 6.91 pF at tt and the noise row is
  met at every corner (``signoff sim signoff/dalia.toml noise``,
  extracted: 67.2 uV at tt, 60.6 uV at ss_cold, 75.5 uV at ff_hot).
- The model bench's charge run stopped on 'unknown subckt' because its
  list of schematic blocks lacked the route subcircuit that dalia now
  places. The list has it, and a test holds it to dalia's includes.

