* ---------------------------------------------------------------------------
* bias.sp   cascode bias mirror and VCM driver
* ---------------------------------------------------------------------------

.subckt bias IBIAS VBP VBPC VBN VBT VCM VDD VSS

* junction areas: computed by the kit model (as=ad=0)

* Every branch is fed from VBN and IBIAS, or from a branch fed from them, and
* both come straight from the pin current. No loop can rest at zero current,
* so no start-up device is needed. The NMOS mirrors here are cascoded from
* the pin itself, which holds each mirror at Vds = VBN like the reference.

* ---------------------------------------------------------------------------
* reference
* ---------------------------------------------------------------------------
xref_top IBIAS    IBIAS    VBN      VSS  sg13_lv_nmos w=1.6u l=2u ng=2   ; cascode level: the pin less one Vgs equals VBN
xref     VBN      VBN      VSS      VSS  sg13_lv_nmos w=0.8u l=8u ng=2   ; OTA sink density at 50 nA

* ---------------------------------------------------------------------------
* VBPC: PMOS low-voltage cascode level
* ---------------------------------------------------------------------------
xbpc_c   VBPC     IBIAS    bpc_sink VSS  sg13_lv_nmos w=0.8u l=2u   ; density of xref_top
xbpc_n   bpc_sink VBN      VSS      VSS  sg13_lv_nmos w=0.4u l=8u   ; 25 nA
xbpc_d   VBPC     VBPC     bpc_mid  VDD  sg13_lv_pmos w=6.4u l=4u   ; OTA PMOS cascode density
xbpc_x   bpc_mid  VBPC     VDD      VDD  sg13_lv_pmos w=2u l=30u    ; wide to track xbpc_d over process, OTA source Vsd 0.13 V at 70 C

* ---------------------------------------------------------------------------
* VBP: cascoded PMOS diode
* ---------------------------------------------------------------------------
xbp_nc   VBP      IBIAS    bp_sink  VSS  sg13_lv_nmos w=0.8u l=2u   ; density of xref_top
xbp_n    bp_sink  VBN      VSS      VSS  sg13_lv_nmos w=0.4u l=8u   ; 25 nA
xbp_c    VBP      VBPC     bp_mid   VDD  sg13_lv_pmos w=6.4u l=4u   ; OTA PMOS cascode density
xbp      bp_mid   VBP      VDD      VDD  sg13_lv_pmos w=2u   l=8u   ; OTA source density at 25 nA

* ---------------------------------------------------------------------------
* VBT: tail diode
* ---------------------------------------------------------------------------
xbt_p    bt_src   VBP      VDD      VDD  sg13_lv_pmos w=2u   l=8u   ; 25 nA
xbt_c    VBT      VBPC     bt_src   VDD  sg13_lv_pmos w=6.4u l=4u   ; cascode
xbt      VBT      VBT      VSS      VSS  sg13_lv_nmos w=0.4u l=8u   ; OTA tail density at 25 nA

* ---------------------------------------------------------------------------
* VCM: two fifths of the supply, shifted up by a PMOS and down by an NMOS
* ---------------------------------------------------------------------------
* The PMOS shift and the NMOS follower are sized for opposite temperature
* slopes, so VCM moves 23 mV from 0 C to 70 C at 1.08 V. Each divider PMOS
* sits in its own well so the five drops are equal. The divider must carry
* nA at ss_cold: one of 0.15 um / 20 um carried pA and the follower's kicks
* through the shift gate moved the tap by 0.3 V.
xdiv_5    fifth4   fifth4   VDD      VDD     sg13_lv_pmos w=0.5u  l=4u        ; a few nA, stiff against the shift gate
xdiv_4    fifth3   fifth3   fifth4   fifth4  sg13_lv_pmos w=0.5u  l=4u        ; equal to xdiv_5
xdiv_3    fifth2   fifth2   fifth3   fifth3  sg13_lv_pmos w=0.5u  l=4u        ; equal to xdiv_5
xdiv_2    fifth1   fifth1   fifth2   fifth2  sg13_lv_pmos w=0.5u  l=4u        ; equal to xdiv_5
xdiv_1    VSS      VSS      fifth1   fifth1  sg13_lv_pmos w=0.5u  l=4u        ; equal to xdiv_5

xshift_b  shift    VBP      VDD      VDD     sg13_lv_pmos w=2u    l=8u        ; 25 nA, no room for a cascode
xshift    VSS      fifth2   shift    shift   sg13_lv_pmos w=0.3u  l=2.4u      ; low W/L for a large Vsg, small gate against kicks
xfollow   VDD      shift    VCM      VSS     sg13_lv_nmos w=1.5u  l=1u        ; weak inversion, the 140 nA load costs about 40 mV
xfollow_c VCM      IBIAS    vcm_sink VSS     sg13_lv_nmos w=1.6u  l=2u  ng=2  ; density of xref_top
xfollow_b vcm_sink VBN      VSS      VSS     sg13_lv_nmos w=0.8u  l=8u  ng=2  ; 50 nA

xdecap    VCM      VSS      cap_cmim w=37.4u l=37.4u                          ; 2.1 pF

.ends bias
