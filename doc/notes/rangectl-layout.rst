Range latch layout
==================

The range latch and the Cf2 gating are drawn by layout/rangectl.tcl in
eleven columns, each an NMOS under a PMOS. The gates meet in a channel of
Metal2 tracks between the two rows; the NMOS sources and drains reach a
channel below them and the PMOS ones a channel above. A net that appears
in more than one channel joins on a Metal3 riser between two columns. The
two transmission gates of the latch take a column each, and in the keeper
gate column the NMOS gate jogs one half pitch to the right, because its
track (P1DB) lies above the one of the PMOS gate (P1D). Nets and sizes are
read from spice/rangectl.sp, and the inner nets RB, LD, RL, RLB, GOM and
GVM are labelled, so the fixture's probe on LD reaches the extracted cell.

The cell is 16.2 um by 20.8 um (338 um2). It is clean in DRC, matches in
LVS and passes the LU.b and wide-line spacing scripts (the farthest N+
area lies 6.5 um from the substrate tie). The estimated wire loads of
2 fF on each inner net went with the drawing.

1. Well width
-------------

The generated PMOS carries its own n-well, which reached 15 nm past the
row's well at the left end, and the kit's deck reported an n-well strip
narrower than 1 um there (NBL.a). The row's well now starts 0.1 um further
left.

2. Hold through a RANGE edge
----------------------------

The cell's row (signoff/rangectl.toml, bench benches/block/range_latch.sp)
drives the phases from pulse sources behind 5 kOhm, about the
on-resistance of the clock generator's drivers, and RANGE through the
pin's 1 kOhm. It moves RANGE 125 us into every amplify phase of four
frames and counts the reads of GO and GV, 200 us and 249 us into the
phase, that differ from the range latched in the reset before, and every
glitch past a tenth of the supply after the edge. The following table
gives the figures of ``signoff run signoff/rangectl.toml`` on the
extracted cell.

=========  ============  ===================
corner     hold errors   largest glitch (uV)
=========  ============  ===================
tt         0             9.0
ss_cold    0             9.3
ff_hot     0             12.1
=========  ============  ===================

With the latch's input gate and keeper opened by P2 in place of P1D on a
copy of the schematic, the same bench at tt counts 10 errors and a glitch
of 1.2 V, so a latch that is transparent in the amplify phase fails the
row.
