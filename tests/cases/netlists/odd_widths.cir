* odd_widths: an inverter pair whose widths leave an odd number of grid steps around their Cont columns
.subckt odd_widths A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=0.385u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.155u l=0.13u ng=1
XN1 Z B VSS VSS sg13_lv_nmos w=0.745u l=0.13u ng=1
XP1 Z B VDD VDD sg13_lv_pmos w=1.155u l=0.13u ng=1
.ends odd_widths
