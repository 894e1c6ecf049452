* ---------------------------------------------------------------------------
* dalia.sp   top cell of the CDS amplifier
* ---------------------------------------------------------------------------
* RANGE low is gain 40, RANGE high gain 10. EDGE high gives the nominal
* edge that opens the reset switch, EDGE low one about five times slower.

.include ota.sp
.include cmfb.sp
.include cap_arrays.sp
.include network.sp
.include rangectl.sp
.include clockgen.sp
.include bias.sp

.subckt dalia INP INN OUTP OUTN VCM CLK EDGE RANGE IBIAS VDD VSS

xclock  CLK EDGE P1 P1B P1D P1DB P2 P2B VDD VSS clockgen
xbias   IBIAS VBP VBPC VBN VBT VCM VDD VSS bias
xota    XP XN OUTP OUTN CMC VBP VBPC VBT VDD VSS ota
xcmfb   OUTP OUTN CMC VCM VBN P1D P1DB P2 P2B VDD VSS cmfb
xrange  RANGE P1D P1DB P2 GO GOB GV GVB VDD VSS rangectl
xnet    INP INN XP XN OUTP OUTN VCM GO GOB GV GVB P1 P1B P1D P1DB P2 P2B VDD VSS network

.ends dalia
