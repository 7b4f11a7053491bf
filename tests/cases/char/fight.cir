* fight: Y is pulled up while A is 0 and pulled down while B is 1, so A=0 B=1 joins the rails
.subckt fight A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XN0 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends fight
