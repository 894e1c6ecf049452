* left, extracted by Magic
.subckt left IN OUT1 OUT2 VDD VSS
X0 OUT1 IN n1 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 OUT1 VSS 6f
Cw1 OUT1 n1 2f
Cw2 OUT1 OUT2 1f
Cw3 OUT2 VSS 4f
Cw4 IN VSS 9f
Cw5 VSS n1 3f
.ends left
