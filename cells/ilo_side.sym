v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VDDA dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VBP dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VCASP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ICH dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=CHGB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=LKON dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=LKOFF dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=CL dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=CI dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=TR dir=out}
T {@symname} -40 -160 0 0 0.2 0.2 {}
T {@name} -40 145 0 0 0.2 0.2 {}
