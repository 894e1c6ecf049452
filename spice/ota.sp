* ---------------------------------------------------------------------------
* ota.sp   folded-cascode OTA in weak inversion
* ---------------------------------------------------------------------------

.subckt ota INP INN OUTP OUTN CMC VBP VBPC VBT VDD VSS

* junction areas: computed by the kit model (as=ad=0)

* ---------------------------------------------------------------------------
* input pair and tail
* ---------------------------------------------------------------------------
xtail    tail     VBT      VSS      VSS  sg13_lv_nmos w=4u   l=8u ng=10  ; 250 nA at the sink density
xinp     fold_n   INP      tail     VSS  sg13_lv_nmos w=20u  l=2u        ; deep weak inversion for gm, L=2u for drain resistance at a moderate gate area
xinn     fold_p   INN      tail     VSS  sg13_lv_nmos w=20u  l=2u        ; matched to xinp

* ---------------------------------------------------------------------------
* PMOS sources and cascodes
* ---------------------------------------------------------------------------
xsrcp    fold_p   VBP      VDD      VDD  sg13_lv_pmos w=20u  l=8u ng=10  ; 250 nA in weak inversion, saturated at 0.13 V, long for output resistance
xsrcn    fold_n   VBP      VDD      VDD  sg13_lv_pmos w=20u  l=8u ng=10  ; matched to xsrcp
xpcasp   OUTP     VBPC     fold_p   VDD  sg13_lv_pmos w=32u  l=4u ng=5   ; 125 nA deep in weak inversion for gain with 0.16 V across it at the swing edge
xpcasn   OUTN     VBPC     fold_n   VDD  sg13_lv_pmos w=32u  l=4u ng=5   ; matched to xpcasp

* ---------------------------------------------------------------------------
* NMOS regulated cascodes and sinks
* ---------------------------------------------------------------------------
* The long NMOS devices of the kit reach a gm ro of only 30 to 60, so a
* plain cascode leaves the gain near 67 dB. Each cascode gate is driven by
* a common-source booster that holds the sink drain still. The booster has
* no cascode of its own: at ff_hot its output sits only 0.22 V above ground,
* where a cascode left the booster in triode.
xncasp   OUTP     boost_p  sink_p   VSS  sg13_lv_nmos w=4u   l=2u ng=5   ; 125 nA in weak inversion
xncasn   OUTN     boost_n  sink_n   VSS  sg13_lv_nmos w=4u   l=2u ng=5   ; matched to xncasp
xsinkp   sink_p   CMC      VSS      VSS  sg13_lv_nmos w=2u   l=8u ng=5   ; 125 nA when CMC equals VBN
xsinkn   sink_n   CMC      VSS      VSS  sg13_lv_nmos w=2u   l=8u ng=5   ; matched to xsinkp

xbampp   boost_p  sink_p   VSS      VSS  sg13_lv_nmos w=0.4u l=16u       ; booster input at a quarter of the sink density: sink drain 0.13 V at ff_hot, 0.27 V at ss_cold
xbampn   boost_n  sink_n   VSS      VSS  sg13_lv_nmos w=0.4u l=16u       ; matched to xbampp
xbloadp  boost_p  VBP      VDD      VDD  sg13_lv_pmos w=2u   l=16u       ; 12.5 nA booster load
xbloadn  boost_n  VBP      VDD      VDD  sg13_lv_pmos w=2u   l=16u       ; matched to xbloadp

.ends ota
