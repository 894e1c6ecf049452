* ---------------------------------------------------------------------------
* rangectl.sp   RANGE latch and Cf2 switch gating
* ---------------------------------------------------------------------------
* Junction areas of every MOS: computed by the kit model (as=ad=0).

.subckt rangectl RANGE P1D P1DB P2 GO GOB GV GVB VDD VSS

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

.ends rangectl
