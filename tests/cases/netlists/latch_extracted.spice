* a cross-coupled latch with diode loads, written in the form that signoff extract gives
.subckt latch_extracted R S Q1 Q0 VDD VSS
X0 p1 g0 VDD VDD sg13_lv_pmos ad=0.2p pd=2.2u as=0.2p ps=2.2u w=1u l=0.13u pre_layout=0
X1 g1 g1 p1 VDD sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.3u l=1u pre_layout=0
X2 g1 g1 n1 VSS sg13_lv_nmos ad=0.06p pd=1.1u as=0.06p ps=1.1u w=0.15u l=1u pre_layout=0
X3 n1 g0 VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X4 p0 g1 VDD VDD sg13_lv_pmos ad=0.2p pd=2.2u as=0.2p ps=2.2u w=1u l=0.13u pre_layout=0
X5 g0 g0 p0 VDD sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.3u l=1u pre_layout=0
X6 g0 g0 n0 VSS sg13_lv_nmos ad=0.06p pd=1.1u as=0.06p ps=1.1u w=0.15u l=1u pre_layout=0
X7 n0 g1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X8 g1 S VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X9 g0 R VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X10 Q1 g1 VSS VSS sg13_lv_nmos ad=0.06p pd=1.1u as=0.06p ps=1.1u w=0.15u l=0.5u pre_layout=0
X11 Q1 g1 VDD VDD sg13_lv_pmos ad=0.2p pd=2.2u as=0.2p ps=2.2u w=1u l=0.13u pre_layout=0
X12 Q0 g0 VSS VSS sg13_lv_nmos ad=0.06p pd=1.1u as=0.06p ps=1.1u w=0.15u l=0.5u pre_layout=0
X13 Q0 g0 VDD VDD sg13_lv_pmos ad=0.2p pd=2.2u as=0.2p ps=2.2u w=1u l=0.13u pre_layout=0
Cw0 g0 VSS 1.2e-15
Cw1 g1 VSS 1.1e-15
Cw2 g0 g1 3.0e-16
.ends latch_extracted
