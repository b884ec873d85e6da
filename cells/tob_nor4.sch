v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -300 -260 0 0 0.3 0.3 {}
T {tob_nor4   four-input NOR for nanoamp logic} -300 -230 0 0 0.3 0.3 {}
T {==========================================================} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -110 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=C}
C {ipin.sym} -300 -50 0 0 {name=p4 lab=D}
C {opin.sym} -300 -20 0 0 {name=p5 lab=Y}
C {iopin.sym} -300 10 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=M1}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MP2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=M1}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=M2}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MP3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l9 lab=M2}
C {lab_pin.sym} -20 180 0 0 {name=l10 lab=C}
C {lab_pin.sym} 20 210 0 1 {name=l11 lab=M3}
C {lab_pin.sym} 20 180 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=M3}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=D}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l17 lab=Y}
C {lab_pin.sym} 180 60 0 0 {name=l18 lab=A}
C {lab_pin.sym} 220 90 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=B}
C {lab_pin.sym} 420 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=C}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=D}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=VSS}
