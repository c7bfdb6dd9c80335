* made-up cells in the form of the kit's stdcell SPICE, for the energy tests
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.00u l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=2.00u l=130.00n ng=1
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A mid VSS sg13_lv_nmos w=1.00u l=130.00n ng=1
XN1 mid B VSS VSS sg13_lv_nmos w=1.00u l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
.ends
.subckt latch_clocked Q CLK D VDD VSS
XN0 ck_n CLK VSS VSS sg13_lv_nmos w=1.00u l=130.00n ng=1
XP0 ck_n CLK VDD VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
XN1 ck ck_n VSS VSS sg13_lv_nmos w=1.00u l=130.00n ng=1
XP1 ck ck_n VDD VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
XN2 Q ck D VSS sg13_lv_nmos w=1.00u l=130.00n ng=1
XN3 held D VSS VSS sg13_lv_nmos w=1.00u l=130.00n ng=1
XP3 held ck VDD VDD sg13_lv_pmos w=1.00u l=130.00n ng=1
.ends
.subckt sg13g2_broken_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos l=130.00n ng=1
.ends
