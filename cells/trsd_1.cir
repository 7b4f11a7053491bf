* trsd_1: guard-ringed ternary RS latch, Fig. 6(d) of Design of CMOS Ternary Latches with diode loads, sized for 1.2 V sg13_lv
.subckt trsd_1 R S Q1 Q0 VDD VSS
*.PININFO R:I S:I Q1:O Q0:O VDD:B VSS:B
XP1 p1 g0 VDD VDD sg13_lv_pmos w=0.87u l=0.84u ng=1
XL1P g1 g1 p1 VDD sg13_lv_pmos w=1.26u l=0.13u ng=1
XL1N g1 g1 n1 VSS sg13_lv_nmos w=0.30u l=4.0u ng=1
XN1 n1 g0 VSS VSS sg13_lv_nmos w=0.86u l=0.18u ng=1
XP0 p0 g1 VDD VDD sg13_lv_pmos w=0.87u l=0.84u ng=1
XL0P g0 g0 p0 VDD sg13_lv_pmos w=1.26u l=0.13u ng=1
XL0N g0 g0 n0 VSS sg13_lv_nmos w=0.30u l=4.0u ng=1
XN0 n0 g1 VSS VSS sg13_lv_nmos w=0.86u l=0.18u ng=1
XS g1 S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XR g0 R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQ1N Q1 g1 VSS VSS sg13_lv_nmos w=0.30u l=4.0u ng=1
XQ1P Q1 g1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XQ0N Q0 g0 VSS VSS sg13_lv_nmos w=0.30u l=4.0u ng=1
XQ0P Q0 g0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends trsd_1
