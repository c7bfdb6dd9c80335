{# symbol pin order, which is the subcircuit port order #}
{% set ports = "A Y F FN VDD VSS" %}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_cts} -200 -520 0 0 0.6 0.6 {}
T {Coarse hysteresis cell} -200 -480 0 0 0.4 0.4 {}
T {{ note | braced }} -200 -440 0 0 0.25 0.25 {}
N 220 -360 220 -330 {}
N 220 -150 220 -120 {}
N 220 -60 220 -30 {}
N 220 330 220 360 {}
N 220 -270 220 -240 {}
N 220 -240 220 -210 {}
N 140 -300 140 -240 {}
N 140 -240 140 -180 {}
N 140 -300 180 -300 {}
N 140 -180 180 -180 {}
N -200 -240 -120 -240 {}
N -120 -240 140 -240 {}
N -120 -240 -120 150 {}
N -120 150 220 150 {}
N 220 130 220 150 {}
N 220 150 220 170 {}
N 220 30 220 70 {}
N 220 230 220 270 {}
N 220 -240 440 -240 {}
N 440 -240 520 -240 {}
N 440 -240 440 150 {}
N 300 150 440 150 {}
N 300 100 300 150 {}
N 300 150 300 200 {}
N 260 100 300 100 {}
N 260 200 300 200 {}
N -40 0 180 0 {}
N -40 300 180 300 {}
N 220 -300 260 -300 {}
N 220 -180 260 -180 {}
N 220 0 260 0 {}
N 140 100 220 100 {}
N 140 200 220 200 {}
N 220 300 260 300 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=A}
C {ipin.sym} -40 0 0 0 {name=p2 lab=FN}
C {ipin.sym} -40 300 0 0 {name=p3 lab=F}
C {iopin.sym} -200 -400 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 400 0 1 {name=p5 lab=VSS}
C {opin.sym} 520 -240 0 0 {name=p6 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1
l={{ MP1.l }}u
w={{ MP1.w }}u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=MN1
l={{ MN1.l }}u
w={{ MN1.w }}u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP3
l={{ MP3.l }}u
w={{ MP3.w }}u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 100 0 1 {name=MP2
l={{ MP2.l }}u
w={{ MP2.w }}u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 1 {name=MN2
l={{ MN2.l }}u
w={{ MN2.w }}u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN3
l={{ MN3.l }}u
w={{ MN3.w }}u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -360 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -120 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 360 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 50 0 0 {name=l5 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 220 250 0 0 {name=l6 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 260 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 100 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 200 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
