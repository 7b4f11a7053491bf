* nand2_narrow: a 2-input NAND whose 0.5 um NMOS leave one Cont on the stack node n1
.subckt nand2_narrow A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 n1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN0 Y A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends nand2_narrow
