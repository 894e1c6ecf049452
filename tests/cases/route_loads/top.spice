* top, extracted by Magic
.subckt top IN OUT VDD VSS
X0 A IN xleft_n1 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X1 C B xright_m VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 A VSS 10f
Cw1 A B 3e-15
Cw2 A xleft_n1 2f
Cw3 A VDD 0.0015p
Cw4 A A 7f
Cw5 B VSS 20f
Cw6 B xright_m 4F
Cw7 B C 500a
Cw8 C VSS 5.2e-15
Cw9 C VDD 1.3f
Cw10 IN VSS 9f
Cw11 OUT VSS 5f
Cw12 VSS xleft_n1 3f
Cw13 VSS xright_m 1f
.ends top
