=================================================
Dalia dual-range CDS amplifier for ECG electrodes
=================================================

1. Design
=========

Dalia is a fully differential switched-capacitor amplifier with
correlated double sampling for ECG electrodes, on IHP SG13G2 at 1.2 V. It
samples at 2 kS/s with a gain of 40 or 10 V/V and draws 0.88 uW at
typical (power bench, every leaf cell extracted). Its offset is held
below 1 mV at gain 40 without trim.

Each 500 us frame has a reset phase and an amplify phase. In the reset
phase each summing node (XP, XN) is tied to the opposite output by the
reset switch S_R, so the OTA sits at unity gain with its offset on the
summing nodes while the sampling capacitors Cs (40 Cu, 6.0 pF) take the
input. In the amplify phase the input plates are shorted, and the
differential charge moves onto the feedback capacitor Cf (1 Cu), or Cf
and Cf2 (4 Cu) at range 10. The stored offset cancels.

S_R is the only switch that opens onto a summing node. Its two terminals
see equal hard-wired capacitance over the whole band that its turn-off
spans (C_bo, a capacitor on each output, balances what is wired to X),
so its channel charge splits evenly whatever the edge rate. Every
capacitor behind a switch on either terminal (Cs behind S_I, Cf and Cf2
behind their far-plate switches, the CMFB sense capacitors behind
theirs) sits behind a switch weak enough to keep its corner below the
band, and the next stage is disconnected then. A half-width dummy D_R of
the same length on the complementary phase absorbs the half that lands
on X. Figure 1 shows the capacitance of both terminals over the band on
the amplifier with every leaf cell extracted and the route loads of the
drawn top level at the three corners, and the charge that is left.

.. figure:: plots/technique.png

   Figure 1. Capacitance at each terminal of S_R over its turn-off band,
   from 1 / (2 pi t_r) of the P1B rise at fall 4 to 10 / (2 pi t_r) at
   fall 1, with the band's ends dotted (every leaf cell extracted with the
   drawn route loads, tt,
   ss_cold and ff_hot), and charge left on each summing node against the
   edge setting of the P1B driver (tt).

The cells are hand-written SPICE subcircuits in spice/ on sg13_lv_nmos,
sg13_lv_pmos and cap_cmim, and the controller is synthesisable
SystemVerilog. They are listed in the following table.

============  =============================================================
Cell          Function
============  =============================================================
dalia         top cell of the amplifier, drawn
ota           NMOS-input folded cascode in weak inversion, boosted NMOS
              cascodes, drawn
cmfb          switched-capacitor common-mode feedback, two sense pairs,
              drawn
network       Cs, Cf, Cf2, C_bo, switches and dummies, drawn
rangectl      RANGE latch, transparent while P1D is high, and Cf2 gating,
              drawn
clockgen      non-overlapping and delayed phases from CLK, drawn
bias          cascode mirror of IBIAS, VCM follower and decoupling, drawn
routes        wire loads between the cells, generated from the top
              level's extraction, for the benches built from blocks
dalia_ctrl    RANGE_REQ synchroniser and VALID, placed and routed
============  =============================================================

2. Pins
=======

The amplifier's pins are listed in the following table.

==========  =========  =====================================================
Pin         Direction  Function
==========  =========  =====================================================
INP, INN    input      electrode inputs, AC-coupled off chip, biased to VCM
                       through 10 MOhm on the board
OUTP, OUTN  output     differential output, valid at the CLK rise
VCM         output     common-mode level, 0.61 V at tt (0.57 V to 0.66 V
                       over the corners)
CLK         input      2 kHz, 50 % duty; high is the reset phase
EDGE        input      static edge rate of the P1B rise that opens S_R:
                       tied high in the product; low slows that edge
                       about five times, for characterisation
RANGE       input      0 for gain 40, 1 for gain 10; latched in each reset
IBIAS       input      50 nA bias current into the pin
VDD, VSS    supply     1.08 V to 1.32 V
==========  =========  =====================================================

The controller's ports are listed in the following table.

=========  =========  =====================================================
Port       Direction  Function
=========  =========  =====================================================
clk        input      the amplifier's CLK
rst_n      input      asynchronous reset, active low
range_req  input      asynchronous range request, 0 for gain 40
range      output     to RANGE; follows range_req through two flip-flops
                      on the CLK rise
