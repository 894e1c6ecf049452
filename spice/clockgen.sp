* ---------------------------------------------------------------------------
* clockgen.sp   non-overlapping reset and amplify phases
* ---------------------------------------------------------------------------

.subckt clockgen CLK EDGE P1 P1B P1D P1DB P2 P2B VDD VSS

* junction areas: computed by the kit model (as=ad=0)

* EDGE is static. High, the P1B rise that opens the reset switch takes its
* nominal time; low, it takes about five times as long. Every hold-off
* stage senses a phase output rather than its gate drive, so a slow edge
* delays the next event instead of eating the gap.

* ---------------------------------------------------------------------------
* CLK input
* ---------------------------------------------------------------------------
xclkin_n    clock_bar  CLK        VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; pin stage, small crowbar on the 5 ns edge
xclkin_p    clock_bar  CLK        VDD        VDD  sg13_lv_pmos  w=0.6u       l=0.5u   ; 2x NMOS for a mid-rail threshold
xclkbuf_n   clock_buf  clock_bar  VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; logic size
xclkbuf_p   clock_buf  clock_bar  VDD        VDD  sg13_lv_pmos  w=0.6u       l=0.5u   ; logic size

* ---------------------------------------------------------------------------
* reset enable, CLK high and P2 held off
* ---------------------------------------------------------------------------
xrsten_pa   reset_mid  clock_bar  VDD        VDD  sg13_lv_pmos  w=0.6u       l=0.5u   ; series pair, same drive as the inverters
xrsten_pb   reset_en   p2_held    reset_mid  VDD  sg13_lv_pmos  w=0.6u       l=0.5u   ; series pair, same drive as the inverters
xrsten_na   reset_en   clock_bar  VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; logic size
xrsten_nb   reset_en   p2_held    VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; logic size

* ---------------------------------------------------------------------------
* edge-rate input
* ---------------------------------------------------------------------------
xedgein_n   edge_bar   EDGE       VSS        VSS  sg13_lv_nmos w=0.3u       l=0.5u   ; logic size
xedgein_p   edge_bar   EDGE       VDD        VDD  sg13_lv_pmos w=0.6u       l=0.5u   ; logic size

* ---------------------------------------------------------------------------
* P1B driver, the edge that opens the reset switch
* ---------------------------------------------------------------------------
* Five equal pull-up legs, four of them behind the EDGE enable, so the slow
* setting keeps the shape of the nominal edge at a fifth of its drive.
xp1b_n      P1B        reset_en   VSS        VSS  sg13_lv_nmos w=0.3u       l=0.25u  ; P1B fall closes the reset switch, not critical
xp1b_leg0   P1B        reset_en   VDD        VDD  sg13_lv_pmos w=0.15u      l=1u     ; always-on leg, the slow edge alone
xp1b_leg1   P1B        reset_en   p1b_fast   VDD  sg13_lv_pmos w=0.15u      l=1u     ; as xp1b_leg0, enabled by EDGE
xp1b_leg2   P1B        reset_en   p1b_fast   VDD  sg13_lv_pmos w=0.15u      l=1u     ; as xp1b_leg1
xp1b_leg3   P1B        reset_en   p1b_fast   VDD  sg13_lv_pmos w=0.15u      l=1u     ; as xp1b_leg1
xp1b_leg4   P1B        reset_en   p1b_fast   VDD  sg13_lv_pmos w=0.15u      l=1u     ; as xp1b_leg1
xp1b_en     p1b_fast   edge_bar   VDD        VDD  sg13_lv_pmos w=2u         l=0.13u  ; enable, a small share of the legs' resistance

* P1 follows P1B, so the dummy turns on only once the reset switch has let
* go of its channel, at either edge setting.
xp1_n       P1         P1B        VSS        VSS  sg13_lv_nmos w=0.3u       l=0.25u  ; P1 fall a few ns into the dummies
xp1_p       P1         P1B        VDD        VDD  sg13_lv_pmos w=0.6u       l=0.25u  ; P1 rise not critical

* ---------------------------------------------------------------------------
* P1D, rises with P1 and falls one delay after it
* ---------------------------------------------------------------------------
xp1dly_pu   p1_ramp    P1         VDD        VDD  sg13_lv_pmos  w=0.15u      l=20u    ; starved pull-up sets the P1 to P1D gap
xp1dly_pd   p1_ramp    P1         VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; resets the ramp quickly
xp1dly_c    VSS        p1_ramp    VSS        VSS  sg13_lv_nmos  w=2u         l=2u     ; ramp capacitor, about 50 fF
xp1hld_n    p1_held    p1_ramp    VSS        VSS  sg13_lv_nmos  w=0.15u      l=1u     ; long, limits crowbar on the slow ramp
xp1hld_p    p1_held    p1_ramp    VDD        VDD  sg13_lv_pmos  w=0.3u       l=1u     ; long, limits crowbar on the slow ramp

