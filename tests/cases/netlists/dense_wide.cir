* dense_wide: twelve inverters in parallel, 0.13 um gates, so gate pads stand about every 0.5 um across a cell of over 12 sites
.subckt dense_wide A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN4 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP4 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN5 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN6 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP6 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN7 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP7 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN8 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP8 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN9 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP9 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN10 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP10 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN11 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP11 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends dense_wide
