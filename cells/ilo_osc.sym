v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=VDDA dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VSS dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VBP dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VCASP dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ICH dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=RUN dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=Q dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=QB dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=CLA dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=CLB dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=CIA dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=CIB dir=inout}
T {@symname} -40 -180 0 0 0.2 0.2 {}
T {@name} -40 165 0 0 0.2 0.2 {}
