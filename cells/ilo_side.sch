v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -400 -560 0 0 0.3 0.3 {}
T {ilo_side   one oscillator side: comparator, steering, reset} -400 -530 0 0 0.3 0.3 {}
T {==========================================================} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=VCASP}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VS}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=ICH}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=CHGB}
C {ipin.sym} -400 -230 0 0 {name=p8 lab=RST}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=LKON}
C {ipin.sym} -400 -170 0 0 {name=p10 lab=LKOFF}
C {iopin.sym} -400 -140 0 0 {name=p11 lab=CL}
C {iopin.sym} -400 -110 0 0 {name=p12 lab=CI}
C {opin.sym} -400 -80 0 0 {name=p13 lab=TR}
T {starved comparator} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=C2}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDA}
T {starved load, one 5 nA unit} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2C l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=C2}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=VCASP}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=CA}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDDA}
T {cascode keeps the CA swing off the reference gate} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M1 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=CA}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=CL}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=VS}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=VSS}
T {input on raised VS for a 0.4 V threshold, 12 um2 for 1.1 mV sigma} 40 -10 0 0 0.2 0.2 {}
T {gain chain without hysteresis, so TR steps in tens of ns} 500 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=M3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 480 -80 0 0 {name=l22 lab=CA}
C {lab_pin.sym} 520 -50 0 1 {name=l23 lab=T1}
C {lab_pin.sym} 520 -80 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=M4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l13 lab=T1}
C {lab_pin.sym} 480 40 0 0 {name=l14 lab=VS}
C {lab_pin.sym} 520 70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 40 0 1 {name=l16 lab=VSS}
T {about 10 nA sink biased from VS, beaten as soon as M3 conducts} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 730 -200 0 0 {name=l26 lab=T1}
C {lab_pin.sym} 770 -170 0 1 {name=l27 lab=T2}
C {lab_pin.sym} 770 -200 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -80 0 0 {name=M6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -110 0 1 {name=l29 lab=T2}
C {lab_pin.sym} 730 -80 0 0 {name=l30 lab=T1}
C {lab_pin.sym} 770 -50 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 770 -80 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 40 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 10 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 730 40 0 0 {name=l34 lab=T2}
C {lab_pin.sym} 770 70 0 1 {name=l35 lab=TR}
C {lab_pin.sym} 770 40 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 160 0 0 {name=M8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 130 0 1 {name=l53 lab=TR}
C {lab_pin.sym} 730 160 0 0 {name=l54 lab=T2}
C {lab_pin.sym} 770 190 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 770 160 0 1 {name=l56 lab=VSS}
T {two inverters sharpen TR for the latch} 790 -250 0 0 0.2 0.2 {}
T {steering, reset and injection} 1100 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l37 lab=ICH}
C {lab_pin.sym} 1080 -200 0 0 {name=l38 lab=CHGB}
C {lab_pin.sym} 1120 -170 0 1 {name=l39 lab=CL}
C {lab_pin.sym} 1120 -200 0 1 {name=l40 lab=VDDA}
T {steering switch, small junction on ICH} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l41 lab=CL}
C {lab_pin.sym} 1080 0 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 1120 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l44 lab=VSS}
T {reset, minimum length leaks least, 0.17 nA at fast} 1140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l45 lab=CL}
C {lab_pin.sym} 1080 200 0 0 {name=l46 lab=LKON}
C {lab_pin.sym} 1120 230 0 1 {name=l47 lab=CI}
C {lab_pin.sym} 1120 200 0 1 {name=l48 lab=VSS}
T {C_INJ onto C_L in its lock phase} 1140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l49 lab=CI}
C {lab_pin.sym} 1080 400 0 0 {name=l50 lab=LKOFF}
C {lab_pin.sym} 1120 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1120 400 0 1 {name=l52 lab=VSS}
T {empties C_INJ in the other phase} 1140 350 0 0 0.2 0.2 {}
