* padchain: one NMOS chain with mixed gate lengths, for the pad shifts
.subckt padchain A B C D E F Y P Q Z VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I Y:O P:O Q:O Z:O VDD:B VSS:B
XN0 Y A P VSS sg13_lv_nmos w=0.74u l=0.15u ng=1
XN1 P B n2 VSS sg13_lv_nmos w=0.74u l=0.15u ng=1
XN2 n2 C n3 VSS sg13_lv_nmos w=0.74u l=0.20u ng=1
XN3 n3 D n4 VSS sg13_lv_nmos w=0.74u l=0.20u ng=1
XN4 n4 E Q VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN5 Q F Z VSS sg13_lv_nmos w=0.74u l=0.30u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends padchain
