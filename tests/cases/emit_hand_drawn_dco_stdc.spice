.subckt dco_stdc A Y VDD VSS
*.PININFO A:I VDD:B VSS:B Y:O
XMP1 pmid A VDD VDD sg13_lv_pmos w=0.75u l=0.2u ng=1 m=1
XMP2 Y A pmid VDD sg13_lv_pmos w=0.75u l=0.2u ng=1 m=1
XMN2 Y A nmid VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMN1 nmid A VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMP3 pmid Y VSS VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
XMN3 nmid Y VDD VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1
.ends
