* invgr_1: guard-ringed inverter, sized as the kit's sg13g2_inv_1 (NMOS 0.74/0.13, PMOS 1.12/0.13)
.subckt invgr_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends invgr_1
