* nand2_1: Y = !(A & B) with the NMOS pair in series from Y through n1 to VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.SUBCKT nand2_1 A B Y VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos
+ w=0.74u l=0.13u
XN1 n1 B VSS VSS sg13_lv_nmos
* a comment between a card and its continuation
+ w=0.74u
+ l=0.13u ; trailing comment
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=2
.ENDS nand2_1
