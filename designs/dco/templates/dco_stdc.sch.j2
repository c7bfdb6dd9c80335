{# symbol pin order, which is the subcircuit port order #}
{% set ports = "A Y VDD VSS" %}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_stdc} -200 -440 0 0 0.6 0.6 {}
T {Schmitt-trigger delay cell} -200 -400 0 0 0.4 0.4 {}
T {{ note | braced }} -200 -360 0 0 0.25 0.25 {}
N 20 -290 20 -260 {}
N 20 260 20 290 {}
N 20 -200 20 -180 {}
N 20 -180 20 -160 {}
N 20 -100 20 0 {}
N 20 0 20 100 {}
N 20 160 20 180 {}
N 20 180 20 200 {}
N -200 0 -80 0 {}
N -80 -230 -80 -130 {}
N -80 -130 -80 0 {}
N -80 0 -80 130 {}
N -80 130 -80 230 {}
N -80 -230 -20 -230 {}
N -80 -130 -20 -130 {}
N -80 130 -20 130 {}
N -80 230 -20 230 {}
N 20 0 180 0 {}
N 180 0 480 0 {}
N 180 -150 180 0 {}
N 180 0 180 150 {}
N 180 -150 220 -150 {}
N 180 150 220 150 {}
N 20 -180 260 -180 {}
N 20 180 260 180 {}
N 260 -120 260 -80 {}
N 260 80 260 120 {}
N 20 -230 60 -230 {}
N 20 -130 60 -130 {}
N 20 130 60 130 {}
N 20 230 60 230 {}
N 260 -150 300 -150 {}
N 260 150 300 150 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -320 0 1 {name=p2 lab=VDD}
C {iopin.sym} -200 320 0 1 {name=p3 lab=VSS}
C {opin.sym} 480 0 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -230 0 0 {name=MP1
l={{ MP1.l }}u
w={{ MP1.w }}u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=MP2
l={{ MP2.l }}u
w={{ MP2.w }}u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MN2
l={{ MN2.l }}u
w={{ MN2.w }}u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 230 0 0 {name=MN1
l={{ MN1.l }}u
w={{ MN1.w }}u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -150 2 1 {name=MP3
l={{ MP3.l }}u
w={{ MP3.w }}u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 150 2 1 {name=MN3
l={{ MN3.l }}u
w={{ MN3.w }}u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -290 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 290 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -180 0 0 {name=l3 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 200 180 0 0 {name=l4 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 260 -80 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 80 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -230 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -130 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 130 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 230 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -150 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
