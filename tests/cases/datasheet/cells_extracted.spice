* The cells of bench amp
* ota, extracted by Magic
.subckt ota INP INN OUTP OUTN CMC VBP VBPC VBT VDD VSS
X0 VDD VBP boost_p VDD sg13_lv_pmos w=0.4u l=16u
.ends
* network, extracted by Magic
.subckt network INP INN XP XN OUTP OUTN VCM GO GOB GV GVB P1 P1B P1D P1DB P2 P2B VDD VSS
.ends
