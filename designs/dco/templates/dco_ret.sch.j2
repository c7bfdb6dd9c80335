{# symbol pin order, which is the subcircuit port order #}
{% set ports = "A Y VDD VSS" %}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_ret} -100 -280 0 0 0.6 0.6 {}
T {Inner return inverter} -100 -240 0 0 0.4 0.4 {}
T {{ note | braced }} -100 -200 0 0 0.25 0.25 {}
N 20 -120 20 -90 {}
N 20 90 20 120 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -100 0 -40 0 {}
N -40 -60 -40 0 {}
N -40 0 -40 60 {}
N -40 -60 -20 -60 {}
N -40 60 -20 60 {}
N 20 0 160 0 {}
N 20 -60 60 -60 {}
N 20 60 60 60 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {iopin.sym} -100 -140 0 1 {name=p2 lab=VDD}
C {iopin.sym} -100 140 0 1 {name=p3 lab=VSS}
C {opin.sym} 160 0 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1
l={{ MP1.l }}u
w={{ MP1.w }}u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1
l={{ MN1.l }}u
w={{ MN1.w }}u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -120 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 120 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -60 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
