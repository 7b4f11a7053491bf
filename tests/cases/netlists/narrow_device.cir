* narrow_device: an inverter whose 0.15 um NMOS is too narrow for a Cont on its source and drain (DR27)
.subckt narrow_device A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends narrow_device
