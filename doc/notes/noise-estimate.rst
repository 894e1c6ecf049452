Noise estimate above the limit
==============================

The first noise bench estimated 169 uV rms at tt against the 120 uV row.
Most of the excess was in the method, which added in power two terms that
carry the same OTA noise. The bench now takes the noise held when the
reset switch S_R opens as one .noise output, and the estimate meets the
row at tt, ss_cold and ff_hot. Every figure in this note is an estimate
from .noise plus kT/C, because ngspice has no periodic noise analysis and
its devices are silent in transient.

1. Noise held when S_R opens
----------------------------

When P1 falls, S_R opens and each summing node is left floating until the
end of the amplify phase. The charge held on XN is::

    Q_XN = C_X v(XN) - Cs v(AP)

where C_X is the whole capacitance of XN to AC ground with Cs included,
and the far plates of Cf and Cf2 are taken as held at VCM. In the amplify
phase S_S ties AP to AN, the OTA holds XN at virtual ground and the far
plate of Cf moves to OUTP, so a noise charge dQ_XN moves OUTP by
-dQ_XN/Cf. Divided by the gain Cs/Cf, the XN side gives
v(AP) - (C_X/Cs) v(XN) at the input. The Cs of AP sits on XN and that of
AN on XP, so the differential sample is::

    v_n = v(AP,AN) + (C_X/Cs) v(XP,XN)

with every voltage taken at the moment S_R opens. The bench forms v_n
with two noiseless VCVS and integrates it in one .noise run with the
switches held as in reset.

The two parts of v_n are strongly correlated. Above the corner of S_I and
the electrode (near 2 MHz), the OTA noise that moves X moves the plate
through Cs as well and leaves the held charge as it was. Only the noise
current through S_R and the OTA gate changes that charge. Each part alone
reads over 300 uV at tt, and their sum reads 68 uV (section 5). Added in
power, as in the first bench, the OTA noise was counted twice.

S_I opens after S_R, when P1D falls. The noise that it then leaves on the
plates changes only the plate charges, which S_S shares between AP and AN
in the amplify phase, so it never reaches the differential output and
adds no term of its own.

2. Amplify term
---------------

The amplify term is the differential output noise in the amplify phase at
gain 40, divided by 40. The next stage takes it at the end of the amplify
phase, a sample apart from the one held when S_R opens, so the two terms
add in power. Every band runs from 100 Hz to 1 GHz, because the double
sampling at 2 kS/s removes the noise below 100 Hz.

3. Capacitances measured in the bench
-------------------------------------

The bench reads C_X and Cs itself, with the phases as just after the P1
fall (S_R open, its dummy on, S_I and the far-plate switches closed). A
differential .ac current into XP and XN gives
C_X = 2 Im(1/v(XP,XN))/(2 pi f), and a differential drive of the
electrodes, with X floating, gives C_X/Cs = -v(AP,AN)/v(XP,XN). Both are
averaged from 1 kHz to 20 kHz, where S_I and S_F hold the plates and the
1 GH DC paths of the fixture are open. Over that band both vary by less
than 0.06 % at the three corners, and the bench stops with an error if
either varies by more than 1 % or if C_X/Cs reads below 1. An extracted
network therefore changes C_X and Cs with no edit of the bench.

Note that C_X here is the whole capacitance of X, which the held charge
counts whatever the time constant of each path. It is not the capacitance
at the turn-off time scale of S_R that sets the charge balance. With
C_bal removed, C_X/Cs reads 1.11, against the 7.69/6.06 = 1.27 that the
first bench typed.

4. Known answer on a switch and capacitor island
------------------------------------------------

The block deck benches/block/noise_island.sp applies the same
measurement and the same .noise sum to two islands crossed like the
network, with no OTA. Each island has S_R (NMOS, 1 um / 2 um) from X to
an ideal hold level, Cs (cap_cmim, 20 um x 20 um) from X to the plate,
14.14 um x 14.14 um from X to ground, 10 um x 10 um from the plate to
ground, and S_I (NMOS, 0.5 um / 0.5 um) from the plate to an ideal input
level. In thermal equilibrium the charge held on X has a variance of
k T C_X, so the expected sample is sqrt(2 k T C_X)/Cs with the measured
capacitances. The deck is run with
``scripts/ngspice_corner CORNER benches/block/noise_island.sp`` and exits
non-zero when the ratio leaves 0.9 to 1.1. The following table gives its
results.

=======  ========  ========  ==============  ============  =====
Corner   C_X       Cs        Simulated       kT/C          Ratio
=======  ========  ========  ==============  ============  =====
tt       0.906 pF  0.603 pF  144.5 uV        143.7 uV      1.006
ss_cold  0.996 pF  0.663 pF  131.6 uV        130.7 uV      1.007
ff_hot   0.816 pF  0.543 pF  162.7 uV        161.9 uV      1.005
=======  ========  ========  ==============  ============  =====

