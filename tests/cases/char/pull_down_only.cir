* pull_down_only: Y is pulled low by A and left floating otherwise
.subckt pull_down_only A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 VDD A VDD VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends pull_down_only
