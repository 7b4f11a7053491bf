* a21oigr_1: guard-ringed Y = !(A1 & A2 | B1), sized as the kit's sg13g2_a21oi_1 (NMOS 0.74/0.13, PMOS 1.12/0.13)
.subckt a21oigr_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
XN0 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 n2 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 n2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Y B1 n2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends a21oigr_1
