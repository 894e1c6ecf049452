* ---------------------------------------------------------------------------
* bias.sp   cascode bias mirror and VCM driver
* ---------------------------------------------------------------------------

.subckt bias IBIAS VBP VBPC VBN VBNC VBT VCM VDD VSS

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
xbpc_d   VBPC     VBPC     bpc_mid  VDD  sg13_lv_pmos w=1.6u l=4u   ; OTA PMOS cascode density
xbpc_x   bpc_mid  VBPC     VDD      VDD  sg13_lv_pmos w=0.15u l=12u ; 1/30 of the diode W/L, sets the OTA source Vsd near 0.18 V

* ---------------------------------------------------------------------------
* VBP: cascoded PMOS diode
* ---------------------------------------------------------------------------
xbp_nc   VBP      IBIAS    bp_sink  VSS  sg13_lv_nmos w=0.8u l=2u   ; density of xref_top
xbp_n    bp_sink  VBN      VSS      VSS  sg13_lv_nmos w=0.4u l=8u   ; 25 nA
xbp_c    VBP      VBPC     bp_mid   VDD  sg13_lv_pmos w=1.6u l=4u   ; OTA PMOS cascode density
xbp      bp_mid   VBP      VDD      VDD  sg13_lv_pmos w=0.4u l=8u   ; OTA source density at 25 nA

* ---------------------------------------------------------------------------
* VBNC: NMOS low-voltage cascode level
* ---------------------------------------------------------------------------
xbnc_p   bnc_src  VBP      VDD      VDD  sg13_lv_pmos w=0.4u l=8u   ; 25 nA
xbnc_c   VBNC     VBPC     bnc_src  VDD  sg13_lv_pmos w=1.6u l=4u   ; cascode
xbnc_d   VBNC     VBNC     bnc_mid  VSS  sg13_lv_nmos w=0.8u l=2u   ; OTA booster cascode density
xbnc_x   bnc_mid  VBNC     VSS      VSS  sg13_lv_nmos w=0.15u l=20u ; 1/50 of the diode W/L, sets the booster Vds to about 5 UT

* ---------------------------------------------------------------------------
* VBT: tail diode
* ---------------------------------------------------------------------------
xbt_p    bt_src   VBP      VDD      VDD  sg13_lv_pmos w=0.4u l=8u   ; 25 nA
xbt_c    VBT      VBPC     bt_src   VDD  sg13_lv_pmos w=1.6u l=4u   ; cascode
xbt      VBT      VBT      VSS      VSS  sg13_lv_nmos w=0.4u l=8u   ; OTA tail density at 25 nA

* ---------------------------------------------------------------------------
* VCM: supply quarter, shifted up by a PMOS and down by an NMOS follower
* ---------------------------------------------------------------------------
* The two follower thresholds move together over the corners, so the shift
* holds while the supply quarter follows the supply. Each divider PMOS sits
* in its own well so the four drops are equal.
xdiv_4    quart3   quart3   VDD      VDD     sg13_lv_pmos w=0.15u l=20u       ; a few nA
xdiv_3    quart2   quart2   quart3   quart3  sg13_lv_pmos w=0.15u l=20u       ; equal to xdiv_4
xdiv_2    quart1   quart1   quart2   quart2  sg13_lv_pmos w=0.15u l=20u       ; equal to xdiv_4
xdiv_1    VSS      VSS      quart1   quart1  sg13_lv_pmos w=0.15u l=20u       ; equal to xdiv_4

xshift_b  shift    VBP      VDD      VDD     sg13_lv_pmos w=0.4u  l=8u        ; 25 nA, no room for a cascode
xshift    VSS      quart1   shift    shift   sg13_lv_pmos w=0.24u l=8u        ; low W/L for a large Vsg, sets VCM
xfollow   VDD      shift    VCM      VSS     sg13_lv_nmos w=10u   l=1u        ; weak inversion, the 140 nA load costs about 40 mV
xfollow_c VCM      IBIAS    vcm_sink VSS     sg13_lv_nmos w=1.6u  l=2u  ng=2  ; density of xref_top
xfollow_b vcm_sink VBN      VSS      VSS     sg13_lv_nmos w=0.8u  l=8u  ng=2  ; 50 nA

xdecap    VCM      VSS      cap_cmim w=37.4u l=37.4u                          ; 2.1 pF

.ends bias
