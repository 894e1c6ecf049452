* ---------------------------------------------------------------------------
* clockgen.sp   non-overlapping reset and amplify phases
* ---------------------------------------------------------------------------

.subckt clockgen CLK P1 P1B P1D P1DB P2 P2B VDD VSS fall=1

* junction areas: computed by the kit model (as=ad=0)

* Every hold-off stage senses a phase output rather than its gate drive, so a
* slow P1 edge (fall=4) delays the next event instead of eating the gap.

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
* P1 and P1B drivers
* ---------------------------------------------------------------------------
xp1pre_n    p1_gate    reset_en   VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.5u   ; logic size
xp1pre_p    p1_gate    reset_en   VDD        VDD  sg13_lv_pmos  w=0.6u       l=0.5u   ; logic size
xp1_n       P1         p1_gate    VSS        VSS  sg13_lv_nmos  w={0.6u/fall} l=1u    ; P1 fall 2.8 ns at fall=1, 0.15u minimum width at fall=4
xp1_p       P1         p1_gate    VDD        VDD  sg13_lv_pmos  w=0.6u       l=0.25u  ; P1 rise about 3 ns, not critical

* P1B is driven from P1 itself, so its rise sits inside the P1 fall at every
* fall setting and the dummy takes the charge the reset switch lets go.
xp1b_n      P1B        P1         VSS        VSS  sg13_lv_nmos  w=0.3u       l=0.25u  ; P1B fall not critical
xp1b_p      P1B        P1         VDD        VDD  sg13_lv_pmos  w=0.6u       l=0.13u  ; P1B rise 1.5 ns into 80 fF, inside the P1 fall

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

* ---------------------------------------------------------------------------
* wire estimate, about 50 um of Metal2 at 0.2 fF/um
* ---------------------------------------------------------------------------
cwire_p1    P1    VSS  10f
cwire_p1b   P1B   VSS  10f
cwire_p1d   P1D   VSS  10f
cwire_p1db  P1DB  VSS  10f
cwire_p2    P2    VSS  10f
cwire_p2b   P2B   VSS  10f

.ends clockgen
