Real-number model of the channel
================================

1. Equations
------------

The model (``model/dalia_model.sv``, Icarus Verilog with ``-g2012``) works
frame by frame on the differential input and output, with the charge on
the summing nodes taken as Q = Q(XP) - Q(XN). When CLK falls, S_R opens
and the model holds::

    Q = Cs vin + q_inject + Cs ktc_rms n

where n is a unit normal draw from ``$dist_normal`` with the seed of
``+seed``. RANGE is latched at the same edge. In the amplify phase the
charge on X is conserved::

    Cfb v + C_X x(v) = Q
    Cfb = Cf + c_couple            at range 40
    Cfb = Cf + Cf2 + c_couple      at range 10
    C_X = cx + c_ota

x(v) is the differential summing-node voltage that the OTA needs for an
output v, the integral of 1/A from zero to v. 1/A is a power series in the
output, so x(v) is exact and the secant gain between two outputs of
opposite sign equals the one that the OTA block run measures. The model
solves for v by Newton's method.

The output settles with one pole. The loop bandwidth is the feedback
factor times the OTA unity-gain frequency::

    tau = C_X / (2 pi Cfb f_unity)

X starts at Q/C_X with the output at its reset level and decays towards
its final value x_end. The conductance g_x of X to AC ground carries off a
charge over the amplify phase of length T (the time from the CLK fall to
the CLK rise)::

    dQ = g_x [ (Q/C_X - x_end) tau (1 - exp(-T/tau)) + x_end T ]

The settled output is solved again with Q - dQ, and the output at the CLK
rise is v (1 - exp(-T/tau)). It is held until the next CLK rise, as the
next stage holds it.

2. Parameters
-------------

The model reads ``+params=FILE``, one ``name value`` line each in SI units,
with ``#`` comment lines. Any other line or an unknown name stops the run.
``+seed=N`` seeds the noise, and ``+noise=0`` turns it off. The following
table lists the parameters, their defaults and where the bench takes them
at each corner.

============  ===========================  ================  ==========================================
Name          Meaning                      Default           Source in the model bench
============  ===========================  ================  ==========================================
cs            input pin to X, S_I closed   6.0 pF (40 Cu)    capacitance run, sample phases
cf            feedback capacitor           150 fF (1 Cu)     capacitance run, amplify at range 40
cf2           range capacitor              450 fF (3 Cu)     capacitance run, range 10 less range 40
c_couple      X to the outputs outside Cf  0                 capacitance run, S_R and S_F open
cx            network capacitance of X     6.6 pF (44 Cu)    capacitance run, amplify
c_ota         OTA input capacitance        0                 OTA run, outputs held, less cx
inv_gain_0-4  1/A = sum of c_k v^k         1e-6, 0, 0, 0, 0  OTA run, profile and secant
f_unity       OTA unity-gain frequency     400 kHz           OTA run, open loop with its loads
g_x           conductance of X             0                 OTA run, outputs held, Re(Y) at f -> 0
q_inject      charge left by S_R and D_R   0                 charge run, fall 1
temperature   for the default ktc_rms      27 C              corner
ktc_rms       kT/C at the input            from C_X at 27 C  sqrt(2 k T C_X) / Cs, C_X at the P1 fall
============  ===========================  ================  ==========================================

Capacitances are differential: each is the charge Q(XP) - Q(XN) per volt
of a differential drive, so paths common to both nodes (the output
coupling through the shorted input plates, for one) cancel as they do in
the circuit. The gain series is fitted by least squares to the profile of
the OTA run, with 2 S taken as the differential output for a swing S on
each output. Its constant term is then moved so that the integral of 1/A
over +-0.36 V equals the run's a_secant_db. ktc_rms is computed as in the
noise bench, from the whole capacitance of X when S_R opens. It is the
only noise in the model.

3. Model bench
--------------

``benches/model.py`` is the command bench ``model`` of signoff/dalia.toml
(``make model CORNER=...``). It writes its decks and logs into
$SIGNOFF_DIR, each including $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the
extracted network and OTA) and the other blocks as schematics. The runs
are listed in the following table.

==============  ======================================================================
Run             Content
==============  ======================================================================
ota             the circuit of the OTA block run, with 1 F output holds switched in
                after its sweeps for C_X, g_x and the coupling seen in the loop
