v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
L 4 -80 -20 -60 -20 {}
T {A} -56 -20 0 0 0.2 0.2 {vcenter=true}
B 5 77.5 -22.5 82.5 -17.5 {name=Y dir=out}
L 4 80 -20 60 -20 {}
T {Y} 56 -20 0 1 0.2 0.2 {vcenter=true}
B 5 -82.5 7.5 -77.5 12.5 {name=F dir=in}
L 4 -80 10 -60 10 {}
T {F} -56 10 0 0 0.2 0.2 {vcenter=true}
B 5 -82.5 27.5 -77.5 32.5 {name=FN dir=in}
L 4 -80 30 -60 30 {}
T {FN} -56 30 0 0 0.2 0.2 {vcenter=true}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 -70 0 -50 {}
T {VDD} 0 -47 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 70 0 50 {}
T {VSS} 0 36 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 65 -70 0 0 0.2 0.2 {}
