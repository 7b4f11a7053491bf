* trit_reg4 from the extracted cells, unrouted: a stand-in for the routed block's netlist
.subckt trit_reg4 we t1[3] t1[2] t1[1] t1[0] t0[3] t0[2] t0[1] t0[0] q1[3] q1[2] q1[1] q1[0] q0[3] q0[2] q0[1] q0[0] VDD VSS
xwe_inv we we_n VDD VSS invgr_1
xt0_inv_0 t0[0] t0_n_0 VDD VSS invgr_1
xt1_inv_0 t1[0] t1_n_0 VDD VSS invgr_1
xr_gate_0 we_n we_n t0_n_0 r_0 VDD VSS a21oigr_1
xs_gate_0 we_n we_n t1_n_0 s_0 VDD VSS a21oigr_1
xlatch_0 r_0 s_0 q1[0] q0[0] VDD VSS trsd_1
xt0_inv_1 t0[1] t0_n_1 VDD VSS invgr_1
xt1_inv_1 t1[1] t1_n_1 VDD VSS invgr_1
xr_gate_1 we_n we_n t0_n_1 r_1 VDD VSS a21oigr_1
xs_gate_1 we_n we_n t1_n_1 s_1 VDD VSS a21oigr_1
xlatch_1 r_1 s_1 q1[1] q0[1] VDD VSS trsd_1
xt0_inv_2 t0[2] t0_n_2 VDD VSS invgr_1
xt1_inv_2 t1[2] t1_n_2 VDD VSS invgr_1
xr_gate_2 we_n we_n t0_n_2 r_2 VDD VSS a21oigr_1
xs_gate_2 we_n we_n t1_n_2 s_2 VDD VSS a21oigr_1
xlatch_2 r_2 s_2 q1[2] q0[2] VDD VSS trsd_1
xt0_inv_3 t0[3] t0_n_3 VDD VSS invgr_1
xt1_inv_3 t1[3] t1_n_3 VDD VSS invgr_1
xr_gate_3 we_n we_n t0_n_3 r_3 VDD VSS a21oigr_1
xs_gate_3 we_n we_n t1_n_3 s_3 VDD VSS a21oigr_1
xlatch_3 r_3 s_3 q1[3] q0[3] VDD VSS trsd_1
.ends trit_reg4
