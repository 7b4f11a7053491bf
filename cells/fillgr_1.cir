* fillgr_1: one-site fill whose solid tie columns carry both rings across it
.subckt fillgr_1 VDD VSS
*.PININFO VDD:B VSS:B
*.CLASS CORE SPACER
.ends fillgr_1
