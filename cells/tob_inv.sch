v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -300 -260 0 0 0.3 0.3 {}
T {tob_inv   slow inverter for nanoamp logic} -300 -230 0 0 0.3 0.3 {}
T {==========================================================} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=A}
C {opin.sym} -300 -110 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 -50 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDDA}
T {half-micron channels keep edges near a nanosecond} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