valid      output     high when the frame that starts at this CLK rise
                      gives a valid sample
=========  =========  =====================================================

3. Operation and timing
=======================

CLK is high in the reset phase and low in the amplify phase. The phases
follow in the order of the following table. The gaps are those of the
clock generator at fall 1 (``make clock``, schematic): 70.5 to 73.2 ns at
tt, 85.2 to 89.6 ns at ss_cold and 68.7 to 70.8 ns at ff_hot.

====  ====================  =================================================
Edge  Event                 Effect
====  ====================  =================================================
1     CLK falls, P1B rises  S_R opens; P1 then falls and D_R takes its
                            charge; the input is sampled
2     P1D falls             S_I and the Cf far-plate switches open; the RANGE
                            latch closes
3     P2 rises              amplify: Cf (and Cf2 at range 10) onto the
                            outputs, input plates shorted
4     CLK rises, P2 falls   the next stage has taken the output
5     P1 and P1D rise       reset: far plates to VCM; the RANGE latch opens
====  ====================  =================================================

RANGE is latched while P1D is high, so a RANGE edge anywhere in a frame
acts from the next reset. dalia_ctrl moves RANGE only at a CLK rise,
exactly two rises after a change of RANGE_REQ, and holds VALID low in the
frame at whose start RANGE changed and in the eight frames after reset.
The receiver samples VALID with the output at the CLK rise that ends the
frame. A reset released within a flip-flop's recovery time of a CLK rise
may start the count of eight frames at that rise or at the next one.

Figure 2 shows RANGE_REQ moved in mid-reset, mid-amplify, 1 us before
and 2 us after a CLK rise, and 1 us after and before a CLK fall, with
the whole circuit on transistors and dalia_ctrl in Icarus through
d_cosim. Figure 3 shows the controller around the model over the 245
frames of its testbench.

.. figure:: plots/range_change_transistors.png

   Figure 2. Range changes on transistors at tt (cosim bench, every leaf
   cell extracted).

.. figure:: plots/range_change_model.png

   Figure 3. Range changes on the model (controller testbench, 245
   frames, model with its noise off).

4. Results
==========

The following table gives every row of the specification at tt (1.2 V,
27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C), with the worst
corner named. The extracted column comes from ``signoff run
signoff/dalia.toml``: the whole-circuit benches (amp, offset, settle,
startup, power, cosim) run on the flat extraction of the drawn top level
(Magic, capacitance only), and the loop and noise benches on the
extracted leaves with the route loads taken from it.
The schematic column comes from ``signoff sim
signoff/dalia.toml BENCH --schematic``; it was made before the weak
switches and the next-stage timing of the balance step
(doc/notes/balance-band.rst) and has not been rerun since. The extracted
column is from the CI run on a fresh clone that the README records. The
model column comes from the
model bench and the controller's testbench, and the flow rows from the
routed layout of dalia_ctrl. Noise is an estimate from .noise plus kT/C, since ngspice
has no periodic noise analysis.

