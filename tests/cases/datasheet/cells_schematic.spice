* The cells of bench startup
* ota
.subckt ota INP INN OUTP OUTN CMC VBP VBPC VBT VDD VSS
.ends
* network
.subckt network INP INN XP XN OUTP OUTN VCM GO GOB GV GVB P1 P1B P1D P1DB P2 P2B VDD VSS
.ends
