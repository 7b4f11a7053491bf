.subckt no_w A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
