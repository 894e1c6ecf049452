OTA gain limited by the NMOS cascode
====================================

A plain folded cascode reached only 67 dB, because the kit's long NMOS
devices give a gm ro of 30 to 60 even at L = 16 um. Each NMOS cascode gate
is now driven by a cascoded common-source booster (12.5 nA each), and the
gain at the centre of the swing is 90.5 dB at tt. VBNC now biases the
booster cascodes rather than the main cascodes.

At the top of the swing the gain first fell to 57 dB: the VBPC generator
gave the PMOS sources 0.32 V of drain-source voltage and pushed the
cascodes into triode at 0.81 V. The VBPC shift device went from L = 40 um
to 12 um, which leaves about 0.18 V.
