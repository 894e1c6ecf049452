Controller through the stock flow
=================================

The controller dalia_ctrl is placed and routed by the stock OpenROAD
flow (ORFS) on ihp-sg13g2 with the configuration in flow/dalia_ctrl.
Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND =
slang). The flow repairs timing at two corners, slow (1.08 V, 125 C) and
fast (1.32 V, -40 C), from the kit's Liberty, with a hold margin of
0.1 ns. The core is 60 um square in a die of 95 um. The clock tree has
leaf clusters of 8 and root buffers every 100 um, the routing tracks lie
on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) with
a global routing layer adjustment of 0.3, and the final fill uses filler
cells without decaps.

CLK is constrained at its real period of 500 us. The asynchronous inputs
rst_n and range_req have no input delay, so they are timed from the CLK
rise at the pins. The hold check of range_req is false, because its only
load is the first flop of the two-flop synchroniser. range must settle
by the CLK fall and valid by the next CLK rise.

Results
-------

``sh flow/run.sh`` runs the flow under its argument (build/flow by
default) and then reads the routed layout. Violations are the detailed
router's DRC markers and the antenna checker's nets, each from its
report and checked against the route log, plus every net of the final
database that has two or more pins and no wire, since ORFS reports no count of
unrouted nets. The slack is the worst setup or hold slack from OpenROAD
on the final database and SPEF (OpenRCX), with one corner loaded at a
time and a derate of 0.95 early and 1.05 late. The following table gives
the figures of ``signoff sim signoff/dalia.toml flow --corner tt`` on the
extracted layout, which took 61 s on two threads.

=====================  ==========  =========================================
Figure                 Value       Worst path
=====================  ==========  =========================================
violations             0
slack_slow_ns          0.3205      hold, request_meta to range
slack_fast_ns          0.1350      hold, request_meta to range
=====================  ==========  =========================================

Synthesis gives 17 cells (464 um2), seven of them flip-flops
(sg13g2_dfrbpq_1). The routed block holds 26 cells (543 um2), a
utilisation of 16 %. The following table lists what the flow added.

=====================  =====  ==============================================
Cells                  Count  Purpose
=====================  =====  ==============================================
sg13g2_buf_2           3      clock tree
sg13g2_inv_1           1      dummy load that balances the clock tree
sg13g2_buf_1           4      port buffers
sg13g2_dlygate4sd3_1   1      hold repair on rst_n, for the removal check
=====================  =====  ==============================================

Setup slack is about 250 us on range, the output with the shorter
budget, and the recovery checks of rst_n hold by about 500 us.

Traps met
---------

The first floorplans, with cores of 40 um and 50 um, stopped in the
power grid with PDN-0185. The platform's TopMetal1 stripes
start 13.6 um into the core, and pdngen would not fit them. The 60 um
core takes them.

In a clean run the detailed router's DRC report and the antenna report
are empty files. An empty report is taken as zero only where the route
log's last count (DRT-0199 and ANT-0002) is zero too, and a report that
disagrees with its log stops the script.