==============================  ===========  =====================  =====================  ==================  ===========
Row                             Limit        Schematic              Extracted              Model               Run
==============================  ===========  =====================  =====================  ==================  ===========
Frame error, both ranges        <= 2 %       0.16 % ff_hot          0.31 % ff_hot                              amp
Gain, range 40                  39.2 - 40.8  39.86 ff_hot           39.74 ff_hot           39.73 ff_hot        amp, model
Gain, range 10                  9.8 - 10.2   9.991 ff_hot           9.982 ff_hot                               amp
Offset, gain 40, 3 sigma        <= 1000 uV   60.1 uV ff_hot         38.0 uV ff_hot                             offset
Offset, stretch                 <= 300 uV    60.1 uV ff_hot         38.0 uV ff_hot                             offset
Settling, range 40 / 10         <= 0.1 %     0.008 / 0.001 %        0.004 / 0.0003 %                           settle
Phase margin, differential      >= 60 deg    87.5 deg               89.6 deg                                   loop
Phase margin, common mode       >= 55 deg    89.2 deg ff_hot        89.3 deg ff_hot                            loop
Start-up common-mode error      <= 20 mV     6.9 mV ff_hot          1.8 mV ff_hot                              startup
Noise at gain 40, estimate      <= 120 uV    83.9 uV ff_hot         75.5 uV ff_hot                             noise
Power at tt                     <= 1.5 uW    0.88 uW                0.88 uW                                    power
Model gain against transistors  +-0.5 %                             -0.010 % tt                                model
THD, 40 Hz, 0.8 Vpp, stretch    <= -60 dB                                                  -86.7 dB ss_cold    model
Frame error with dalia_ctrl     <= 2 %                              0.31 % ff_hot                              cosim
VALID and RANGE errors          0                                   0                                          cosim
Controller testbench failures   0                                                          0                   logic
Unknown outputs after reset     0                                                          0                   logic
Flow violations                 0                                   0                                          flow
Slack, slow / fast, 5 % derate  >= 0 ns                             0.32 / 0.14 ns                             flow
==============================  ===========  =====================  =====================  ==================  ===========

The plots are made by scripts/datasheet_plots.py (``make datasheet``)
from the runs of the last ``make signoff`` and from two sweeps of its own
(the balance over the band at three corners and the charge run), each
named in its title.
Figure 4 gives the gain and the frame error of each range at each corner,
figure 5 the settling of the amplify phase and figure 6 the loop gain.

.. figure:: plots/gain_error.png

   Figure 4. Gain and frame error per range (amp bench, extracted).

.. figure:: plots/settling.png

   Figure 5. Output error against its final value in the amplify phase
   (settle bench, tt, extracted).

.. figure:: plots/loop.png

   Figure 6. Differential loop gain and phase at range 40, range 10 and
   in reset (loop bench, tt, extracted). The notch near 13 Hz at range 40
   is the bench's own: its 1 GH DC path across S_R resonates there with
   Cf.

The noise estimate sums the reset-phase term, taken coherently as one
.noise output, the amplify-phase OTA noise and kT/C. Figure 7 gives its
terms at each corner.

.. figure:: plots/noise.png

   Figure 7. Terms of the noise estimate (noise bench, extracted).

5. Model
========

The real-number model (model/dalia_model.sv, Icarus Verilog) works frame
by frame on the charge of the summing nodes. It takes its parameters at
each corner from block runs on the netlist in use: the OTA gain against
output swing and its unity-gain frequency from the OTA run, whose secant
gain agrees with the in-loop gain within 0.04 dB; Cs, Cf, Cf2, the
capacitance and conductance of X and the coupling to the outputs from a
capacitance run of the extracted network; the charge left by S_R and D_R
from the charge run at fall 1; and kT/C of the held charge. The following
table compares it with the transistors (the model bench of the CI run:
the transistor gain on the extracted top level, the capacitance run on
the extracted network with the route loads of the top level).

================================  ========  ========  ========
Figure                            tt        ss_cold   ff_hot
================================  ========  ========  ========
Gain at range 40, model           39.8173   39.8256   39.7332
Gain at range 40, transistors     39.8213   39.8295   39.7319
Gain error (%, limit +-0.5)       -0.0101   -0.0099   +0.0033
THD, model (dB, stretch -60)      -88.7     -86.7     -88.0
================================  ========  ========  ========

The model carries the conductance of X in the amplify phase, mostly the
gate tunnelling of D_R and the OTA input at ff_hot. THD is that of the
OTA gain's fall towards the swing edge, from a record of 500,000 frames
with the model's noise on.

6. Corners and crossings
========================

The specification's corners are listed in the following table.

=========  =======  ======  =====  ===================
Corner     Process  Supply  Temp   Passives and HBT
=========  =======  ======  =====  ===================
tt         tt       1.2 V   27 C   typical
ss_cold    ss       1.08 V  0 C    wcs
ff_hot     ff       1.32 V  70 C   bcs
=========  =======  ======  =====  ===================

The crossings that the ranges allow are run by ``make crossings``
(benches/crossings.toml, on the extracted top level) outside CI: ss at
1.08 V and 70 C (ss_hot_low), ff at 1.08 V and 70 C (ff_hot_low), ff at
1.32 V and 0 C with wcs passives (ff_cold_wcs) and ss at 1.08 V and 0 C
with bcs passives (ss_cold_bcs). The following table gives the main
figures there.