The check separates the methods. On the same island at tt, the two parts
added in power give 257.8 uV (1.79 times kT/C), and the sum with the sign
of the summing-node part reversed gives 2.33 times kT/C.

S_I in the island is an NMOS alone. The kit's PMOS model carries
fnto = 1.85, a channel thermal noise 1.85 times that of its conductance
even at zero V_DS. With the transmission gate of the network as S_I the
island reads 1.023, and with PMOS switches alone 1.369, close to the
square root of 1.85. The transmission gates of Dalia are simulated with
that excess, so their share of the estimate errs high.

5. Figures
----------

The following table gives the figures of
``signoff sim signoff/dalia.toml noise --corner CORNER`` at the time of
this run, with the OTA of that run. They are estimates. The plate and
summing-node parts alone are printed for comparison and are not added.

==================================  ========  ========  ========
Figure                              tt        ss_cold   ff_hot
==================================  ========  ========  ========
C_X (pF)                            6.757     7.414     6.100
Cs (pF)                             6.063     6.662     5.464
C_X/Cs                              1.114     1.113     1.116
Plate part alone (uV)               335.5     353.9     307.4
Summing-node part alone (uV)        373.9     393.6     343.2
Reset term (uV)                     68.1      65.5      72.1
Amplify term (uV)                   25.7      25.1      34.3
noise_uv, limit 120 (uV)            72.8      70.2      79.8
==================================  ========  ========  ========

At tt the OTA makes 65 % of the reset term's power: its PMOS sources
36 %, the input pair 16 % and the sinks 12 %. S_I makes 12 %, the
far-plate switches S_F and S_G 15 % and S_R 6 %. The kT/C of the held
charge alone, sqrt(2 k T C_X)/Cs, is 39 uV at tt, 35 uV at ss_cold and
44 uV at ff_hot. ngspice lists the noise of the kit's OSDI devices under
shifted names, and the entry of a device without a suffix does not hold
its total. The shares above sum the suffixed entries of each device,
which give the total within 0.5 %.

The far plates of Cf and Cf2 are taken as held. A run that added
(1/40) v(FN,FP) + (3/40) v(GN,GP) to the sum, with the ratios from the
unit counts, read 57.5 uV instead of 68.1 uV at tt, 53.1 uV instead of
65.5 uV at ss_cold and 64.0 uV instead of 72.1 uV at ff_hot, so leaving
them out errs high by 11 % to 19 %.

6. Earlier estimates, terms added in power
------------------------------------------

The first bench added three terms in power and estimated 169 uV rms at
tt, 162 uV at ss_cold and 189 uV at ff_hot. The terms at tt were 28 uV
from the amplify phase, 130 uV from the summing-node noise frozen by S_R
(referred by C_X/Cs) and 104 uV from the input plates frozen by S_I. The
plan budgeted 65 uV and 40 uV for the last two.

The summing-node term was read as the OTA's noise over the reset loop
bandwidth on C_X. The top PMOS sources run at twice the input pair's
current in weak inversion, so their noise current equals the input
pair's and the OTA's excess factor is well above the 2 of the plan; the
sinks and the boosters add more.

The plate term was larger than the kT/Cs of the plan. When S_I opens, S_R
has already opened, so each plate sees Cs in series with the rest of C_X
(1.6 pF) rather than Cs on a held summing node. By hand that is kT/C on
1.26 pF per plate, 81 uV differential at 27 C against 40 uV, but attempt
2 below showed that this was not all of it. Both terms also counted the
OTA noise that they share, so the estimate erred high.

Attempts:

1. The first design: 169 uV at tt, 189 uV at ff_hot.
2. A scratch copy with a unit capacitor of 20 um x 20 um for Cs, Cf and
   Cf2 (600 fF, four times the area; C_bal unchanged): 152 uV at tt, with
   the reset term at 113 uV and the plate term at 99 uV. Offset (129 uV at
   ff_hot) and settling held. Not adopted: the plate term hardly moved, so
   it was not set by kT/C on the plates as the hand estimate above
   assumed, and four times the area bought 10 %.
3. The reset terms summed as in section 1, on the circuit of that run
   (C_bal removed): 72.8 uV at tt and 79.8 uV at ff_hot (section 5).
   Adopted.

After attempt 2 the row was left in signoff/pending, and the next attempt
was to find the plate term's sources by device. Section 1 accounts for
what attempt 2 showed. The plate term was mostly the OTA noise seen
through Cs, which the summing-node term already held, and the noise that
S_I leaves on the plates does not reach the output.
