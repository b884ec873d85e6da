v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -300 -260 0 0 0.3 0.3 {}
T {tob_nand2   two-input NAND for nanoamp logic} -300 -230 0 0 0.3 0.3 {}
T {==========================================================} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -110 0 0 {name=p2 lab=B}
C {opin.sym} -300 -80 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -50 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=B}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=M}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=M}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=B}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VSS}
T {series NMOS doubled in width} 40 110 0 0 0.2 0.2 {}
