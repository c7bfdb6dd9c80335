v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 7.5 -77.5 12.5 {name=N dir=inout}
L 4 -80 10 -60 10 {}
T {N} -56 10 0 0 0.2 0.2 {vcenter=true}
B 5 -82.5 -12.5 -77.5 -7.5 {name=F dir=in}
L 4 -80 -10 -60 -10 {}
T {F} -56 -10 0 0 0.2 0.2 {vcenter=true}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} 0 -37 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 60 0 40 {}
T {VSS} 0 26 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 65 -60 0 0 0.2 0.2 {}
