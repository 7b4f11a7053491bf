* aoi22: Y = !(A1 & A2 | B1 & B2), one closed chain a row
.subckt aoi22 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
XN0 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 Y B1 n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 n2 B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Y B1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 Y B2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends aoi22
