v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -600 -560 0 0 0.3 0.3 {}
T {ilo_a2p   ILO1, analog-to-phase oscillator, r = 0.45} -600 -530 0 0 0.3 0.3 {}
T {==========================================================} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -410 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -380 0 0 {name=p3 lab=ICH}
C {ipin.sym} -600 -350 0 0 {name=p4 lab=VCASP}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=VBP}
C {ipin.sym} -600 -260 0 0 {name=p7 lab=LK}
C {ipin.sym} -600 -230 0 0 {name=p8 lab=RUN}
C {opin.sym} -600 -200 0 0 {name=p9 lab=Q}
C {opin.sym} -600 -170 0 0 {name=p10 lab=QB}
T {local cascode keeps the switched node small} -300 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=ICH}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=VCASP}
C {lab_pin.sym} -280 -170 0 1 {name=l3 lab=ICHL}
C {lab_pin.sym} -280 -200 0 1 {name=l4 lab=VDDA}
T {cascode, 2 fF drain next to the steering switches} -260 -250 0 0 0.2 0.2 {}
T {comparator source reference} -300 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=MV1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} -320 100 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -280 130 0 1 {name=l7 lab=VS}
C {lab_pin.sym} -280 100 0 1 {name=l8 lab=VDDA}
T {one 5 nA unit} -260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 250 0 0 {name=MV2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 220 0 1 {name=l9 lab=VS}
C {lab_pin.sym} -320 250 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -280 280 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -280 250 0 1 {name=l12 lab=VS}
T {diode to VSS, VS about 0.25 V, own well} -260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 250 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 220 0 1 {name=l13 lab=VS}
C {lab_pin.sym} -100 280 0 1 {name=l14 lab=VSS}
T {600 fF, absorbs the trip current} -80 300 0 0 0.2 0.2 {}
C {ilo_osc.sym} 300 0 0 0 {name=XO}
C {lab_pin.sym} 220 -140 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 220 -120 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 220 -80 0 0 {name=l18 lab=VCASP}
C {lab_pin.sym} 220 -60 0 0 {name=l19 lab=VS}
C {lab_pin.sym} 220 -40 0 0 {name=l20 lab=ICHL}
C {lab_pin.sym} 220 -20 0 0 {name=l21 lab=LK}
C {lab_pin.sym} 220 0 0 0 {name=l22 lab=RUN}
C {lab_pin.sym} 380 -100 0 1 {name=l23 lab=Q}
C {lab_pin.sym} 380 -80 0 1 {name=l24 lab=QB}
C {lab_pin.sym} 380 -40 0 1 {name=l25 lab=CLA}
C {lab_pin.sym} 380 -20 0 1 {name=l26 lab=CLB}
C {lab_pin.sym} 380 0 0 1 {name=l27 lab=CIA}
C {lab_pin.sym} 380 20 0 1 {name=l28 lab=CIB}
T {C_L and C_INJ, r = 0.45 of the whole node} 700 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CLA model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l29 lab=CLA}
C {lab_pin.sym} 700 -170 0 1 {name=l30 lab=VSS}
T {C_L, 434 fF of a 510 fF node} 720 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CLB model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l31 lab=CLB}
C {lab_pin.sym} 900 -170 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CIA model=cap_cmim w=12.4e-6 l=12.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l33 lab=CIA}
C {lab_pin.sym} 700 30 0 1 {name=l34 lab=VSS}
T {C_INJ, 231 fF} 720 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CIB model=cap_cmim w=12.4e-6 l=12.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l35 lab=CIB}
C {lab_pin.sym} 900 30 0 1 {name=l36 lab=VSS}
T {estimated wire loads} 700 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l37 lab=CLA}
C {lab_pin.sym} 700 330 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l39 lab=CLB}
C {lab_pin.sym} 800 330 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l41 lab=LK}
C {lab_pin.sym} 900 330 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l43 lab=Q}
C {lab_pin.sym} 1000 330 0 1 {name=l44 lab=VSS}
T {CL 3 fF each, LK and Q 10 fF to neighbouring blocks} 720 360 0 0 0.2 0.2 {}
T {fast start of VS while RUN is low} -600 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 470 0 0 {name=MVF1 l=10u w=1u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 440 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} -620 470 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} -580 500 0 1 {name=l103 lab=VSX}
C {lab_pin.sym} -580 470 0 1 {name=l104 lab=VDDA}
T {nine more 5 nA units while RUN is low: VS settles several times sooner} -560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 600 0 0 {name=MVFS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 570 0 1 {name=l105 lab=VSX}
C {lab_pin.sym} -620 600 0 0 {name=l106 lab=RUN}
C {lab_pin.sym} -580 630 0 1 {name=l107 lab=VS}
C {lab_pin.sym} -580 600 0 1 {name=l108 lab=VDDA}
T {switch, off once RUN is high} -560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 470 0 0 {name=MVF2 l=2u w=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 440 0 1 {name=l109 lab=VS}
C {lab_pin.sym} -220 470 0 0 {name=l110 lab=VG2}
C {lab_pin.sym} -180 500 0 1 {name=l111 lab=VG2}
C {lab_pin.sym} -180 470 0 1 {name=l112 lab=VS}
T {nine MV2 at nine times its current: VS keeps its level when they let go} -160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=MVFN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 1 {name=l113 lab=VG2}
C {lab_pin.sym} -220 600 0 0 {name=l114 lab=RUNN}
C {lab_pin.sym} -180 630 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} -180 600 0 1 {name=l116 lab=VSS}
T {switch, off once RUN is high} -160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 470 0 0 {name=MRP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 440 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 180 470 0 0 {name=l118 lab=RUN}
C {lab_pin.sym} 220 500 0 1 {name=l119 lab=RUNN}
C {lab_pin.sym} 220 470 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MRN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l121 lab=RUNN}
C {lab_pin.sym} 180 600 0 0 {name=l122 lab=RUN}
C {lab_pin.sym} 220 630 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l124 lab=VSS}
T {RUN inverter} 240 420 0 0 0.2 0.2 {}