network         the network alone with its phases held, each port driven in turn
charge          the circuit of the charge block run, fall 1 only
transistor      whole circuit, five frames at range 40 (0, +-9 mV, +-4.5 mV)
gain            the model on the transistor run's sampled inputs, noise off
thd             the model on 500000 frames of a 40 Hz sine for 0.8 V peak to peak
==============  ======================================================================

Both gains come from the fit of benches/frames.py over the last four
frames, since the first one settles the common mode after start-up. THD
(``scripts/thd.py``) takes harmonics 2 to 5 of the coherent record with no
window, and the bench prints the noise that falls in those bins as
thd_floor_db.

The charge run at fall 1 and 4 took 140 s at tt, which with the other runs
left no room in three minutes a corner. The bench therefore runs fall 1
only, and the model takes that charge. The charge at fall 4 is recorded
by the charge block run in the block runs note.

4. Model against the transistors
--------------------------------

The following table gives the figures of ``signoff sim
signoff/dalia.toml model --corner CORNER`` with the network and the OTA
extracted. The gains are from the model and from the extracted circuit,
and THD is from the model with its noise on (seed 1). The run time is
the wall time of one corner on one core, with two corners run at a time.

===================================  ========  ========  ========
Figure                               tt        ss_cold   ff_hot
===================================  ========  ========  ========
Gain at range 40, model              39.9127   39.9118   39.7849
Gain at range 40, transistors        39.9125   39.9115   39.7802
gain_error_pct (limit +-0.5)         +0.0006   +0.0006   +0.012
OTA secant, block run (dB)           86.37     85.86     81.49
OTA in-loop gain, transistors (dB)   86.34     85.83     81.53
Cs / (Cf + c_couple)                 40.006    40.003    40.007
C_X (pF)                             6.909     7.566     6.251
g_x (nS)                             0.072     0.009     0.579
thd_db (stretch limit -60)           -85.4     -81.1     -84.5
thd_floor_db                         -93.1     -93.9     -92.1
Run time (s)                         134       134       131
===================================  ========  ========  ========

The OTA block run agrees with the in-loop gain within 0.04 dB at every
corner, so the model takes the gain that the loop has (the design review,
finding R3-7). The capacitances are those of the extracted network in
use, read in its own run. With its noise off the model reads -87.2 dB of
THD at tt, -81.8 dB at ss_cold and -86.0 dB at ff_hot, nearly all of it
the 3rd harmonic from the fall of the OTA gain towards the swing edge.
The noise in the four harmonic bins lies 8 to 13 dB below the THD, which
it raises by 0.7 to 1.8 dB.

5. What moves the gain at ff_hot
--------------------------------

At ff_hot the transistor gain is 0.19 % below what finite gain and the
capacitor ratio give. A run of the transistor deck that saved X and the
outputs shows the charge on X, Cfb v + C_X x, falling by 0.17 to 0.20 %
of Cs vin in the amplify phase of each frame, most of it in the first
50 us, while X is still off its final value. The dummy
D_R, whose gate is at P1B (high) throughout the amplify phase, passes a
gate tunnelling current into X that moves with the voltage of X: the
network's conductance of X is 0.510 nS at ff_hot, and 0.0016 nS with P1B
held low. The OTA input adds 0.07 nS. With tau = 18.4 us, g_x tau / C_X
is 0.17 %, which with the x_end T term accounts for the loss. The leak
into X from the outputs through S_R is below 0.1 fA over +-0.2 V, and the
low-frequency conductance from the outputs to X is below 3e-14 S, so
neither counts.

The following table gives the model's gain error when one term at a time
is left out, on the parameter files of section 4.

==================================  ========  ========  ========
Model                               tt        ss_cold   ff_hot
==================================  ========  ========  ========
as extracted                        +0.001 %  +0.001 %  +0.012 %
g_x = 0                             +0.020 %  +0.002 %  +0.191 %
c_ota = 0                           +0.003 %  +0.003 %  +0.017 %
1/A flat at the secant              +0.011 %  +0.016 %  +0.023 %
Cs = 40 Cf, c_couple = 0            -0.016 %  -0.006 %  -0.008 %
==================================  ========  ========  ========

6. Limits
---------

The model holds no OTA offset, since the double sampling removes it. It
has no clipping, and its gain series is fitted only over outputs of
+-0.4 V. The capacitors are linear, and S_I and the electrode add no
distortion, so THD is that of the OTA gain alone. Its noise is the kT/C
of the held charge, not the OTA noise of the noise estimate.
