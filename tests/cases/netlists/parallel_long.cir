* parallel_long: four parallel inverters with 0.75 um gates, 12 sites wide, so its rings need inner strip Cont
.subckt parallel_long A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.75u ng=1
XN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.75u ng=1
XN3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.75u ng=1
XN4 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.75u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.75u ng=1
XP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.75u ng=1
XP3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.75u ng=1
XP4 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.75u ng=1
.ends parallel_long
