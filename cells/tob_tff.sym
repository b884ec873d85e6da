v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 120 {}
L 4 40 120 -40 120 {}
L 4 -40 120 -40 -20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=CK dir=in}
T {CK} -35 -5 0 0 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=CKB dir=in}
T {CKB} -35 15 0 0 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=CLR dir=in}
T {CLR} -35 35 0 0 0.12 0.12 {}
B 5 -42.5 57.5 -37.5 62.5 {name=VDDA dir=inout}
T {VDDA} -35 55 0 0 0.12 0.12 {}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
T {VSS} -35 75 0 0 0.12 0.12 {}
B 5 37.5 -2.5 42.5 2.5 {name=Q dir=out}
T {Q} 35 -5 0 1 0.12 0.12 {}
B 5 37.5 17.5 42.5 22.5 {name=QN dir=out}
T {QN} 35 15 0 1 0.12 0.12 {}
T {@symname} -40 -40 0 0 0.15 0.15 {}
T {@name} -40 125 0 0 0.15 0.15 {}
