* odd_class: a cell of a class that char does not know
.subckt odd_class VDD VSS
*.PININFO VDD:B VSS:B
*.CLASS CORE ANTENNACELL
.ends odd_class
