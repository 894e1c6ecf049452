* ---------------------------------------------------------------------------
* network.sp   CDS input and feedback network with range latch
* ---------------------------------------------------------------------------
* Cu is a 10 um x 10 um cap_cmim (152 fF with its perimeter). The arrays
* of several units are in cap_arrays.sp.
* Junction areas of every MOS: computed by the kit model (as=ad=0).
* The top plate (PLUS) of each capacitor is on the summing node.

.subckt network INP INN XP XN OUTP OUTN VCM RANGE P1 P1B P1D P1DB P2 P2B VDD VSS

* ---------------------------------------------------------------------------
* Input switches S_I and sampling capacitors Cs = 40 Cu
* ---------------------------------------------------------------------------
* The capacitor of INP sits on XN and that of INN on XP, so the gain is
* positive with OUTP - OUTN = A (XP - XN).
xsin    INP   P1D   AP    VSS sg13_lv_nmos w=0.5u  l=0.5u  $ R_on <= 3 MOhm at ss_cold into 6 pF
xsip    INP   P1DB  AP    VDD sg13_lv_pmos w=1u    l=0.5u  $ twice the NMOS for mid-supply balance
xcsn    XN   AP  cs_array                               $ Cs, 40 Cu, 6.07 pF
xsinn   INN   P1D   AN    VSS sg13_lv_nmos w=0.5u  l=0.5u  $ as xsin
xsinp   INN   P1DB  AN    VDD sg13_lv_pmos w=1u    l=0.5u  $ as xsip
xcsp    XP   AN  cs_array                                 $ as xcsn

* ---------------------------------------------------------------------------
* Input-plate short S_S
* ---------------------------------------------------------------------------
xssn    AP    P2    AN    VSS sg13_lv_nmos w=1u    l=0.5u  $ R_on <= 0.3 MOhm, settles 3 pF in 1 us
xssp    AP    P2B   AN    VDD sg13_lv_pmos w=2u    l=0.5u  $ twice the NMOS

* ---------------------------------------------------------------------------
* Reset switches S_R and half-width dummies D_R
* ---------------------------------------------------------------------------
* S_R ties each summing node to the opposite output. Both of its terminals
* see the same hard-wired capacitance when it opens, so its channel charge
* splits evenly; the dummy, W/2 at the same L and shorted onto X, takes the
* half that lands on X when P1B rises.
xsrn    XN    P1    OUTP  VSS sg13_lv_nmos w=1u    l=2u    $ L >= 2 um; R_on 18 kOhm at tt, 42 kOhm at ss_cold; small gate against leakage at 70 C
xdrn    XN    P1B   XN    VSS sg13_lv_nmos w=0.5u  l=2u    $ dummy: half width, same length
xsrp    XP    P1    OUTN  VSS sg13_lv_nmos w=1u    l=2u   $ as xsrn
xdrp    XP    P1B   XP    VSS sg13_lv_nmos w=0.5u  l=2u   $ as xdrn

* ---------------------------------------------------------------------------
* Balance capacitors C_bal, hard-wired to VSS
* ---------------------------------------------------------------------------
* At the P1 fall the output carries the next stage (1.00 pF, tracking),
* wiring (14 fF) and the OTA and switch drains (about 15 fF): 1.03 pF.
* X carries C_bal (0.91 pF), the OTA gate (84 fF), wiring (20 fF) and the
* switch junctions (about 5 fF): 1.02 pF.
xcbn    XN   VSS cbal_array                             $ C_bal, 6 Cu
xcbp    XP   VSS cbal_array                               $ as xcbn

* ---------------------------------------------------------------------------
* Feedback capacitors Cf = 1 Cu with far-plate switches S_F
* ---------------------------------------------------------------------------
xcfn    XN   FN  cap_cmim  w=10u l=10u                  $ Cf, 1 Cu
xcfp    XP   FP  cap_cmim  w=10u l=10u                    $ as xcfn
xsfvn1  FN    P1D   VCM   VSS sg13_lv_nmos w=0.5u  l=0.5u  $ far plate to VCM in reset
xsfvp1  FN    P1DB  VCM   VDD sg13_lv_pmos w=1u    l=0.5u  $ twice the NMOS
xsfon1  FN    P2    OUTP  VSS sg13_lv_nmos w=0.5u  l=0.5u  $ far plate to the output in amplify
xsfop1  FN    P2B   OUTP  VDD sg13_lv_pmos w=1u    l=0.5u  $ twice the NMOS
xsfvn2  FP    P1D   VCM   VSS sg13_lv_nmos w=0.5u  l=0.5u  $ as xsfvn1
xsfvp2  FP    P1DB  VCM   VDD sg13_lv_pmos w=1u    l=0.5u  $ as xsfvp1
xsfon2  FP    P2    OUTN  VSS sg13_lv_nmos w=0.5u  l=0.5u  $ as xsfon1
xsfop2  FP    P2B   OUTN  VDD sg13_lv_pmos w=1u    l=0.5u  $ as xsfop1