===============================  ==========  ==========  ===========  ===========
Figure                           ss_hot_low  ff_hot_low  ff_cold_wcs  ss_cold_bcs
===============================  ==========  ==========  ===========  ===========
Frame error (%)                  0.25        0.32        0.20         0.22
Gain, range 40                   39.780      39.717      39.828       39.805
Gain, range 10                   9.987       9.982       9.989        9.988
Phase margin, worst (deg)        90.2        89.7        89.7         90.8
Noise estimate (uV)              68.2        75.4        61.7         66.0
Frame error with dalia_ctrl (%)  0.25        0.33        0.20         0.22
Model gain error (%)             -0.003      +0.004      -0.004       -0.013
THD on the model (dB)            -76.8       -78.7       -90.7        -86.4
===============================  ==========  ==========  ===========  ===========

Every binding row is met at every crossing (``make crossings``, on the
extracted top level). The OTA holds at least 78.7 dB over VCM +- 0.2 V at
each of them, and the THD row is worst at ss_hot_low (-76.8 dB), where
the 40 Hz sine reaches VCM + 0.2 V. The P1B rise at EDGE high on the
drawn loads reads at most 2.68 ns (ss_hot_low), within the 3 ns of the
clock generator's own row.

7. Mismatch
===========

The offset at gain 40 is judged as the absolute mean plus three sigma of
20 fixed-seed mismatch samples at tt and at ff_hot, each at fall 1 (EDGE
high) and at fall 4 (EDGE low). The edge that the offset row sweeps is
the rise of P1B, which opens the PMOS reset switch: 1.78 ns against
8.69 ns at tt with the whole amplifier's load and the routes of the
phases (``signoff run signoff/clockgen.toml``, extracted). Figure 8
gives the samples.

.. figure:: plots/offset.png

   Figure 8. Input-referred offset at gain 40 over 20 mismatch samples
   (offset bench, extracted).

At tt the offset is 27.5 uV and at ff_hot 38.0 uV, within 0.2 uV between
the two settings (offset bench on the extracted top level, CI run). With
no mismatch it reads under 0.6 uV at tt, ss_cold and ff_hot at both
settings (offset_nominal). At ss_cold it was 20.3 uV over mismatch with
the network and the OTA extracted (``signoff sim signoff/dalia.toml
offset --corner ss_cold --samples 20 --at fall=1,4``), which was not
rerun on the top level. The budget by mechanism at ff_hot
(doc/notes/offset-budget.rst) was made before the balance step: 49.9 uV
from leakage into the summing nodes and 22.7 uV from the charge split.

8. Next stage
=============

The next stage tracks each output only from 5 us after the CLK fall to
the CLK rise, where it samples, and holds otherwise, so it is
disconnected when S_R opens shortly after the CLK fall. This is a
requirement on the user's next stage, and every bench's 1 pF sampler
keeps it. The balance at S_R counts only capacitance hard-wired to each
terminal over the turn-off band, from 1 / (2 pi t_r) at fall 4 to
10 / (2 pi t_r) at fall 1, where t_r is the P1B rise time with the
whole load on the phases: 18.3 to 894 MHz at tt, 14.8 to 762 MHz at
ss_cold and 19.4 to 944 MHz at ff_hot (``signoff run
signoff/network.toml`` in the CI run, every leaf extracted with the
drawn route loads). A sampler that tracked through the CLK
fall would add 58 fF to the output at the bottom of the band at tt and
almost nothing at its top (``make balance-paths``, schematic), which
upsets the balance. Its switch must be of minimum gate area (0.15 um /
0.13 um NMOS with a 0.3 um PMOS), because gate tunnelling at 70 C loads
the output and lowers the OTA gain. The output settles the sampler's
held charge within the amplify phase (settling rows).

9. Layout
=========

The six leaf cells are drawn in Magic from the kit's device generators
by one short script each, and a seventh script places them in the top
cell dalia and draws the routes between them. Each cell passes the kit's
DRC and LVS and its own rows in a configuration of its own
(``signoff run signoff/CELL.toml``, the top level in
signoff/dalia_top.toml), as the following table shows, with the figures
of the CI run that the README records.

