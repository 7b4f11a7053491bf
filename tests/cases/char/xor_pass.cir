* xor_pass: Y = A ^ B from a static CMOS xor, which is not unate in either input
.subckt xor_pass A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XNA ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPA ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNB bb B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPB bb B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 Y ab n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 n2 bb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 Y ab p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 Y bb p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends xor_pass
