.subckt unknown_model A Y VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 Y A VSS VSS nfet_01v8 w=0.74u l=0.13u
.ends
