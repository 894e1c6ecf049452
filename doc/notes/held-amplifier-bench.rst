Held amplifier in the balance bench
===================================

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