========  ================  ===============================================  ====================
Cell      Size              Row                                              Extracted
========  ================  ===============================================  ====================
dalia     341 um x 167 um   frame error on the extracted top level, <= 2 %   0.31 % ff_hot
dalia                       offset with no mismatch, +-50 uV                 -0.56 uV ss_cold
network   187 um x 167 um   X against output over the band, +-10 %           -7.54 % to +7.55 %
ota       46 um x 87 um     lowest gain over VCM +- 0.2 V, >= 78 dB          83.4 dB ff_hot
cmfb      76 um x 63 um     output common mode against VCM, <= 10 mV         7.04 mV ff_hot
clockgen  57 um x 15 um     shortest non-overlap gap, >= 20 ns               77.6 ns ff_hot
clockgen                    P1B rise at EDGE high, <= 3 ns                   2.09 ns ss_cold
clockgen                    P1B rise, EDGE low over EDGE high, >= 4          4.86 ff_hot
bias      79 um x 46 um     VCM sourcing 140 nA, 0.52 to 0.70 V              0.532 to 0.616 V
rangectl  16 um x 21 um     errors after a RANGE edge in amplify, 0          0
========  ================  ===============================================  ====================

The capacitor array is common-centroid in a ring of dummy units, with
both Cs interleaved about the centre. S_R and D_R are PMOS and sit side
by side in a tapped n-well with mirrored connections, and X is
shielded. The OTA's input pair is common-centroid with end dummies, and
its two halves are mirrored. The CMFB's sense pairs are mirrored about
the cell's axis, with their capacitors as units of Cu in a ring of
dummies. The bias mirrors are interdigitated with end dummies. The clock
generator's five P1B pull-up legs stand side by side between two
dummies, and its three hold-off stages are drawn alike.

.. figure:: layout_network.png

   Figure 9. Network layout.

.. figure:: layout_ota.png

   Figure 10. OTA layout.

.. figure:: layout_cmfb.png

   Figure 11. CMFB layout.

.. figure:: layout_clockgen.png

   Figure 12. Clock generator layout.

.. figure:: layout_bias.png

   Figure 13. Bias layout.

.. figure:: layout_rangectl.png

   Figure 14. Range latch layout.

The top level is 340.6 um by 167.2 um. The OTA and the CMFB sit on the
amplifier's axis right of the network's switch band, the clock generator
below the band, the range latch above it and the bias below the OTA. XP
and XN run mirrored on TopMetal2 over a grounded TopMetal1 shield, and a
phase that crosses an output sheet does so at a right angle over a
grounded Metal3 strip. Magic writes its LEF abstract, a block with every
layer under obstruction but its pins, which the following table lists in
the top cell's own coordinates, the network's origin.

======  ======  ==========================  =======================
Pin     Layer   Centre (um)                 Size (um)
======  ======  ==========================  =======================
INP     Metal5  74.99, 10.10                1.0 x 1.0
INN     Metal5  74.99, -10.10               1.0 x 1.0
OUTP    Metal4  205.00, 10.00               1.0 x 1.0
OUTN    Metal4  205.00, -10.00              1.0 x 1.0
VCM     Metal5  187.00, -27.30              53.8 x 0.3
CLK     Metal4  123.20, -42.48              0.6 x 0.6
EDGE    Metal4  122.60, -44.90              0.6 x 0.6
RANGE   Metal4  112.00, 37.50               0.6 x 0.6
IBIAS   Metal4  133.00, -66.48              0.6 x 0.6
VDD     Metal5  169.85, 21.00               90.3 x 0.8
VSS     Metal5  158.80, 19.60               96.2 x 0.8
======  ======  ==========================  =======================

.. figure:: layout_dalia.png

   Figure 15. Top-level layout.

dalia_ctrl is placed and routed by the stock OpenROAD flow for
ihp-sg13g2 (``sh flow/run.sh``, the flow bench). It holds 26 cells in 543 um2, seven of
them flip-flops, and has no routing, DRC or antenna violation.
