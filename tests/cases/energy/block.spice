* dco_control, written by hand for the energy tests

.subckt dco_control A[1] A[0] RT Y VDD VSS
Xu_inv a_n A[0] VDD VSS sg13g2_inv_1
Xu_nand Y RT a_n VDD VSS sg13g2_nand2_1
.ends dco_control
