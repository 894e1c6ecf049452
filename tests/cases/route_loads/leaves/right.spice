* right, extracted by Magic
.subckt right P Q R OUT VDD VSS
X0 R P m VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 Q VSS 2f
Cw1 P VSS 8f
Cw2 P m 4f
Cw3 R VSS 1f
Cw4 OUT VSS 5f
Cw5 VSS m 1f
.ends right