* ---------------------------------------------------------------------------
* Range capacitors Cf2 = 3 Cu with switches S_G
* ---------------------------------------------------------------------------
xcgn    XN   GN  cf2_array                              $ Cf2, 3 Cu
xcgp    XP   GP  cf2_array                                $ as xcgn
xsgvn1  GN    GV    VCM   VSS sg13_lv_nmos w=0.5u  l=0.5u  $ to VCM unless amplifying at range 10
xsgvp1  GN    GVB   VCM   VDD sg13_lv_pmos w=1u    l=0.5u  $ twice the NMOS
xsgon1  GN    GO    OUTP  VSS sg13_lv_nmos w=0.5u  l=0.5u  $ to the output in amplify at range 10
xsgop1  GN    GOB   OUTP  VDD sg13_lv_pmos w=1u    l=0.5u  $ twice the NMOS
xsgvn2  GP    GV    VCM   VSS sg13_lv_nmos w=0.5u  l=0.5u  $ as xsgvn1
xsgvp2  GP    GVB   VCM   VDD sg13_lv_pmos w=1u    l=0.5u  $ as xsgvp1
xsgon2  GP    GO    OUTN  VSS sg13_lv_nmos w=0.5u  l=0.5u  $ as xsgon1
xsgop2  GP    GOB   OUTN  VDD sg13_lv_pmos w=1u    l=0.5u  $ as xsgop1

* ---------------------------------------------------------------------------
* RANGE latch, transparent while P1D is high
* ---------------------------------------------------------------------------
* Minimum-length logic: the long devices of this kit leak 20 times more.
xrin    RB    RANGE VSS   VSS sg13_lv_nmos w=0.15u l=0.13u $ pin input inverter
xrip    RB    RANGE VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u  $ twice the NMOS for a mid-supply threshold
xltn    RB    P1D   LD    VSS sg13_lv_nmos w=0.15u l=0.13u $ input gate, open while P1D is high
xltp    RB    P1DB  LD    VDD sg13_lv_pmos w=0.3u  l=0.13u  $ twice the NMOS
xl1n    RL    LD    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u $ RL is the latched RANGE
xl1p    RL    LD    VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u  $ twice the NMOS
xl2n    RLB   RL    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum logic
xl2p    RLB   RL    VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u  $ twice the NMOS
xlfn    RLB   P1DB  LD    VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper gate, closed while P1D is low
xlfp    RLB   P1D   LD    VDD sg13_lv_pmos w=0.3u  l=0.13u  $ twice the NMOS

* ---------------------------------------------------------------------------
* Cf2 gating: GO = P2 and RL, GV = P1D or not RL
* ---------------------------------------------------------------------------
* RL moves only while P1D is high, when GO is low and GV is high, so the
* two S_G gates never overlap and never glitch.
xgan1   GOB   P2    GOM   VSS sg13_lv_nmos w=0.15u l=0.13u $ NAND(P2, RL)
xgan2   GOM   RL    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum logic
xgap1   GOB   P2    VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u  $ minimum logic
xgap2   GOB   RL    VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u  $ minimum logic
xgon    GO    GOB   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum logic
xgop    GO    GOB   VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u  $ twice the NMOS
xgvn1   GVB   P1D   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u $ NOR(P1D, RLB)
xgvn2   GVB   RLB   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum logic
xgvp1   GVM   P1D   VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u  $ minimum logic
xgvp2   GVB   RLB   GVM   VDD sg13_lv_pmos w=0.3u  l=0.13u  $ minimum logic
xgvin   GV    GVB   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum logic
xgvip   GV    GVB   VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u  $ twice the NMOS

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Metal2 at 0.2 fF/um over the route lengths estimated for each net, and
* the Metal5 bottom plates of Cs at 6 aF/um2 to the substrate.
cwxn    XN   VSS  20f                                   $ 100 um, shielded
cwxp    XP   VSS  20f
cwan    AP   VSS  30f                                   $ Cs bottom plate and 30 um
cwap    AN   VSS  30f
cwfn    FN   VSS  4f
cwfp    FP   VSS  4f
cwgn    GN   VSS  6f
cwgp    GP   VSS  6f
cwrb    RB   VSS  2f                                    $ latch and gating logic, 10 um each
cwld    LD   VSS  2f
cwrl    RL   VSS  2f
cwrlb   RLB  VSS  2f
cwgo    GO   VSS  2f
cwgob   GOB  VSS  2f
cwgv    GV   VSS  2f
cwgvb   GVB  VSS  2f

.ends network
