.subckt dco_dcv N F VDD VSS
*.PININFO F:I N:B VDD:B VSS:B
XMP2 F N F VDD sg13_lv_pmos w=0.3u l=0.4u ng=1 m=1
XMN2 fb N fb VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
XMP1 fb F VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN1 fb F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
