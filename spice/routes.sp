* ---------------------------------------------------------------------------
* routes.sp   estimated wire loads of the routes between cells
* ---------------------------------------------------------------------------
* Planned floor plan: the OTA right of the network beside its summing-node
* lines and S_R, the CMFB above the OTA, the clock generator and the range
* latch below the network's switch band, the bias left of the clock
* generator. Metal2 and Metal3 at 0.2 fF/um to VSS; X on Metal3 between
* grounded shields at 0.25 fF/um. Coupling between routes is not counted.
* Every value goes once the top level is drawn and extracted.

.subckt routes XP XN OUTP OUTN VCM CMC VBP VBPC VBN VBT P1 P1B P1D P1DB P2 P2B GO GOB GV GVB VSS

* summing nodes, network to the OTA inputs
cwxp    XP    VSS  6f        $ 25 um of Metal3, shielded
cwxn    XN    VSS  6f        $ as cwxp

* outputs, OTA to the network's C_bo side, the CMFB and the pin
cwoutp  OUTP  VSS  20f       $ 100 um of Metal2
cwoutn  OUTN  VSS  20f       $ as cwoutp

* VCM from the bias to the network, the CMFB and the pin
cwvcm   VCM   VSS  40f       $ 200 um of Metal2

* CMFB to the OTA
cwcmc   CMC   VSS  12f       $ 60 um of Metal2

* bias lines to the OTA and the CMFB
cwvbp   VBP   VSS  16f       $ 80 um of Metal2
cwvbpc  VBPC  VSS  16f       $ 80 um of Metal2
cwvbn   VBN   VSS  24f       $ 120 um of Metal2, to the CMFB too
cwvbt   VBT   VSS  16f       $ 80 um of Metal2

* reset phases, clock generator up to the network's risers
cwp1    P1    VSS  16f       $ 80 um of Metal2
cwp1b   P1B   VSS  16f       $ as cwp1

* delayed and amplify phases to the network, the range latch and the CMFB
cwp1d   P1D   VSS  50f       $ 250 um of Metal2
cwp1db  P1DB  VSS  50f       $ as cwp1d
cwp2    P2    VSS  50f       $ as cwp1d
cwp2b   P2B   VSS  50f       $ as cwp1d

* Cf2 gating, range latch to the network
cwgo    GO    VSS  6f        $ 30 um of Metal2
cwgob   GOB   VSS  6f        $ as cwgo
cwgv    GV    VSS  6f        $ as cwgo
cwgvb   GVB   VSS  6f        $ as cwgo

.ends routes
