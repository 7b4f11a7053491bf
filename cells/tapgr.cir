* tapgr: tie cell with solid ptap and ntap columns strapped to VSS and VDD along their height
.subckt tapgr VDD VSS
*.PININFO VDD:B VSS:B
*.CLASS CORE WELLTAP
.ends tapgr
