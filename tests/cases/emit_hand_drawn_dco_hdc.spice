.subckt dco_hdc A Y F FN VDD VSS
*.PININFO A:I FN:I F:I VDD:B VSS:B Y:O
XMP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP3 pmid FN VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
XMP2 A Y pmid VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
XMN2 A Y nmid VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
XMN3 nmid F VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
.ends
