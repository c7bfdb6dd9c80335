{# symbol pin order, which is the subcircuit port order #}
{% set ports = "N F VDD VSS" %}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_dcv} -100 -400 0 0 0.6 0.6 {}
T {Varactor cell} -100 -360 0 0 0.4 0.4 {}
T {{ note | braced }} -100 -320 0 0 0.25 0.25 {}
N -100 0 140 0 {}
N 140 -100 140 0 {}
N 140 0 140 100 {}
N 140 -100 180 -100 {}
N 140 100 180 100 {}
N -100 -150 220 -150 {}
N 220 -150 220 -130 {}
N 220 -150 340 -150 {}
N 340 -150 340 -50 {}
N 220 -50 340 -50 {}
N 220 -70 220 -50 {}
N 220 50 220 70 {}
N 220 50 340 50 {}
N 340 50 340 150 {}
N 220 150 340 150 {}
N 220 130 220 150 {}
N 340 -150 440 -150 {}
N 440 -150 440 -60 {}
N 440 -60 440 60 {}
N 440 -60 480 -60 {}
N 440 60 480 60 {}
N 520 -120 520 -90 {}
N 520 90 520 120 {}
N 520 -30 520 0 {}
N 520 0 520 30 {}
N 520 0 620 0 {}
N 620 0 620 200 {}
N 340 200 620 200 {}
N 340 150 340 200 {}
N 220 -100 260 -100 {}
N 220 100 260 100 {}
N 520 -60 560 -60 {}
N 520 60 560 60 {}
C {ipin.sym} -100 -150 0 0 {name=p1 lab=F}
C {iopin.sym} -100 0 0 1 {name=p2 lab=N}
C {iopin.sym} -100 -280 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 280 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2
l={{ MP2.l }}u
w={{ MP2.w }}u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2
l={{ MN2.l }}u
w={{ MN2.w }}u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=MP1
l={{ MP1.l }}u
w={{ MP1.w }}u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MN1
l={{ MN1.l }}u
w={{ MN1.w }}u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -120 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 120 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l3 sig_type=std_logic lab=fb}
C {lab_pin.sym} 260 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 100 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
