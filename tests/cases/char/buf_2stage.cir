* buf_2stage: X = A through two inverters
.subckt buf_2stage A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
XN0 xb A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 xb A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 X xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends buf_2stage
