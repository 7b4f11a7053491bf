* trsd_1: guard-ringed ternary RS latch, Fig. 6(d) of Design of CMOS Ternary Latches with diode loads, sized for 1.2 V sg13_lv
.subckt trsd_1 R S Q1 Q0 VDD VSS
*.PININFO R:I S:I Q1:O Q0:O VDD:B VSS:B
XP1 p1 g0 VDD VDD sg13_lv_pmos w=0.49u l=1.25u ng=1
XL1PA g1 g1 p1 VDD sg13_lv_pmos w=1.26u l=0.13u ng=1
XL1PB g1 g1 p1 VDD sg13_lv_pmos w=1.26u l=0.13u ng=1
XL1N g1 g1 n1 VSS sg13_lv_nmos w=0.30u l=3.08u ng=1
XN1A n1 g0 VSS VSS sg13_lv_nmos w=0.66u l=0.28u ng=1
XN1B n1 g0 VSS VSS sg13_lv_nmos w=0.66u l=0.28u ng=1
XP0 p0 g1 VDD VDD sg13_lv_pmos w=0.49u l=1.25u ng=1
XL0PA g0 g0 p0 VDD sg13_lv_pmos w=1.26u l=0.13u ng=1
XL0PB g0 g0 p0 VDD sg13_lv_pmos w=1.26u l=0.13u ng=1
XL0N g0 g0 n0 VSS sg13_lv_nmos w=0.30u l=3.08u ng=1
XN0A n0 g1 VSS VSS sg13_lv_nmos w=0.66u l=0.28u ng=1
XN0B n0 g1 VSS VSS sg13_lv_nmos w=0.66u l=0.28u ng=1
XS g1 S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XR g0 R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQ1N Q1 g1 VSS VSS sg13_lv_nmos w=0.30u l=4.0u ng=1
XQ1PA Q1 g1 VDD VDD sg13_lv_pmos w=1.2u l=0.26u ng=1
XQ1PB Q1 g1 VDD VDD sg13_lv_pmos w=1.2u l=0.26u ng=1
XQ0N Q0 g0 VSS VSS sg13_lv_nmos w=0.30u l=4.0u ng=1
XQ0PA Q0 g0 VDD VDD sg13_lv_pmos w=1.2u l=0.26u ng=1
XQ0PB Q0 g0 VDD VDD sg13_lv_pmos w=1.2u l=0.26u ng=1
.ends trsd_1
