* ---------------------------------------------------------------------------
* dalia.sp   top cell of the CDS amplifier
* ---------------------------------------------------------------------------
* RANGE low is gain 40, RANGE high gain 10. fall slows the driver edge
* that opens the reset switch (1 is nominal).

.include ota.sp
.include cmfb.sp
.include cap_arrays.sp
.include network.sp
.include rangectl.sp
.include clockgen.sp
.include bias.sp

.subckt dalia INP INN OUTP OUTN VCM CLK RANGE IBIAS VDD VSS params: fall=1

xclock  CLK P1 P1B P1D P1DB P2 P2B VDD VSS clockgen fall={fall}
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
