Gain 40 low by 0.9 %
====================

The first network used one cap_cmim of 4000 um2 for Cs against one unit of
100 um2 for Cf. The kit's MIM carries a perimeter term (about 0.04 fF/um),
so the ratio came out 39.6 and the amp bench read a gain of 39.51. Cs, Cf2
and C_bal are now arrays of 10 um units (spice/cap_arrays.sp, written by
scripts/cap_arrays.py), so each ratio is a ratio of unit counts. The gain
at tt went to 39.86.