xp1den_pa   p1d_mid    reset_en   VDD        VDD  sg13_lv_pmos  w=0.6u       l=0.5u   ; series pair, same drive as the inverters
xp1den_pb   p1d_gate   p1_held    p1d_mid    VDD  sg13_lv_pmos  w=0.6u       l=0.5u   ; series pair, same drive as the inverters
xp1den_na   p1d_gate   reset_en   VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; logic size
xp1den_nb   p1d_gate   p1_held    VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; logic size

xp1d_n      P1D        p1d_gate   VSS        VSS  sg13_lv_nmos  w=0.5u       l=0.25u  ; about 3 ns into 310 fF
xp1d_p      P1D        p1d_gate   VDD        VDD  sg13_lv_pmos  w=1u         l=0.25u  ; about 4 ns into 310 fF
xp1db_n     P1DB       P1D        VSS        VSS  sg13_lv_nmos  w=0.5u       l=0.25u  ; about 3 ns into 310 fF
xp1db_p     P1DB       P1D        VDD        VDD  sg13_lv_pmos  w=1u         l=0.25u  ; about 4 ns into 310 fF

* ---------------------------------------------------------------------------
* P2 enable, CLK low and P1D held off
* ---------------------------------------------------------------------------
xp1ddly_pu  p1d_ramp   P1D        VDD        VDD  sg13_lv_pmos  w=0.15u      l=20u    ; starved pull-up sets the P1D to P2 gap
xp1ddly_pd  p1d_ramp   P1D        VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; resets the ramp quickly
xp1ddly_c   VSS        p1d_ramp   VSS        VSS  sg13_lv_nmos  w=2u         l=2u     ; ramp capacitor, about 50 fF
xp1dhld_n   p1d_held   p1d_ramp   VSS        VSS  sg13_lv_nmos  w=0.15u      l=1u     ; long, limits crowbar on the slow ramp
xp1dhld_p   p1d_held   p1d_ramp   VDD        VDD  sg13_lv_pmos  w=0.3u       l=1u     ; long, limits crowbar on the slow ramp

xp2en_pa    p2_mid     clock_buf  VDD        VDD  sg13_lv_pmos  w=0.6u       l=0.5u   ; series pair, same drive as the inverters
xp2en_pb    p2_en      p1d_held   p2_mid     VDD  sg13_lv_pmos  w=0.6u       l=0.5u   ; series pair, same drive as the inverters
xp2en_na    p2_en      clock_buf  VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; logic size
xp2en_nb    p2_en      p1d_held   VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; logic size

* ---------------------------------------------------------------------------
* P2 and P2B drivers
* ---------------------------------------------------------------------------
xp2pre_n    p2_gate    p2_en      VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; logic size
xp2pre_p    p2_gate    p2_en      VDD        VDD  sg13_lv_pmos  w=0.6u       l=0.5u   ; logic size
xp2_n       P2         p2_gate    VSS        VSS  sg13_lv_nmos  w=0.5u       l=0.25u  ; about 3 ns into 310 fF
xp2_p       P2         p2_gate    VDD        VDD  sg13_lv_pmos  w=1u         l=0.25u  ; about 4 ns into 310 fF
xp2b_n      P2B        P2         VSS        VSS  sg13_lv_nmos  w=0.5u       l=0.25u  ; about 3 ns into 310 fF
xp2b_p      P2B        P2         VDD        VDD  sg13_lv_pmos  w=1u         l=0.25u  ; about 4 ns into 310 fF

* ---------------------------------------------------------------------------
* P2 hold-off for the next reset
* ---------------------------------------------------------------------------
xp2dly_pu   p2_ramp    P2         VDD        VDD  sg13_lv_pmos  w=0.15u      l=20u    ; starved pull-up sets the P2 to P1 gap
xp2dly_pd   p2_ramp    P2         VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; resets the ramp quickly
xp2dly_c    VSS        p2_ramp    VSS        VSS  sg13_lv_nmos  w=2u         l=2u     ; ramp capacitor, about 50 fF
xp2hld_n    p2_held    p2_ramp    VSS        VSS  sg13_lv_nmos  w=0.15u      l=1u     ; long, limits crowbar on the slow ramp
xp2hld_p    p2_held    p2_ramp    VDD        VDD  sg13_lv_pmos  w=0.3u       l=1u     ; long, limits crowbar on the slow ramp

.ends clockgen
