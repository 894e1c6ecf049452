* The cells of bench amp
* ota, drawn by hand and extracted
.subckt ota INP INN OUTP OUTN CMC VBP VBPC VBT VDD VSS
.ends
