Benches with the next stage holding
===================================

The next stage holds whenever S_R opens, so in several benches its 1 pF
sampling capacitor is cut off from the output at the start or for a
whole run. Each failure that this caused is below.

The balance bench builds the amplifier with its phases held (static_amp
in benches/fixture.sp) so that its .ac runs see the routes and every
block as dalia places them, and drives a clock generator at each edge
setting beside it to read the P1B rise.

Operating point with the next stage holding
-------------------------------------------

With HOLD high the next stage's sampling gate is off, and the 1 pF
sampling capacitor was left without a DC path: the operating point of
static_amp failed. The fixture now has a 1 GH inductor across each next
stage's gate (ldcsp, ldcsn), as across the reset and input switches: a
short at DC and open above 1 Hz, so the .ac runs at the band's
frequencies see the gate as it is.

Transient with the held amplifier
---------------------------------

The transient that measures the P1B rise failed at its first step when
the deck also held the amplifier, whose operating point ngspice then
solved together with the clock generators'. The transient now starts
with ``uic``: the clock generators start in reset from their nodesets and
settle long before the CLK fall at 200 ns, and the held amplifier is left
to the .ac runs, which solve their own operating point.

Testbeds that start with the sampler holding
--------------------------------------------

Once the next stage tracked only from 5 us after the CLK fall, every
testbed started with it holding, and its capacitor again had no DC path
at the operating point. ngspice reported that gmin and source stepping
failed and went on from a state in which the electrode coupling
capacitors held about 50 mV of differential input, so the amp bench read
inputs of one sign only and its post-processing stopped ('a range needs
frames with inputs of both signs'), and the charge run read the summing
nodes at 0.30 V instead of near VCM. Each testbed now sets the sampling
capacitors by .ic (near VCM, or at 0 V where the supply ramps from 0),
as it already set CMC and the outputs: ``signoff sim signoff/dalia.toml
amp --corner tt`` then reads a frame error of 0.072 % and the charge run
the summing nodes at 0.611 V.

Inductors of 1 GH in the noise bench
------------------------------------

With the next stage holding in the held amplifier, the noise bench's
reading of C_X on the schematic at tt moved by 218 % between 100 Hz and
1 kHz (402 % once the weak switches of doc/notes/balance-band.rst were
in), against the 1 % it allows, and the bench stopped. The fixture's
DC paths were 1 GH inductors, which were not open enough in that window.
They are now 1e15 H: still shorts at DC, and the schematic reading is
flat again (C_X 6.76 pF, C_X / Cs 1.115 at tt).


The model bench's transistor frames
-----------------------------------

The model bench wrote its transistor deck as a Python string, and that
copy kept the next stage's older timing: it held for 100 us from each
CLK rise and tracked through the CLK fall, with no .ic on the sampling
capacitors. Its gain at range 40 was therefore read with the sampler
connected when S_R opened, unlike every testbed. The deck is now a plain
file, benches/block/model_transistor.sp, with the amp bench's timing and
.ic.
The first run with the plain deck, on the amplifier with every leaf cell
drawn (``signoff sim signoff/dalia.toml model --corner tt``), reads a
transistor gain of 39.942 at range 40 and a model gain of 39.944
(+0.005 %), against +0.0009 % before. The timing and the drawn cells were
not run apart.
