* ---------------------------------------------------------------------------
* network.sp   CDS input and feedback network
* ---------------------------------------------------------------------------
* Cu is a 10 um x 10 um cap_cmim (152 fF with its perimeter). The arrays
* of several units are in cap_arrays.sp.
* Junction areas of every MOS: computed by the kit model (as=ad=0).
* The top plate (PLUS) of each capacitor is on the summing node.

.subckt network INP INN XP XN OUTP OUTN VCM GO GOB GV GVB P1 P1B P1D P1DB P2 P2B VDD VSS

* ---------------------------------------------------------------------------
* Input switches S_I and sampling capacitors Cs = 40 Cu
* ---------------------------------------------------------------------------
* The capacitor of INP sits on XN and that of INN on XP, so the gain is
* positive with OUTP - OUTN = A (XP - XN).
xsin    INP   P1D   AP    VSS sg13_lv_nmos w=0.15u l=4u    $ weak: its R_on (89 kOhm or more at the three corners) hides Cs from X over the turn-off band of S_R
xsip    INP   P1DB  AP    VDD sg13_lv_pmos w=0.15u l=4u    $ as the NMOS; together at most 0.68 MOhm at ss_cold, so Cs settles to 0.01 % in 40 us
xcsn    XN   AP  cs_array                               $ Cs, 40 Cu, 6.07 pF
xsinn   INN   P1D   AN    VSS sg13_lv_nmos w=0.15u l=4u    $ as xsin
xsinp   INN   P1DB  AN    VDD sg13_lv_pmos w=0.15u l=4u    $ as xsip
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
* half that lands on X when P1 falls. The pair is PMOS because the dummy is
* on through the amplify phase, and a PMOS gate tunnels about fifteen times
* less into X at 70 C than an NMOS one.
xsrn    XN    P1B   OUTP  VDD sg13_lv_pmos w=0.8u  l=1u    $ R_on 150 kOhm at ss_cold and its VCM, that of the NMOS it replaced
xdrn    XN    P1    XN    VDD sg13_lv_pmos w=0.4u  l=1u    $ dummy: half width, same length
xsrp    XP    P1B   OUTN  VDD sg13_lv_pmos w=0.8u  l=1u    $ as xsrn
xdrp    XP    P1    XP    VDD sg13_lv_pmos w=0.4u  l=1u    $ as xdrn

* ---------------------------------------------------------------------------
* Output balance capacitors C_bo, hard-wired to VSS
* ---------------------------------------------------------------------------
* Over the turn-off band of S_R only hard-wired capacitance counts: every
* capacitor behind a switch (Cs behind S_I, Cf and Cf2 behind their
* far-plate switches to VCM, the CMFB's pair B behind its sense switches)
* has its R C corner below the band, and the next stage is disconnected
* then. C_bo brings the output up to what X carries (the OTA gate, the Cs
* top plates in series with their input plates, wiring and junctions). In the
* layout each output also spreads into metal plates over VSS under its C_bo
* (about 50 fF), which do not follow the cap corner as C_bo does, so C_bo
* is sized together with them.
xcbon   OUTP  VSS cap_cmim  w=10.25u l=10.25u        $ C_bo, centred by the balance bench with the drawn routes
xcbop   OUTN  VSS cap_cmim  w=10.25u l=10.25u        $ as xcbon

* ---------------------------------------------------------------------------
* Feedback capacitors Cf = 1 Cu with far-plate switches S_F
* ---------------------------------------------------------------------------
xcfn    XN   FN  cap_cmim  w=10u l=10u                  $ Cf, 1 Cu
xcfp    XP   FP  cap_cmim  w=10u l=10u                    $ as xcfn
xsfvn1  FN    P1D   VCM   VSS sg13_lv_nmos w=0.15u l=8u     $ far plate to VCM in reset; 8 um long, so its R_on (0.17 MOhm or more at the three corners) keeps Cf's corner below the turn-off band of S_R
xsfvp1  FN    P1DB  VCM   VDD sg13_lv_pmos w=0.15u l=8u     $ as the NMOS; at most 1.3 MOhm at ss_cold, 1 us into Cf2
xsfon1  FN    P2    OUTP  VSS sg13_lv_nmos w=0.15u l=0.13u  $ far plate to the output in amplify; minimum gate area, since gate tunnelling at 70 C loads the output
xsfop1  FN    P2B   OUTP  VDD sg13_lv_pmos w=0.3u  l=0.13u  $ twice the NMOS
xsfvn2  FP    P1D   VCM   VSS sg13_lv_nmos w=0.15u l=8u     $ as xsfvn1
xsfvp2  FP    P1DB  VCM   VDD sg13_lv_pmos w=0.15u l=8u     $ as xsfvp1
xsfon2  FP    P2    OUTN  VSS sg13_lv_nmos w=0.15u l=0.13u  $ as xsfon1
xsfop2  FP    P2B   OUTN  VDD sg13_lv_pmos w=0.3u  l=0.13u  $ as xsfop1

* ---------------------------------------------------------------------------
* Range capacitors Cf2 = 3 Cu with switches S_G
* ---------------------------------------------------------------------------
xcgn    XN   GN  cf2_array                              $ Cf2, 3 Cu
xcgp    XP   GP  cf2_array                                $ as xcgn
xsgvn1  GN    GV    VCM   VSS sg13_lv_nmos w=0.15u l=8u     $ to VCM unless amplifying at range 10; as xsfvn1, so Cf2's corner stays below the band
xsgvp1  GN    GVB   VCM   VDD sg13_lv_pmos w=0.15u l=8u     $ as the NMOS
xsgon1  GN    GO    OUTP  VSS sg13_lv_nmos w=0.15u l=0.13u  $ to the output in amplify at range 10
xsgop1  GN    GOB   OUTP  VDD sg13_lv_pmos w=0.3u  l=0.13u  $ twice the NMOS
xsgvn2  GP    GV    VCM   VSS sg13_lv_nmos w=0.15u l=8u     $ as xsgvn1
xsgvp2  GP    GVB   VCM   VDD sg13_lv_pmos w=0.15u l=8u     $ as xsgvp1
xsgon2  GP    GO    OUTN  VSS sg13_lv_nmos w=0.15u l=0.13u  $ as xsgon1
xsgop2  GP    GOB   OUTN  VDD sg13_lv_pmos w=0.3u  l=0.13u  $ as xsgop1

.ends network
