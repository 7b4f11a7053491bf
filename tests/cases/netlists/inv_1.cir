* inv_1: Y = !A
*.PININFO A:I Y:O VDD:B VSS:B
.subckt inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ pull-up
.ends inv_1
