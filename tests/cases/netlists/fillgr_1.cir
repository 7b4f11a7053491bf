* fillgr_1: fill, no devices
.subckt fillgr_1 VDD VSS
.ends
