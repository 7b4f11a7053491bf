* latch_rows: the device graph of the plan's latch (two cross-coupled stacks with diode loads, R and S
* pull-downs, two read inverters), with diode loads narrower and longer than the rest; not a sized design
.subckt latch_rows R S Q1 Q0 VDD VSS
*.PININFO R:I S:I Q1:O Q0:O VDD:B VSS:B
XPA xa gb VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XPDA ga ga xa VDD sg13_lv_pmos w=0.30u l=0.50u ng=1
XNDA ga ga ya VSS sg13_lv_nmos w=0.30u l=0.50u ng=1
XNA ya gb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPB xb ga VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XPDB gb gb xb VDD sg13_lv_pmos w=0.30u l=0.50u ng=1
XNDB gb gb yb VSS sg13_lv_nmos w=0.30u l=0.50u ng=1
XNB yb ga VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNR ga R VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNS gb S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNQ1 Q1 ga VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPQ1 Q1 ga VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNQ0 Q0 gb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPQ0 Q0 gb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends latch_rows
