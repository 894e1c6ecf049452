Bias mirror accuracy
====================

The first bias mirrors were 30 to 70 % off their ratios, from narrow-width
effects between 0.4 um and 4 um devices and from uncascoded NMOS mirrors
at 0.8 V against 0.22 V on the reference. All mirror devices now use equal
finger widths (ng), and each NMOS mirror is cascoded from the IBIAS pin so
it sits at the reference's drain voltage.

A VCM tap at a third of the supply gave 0.62 to 0.74 V over the corners.
A quarter-supply tap with a narrower PMOS shift device gives 0.579 to
0.647 V, and 0.546 to 0.605 V while VCM sources 140 nA.
