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

* ---------------------------------------------------------------------------
* Estimated wire loads between blocks
* ---------------------------------------------------------------------------
* Metal2 at 0.2 fF/um over estimated route lengths: outputs 50 um, VCM
* 200 um.
cwop    OUTP VSS 10f
cwon    OUTN VSS 10f
cwvcm   VCM  VSS 40f

.ends dalia
