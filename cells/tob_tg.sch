v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -300 -260 0 0 0.3 0.3 {}
T {tob_tg   transmission gate, on while EN is high} -300 -230 0 0 0.3 0.3 {}
T {==========================================================} -300 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -110 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -50 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 180 60 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 220 90 0 1 {name=l7 lab=B}
C {lab_pin.sym} 220 60 0 1 {name=l8 lab=VDDA}
