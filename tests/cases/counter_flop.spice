* a made-up subcircuit with the node names of the kit's sg13g2_dfrbp_1, for the hand calculation
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XP1 clkneg CLK VDD VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
XN1 clkneg CLK VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
XP2 clkpos clkneg VDD VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
XN2 Q net1 VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
.ends
