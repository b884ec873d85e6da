v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
xorpd.sch   XOR phase comparator and isolated OUT driver
============================================================} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -360 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -530 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -360 -500 0 0 {name=p3 lab=VSS}
C {ipin.sym} -360 -470 0 0 {name=p4 lab=Q1}
C {ipin.sym} -360 -440 0 0 {name=p5 lab=Q2}
C {ipin.sym} -360 -410 0 0 {name=p6 lab=ISO}
C {opin.sym} -360 -380 0 0 {name=p7 lab=OUT}
T {input inverters on VDDA} -140 -670 0 0 0.25 0.25 {}
T {One gate pair on each latch output. L = 1u keeps the crowbar
of 40 ns edges small at little delay.} -140 -640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -520 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -550 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -120 -520 0 0 {name=l2 lab=Q1}
C {lab_pin.sym} -80 -490 0 1 {name=l3 lab=Q1B}
C {lab_pin.sym} -80 -520 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -380 0 0 {name=M2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -410 0 1 {name=l5 lab=Q1B}
C {lab_pin.sym} -120 -380 0 0 {name=l6 lab=Q1}
C {lab_pin.sym} -80 -350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 -380 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -520 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -550 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 130 -520 0 0 {name=l10 lab=Q2}
C {lab_pin.sym} 170 -490 0 1 {name=l11 lab=Q2B}
C {lab_pin.sym} 170 -520 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -380 0 0 {name=M4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -410 0 1 {name=l13 lab=Q2B}
C {lab_pin.sym} 130 -380 0 0 {name=l14 lab=Q2}
C {lab_pin.sym} 170 -350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 170 -380 0 1 {name=l16 lab=VSS}
T {static XOR on VDDA} -140 -110 0 0 0.25 0.25 {}
T {Series PMOS four times the NMOS width, to lift the
threshold of the low-threshold NMOS toward mid-supply.} -140 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=M5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -120 0 0 0 {name=l18 lab=Q1}
C {lab_pin.sym} -80 30 0 1 {name=l19 lab=PU1}
C {lab_pin.sym} -80 0 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 140 0 0 {name=M6 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 110 0 1 {name=l21 lab=PU1}
C {lab_pin.sym} -120 140 0 0 {name=l22 lab=Q2B}
C {lab_pin.sym} -80 170 0 1 {name=l23 lab=X}
C {lab_pin.sym} -80 140 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M7 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 130 0 0 0 {name=l26 lab=Q1B}
C {lab_pin.sym} 170 30 0 1 {name=l27 lab=PU2}
C {lab_pin.sym} 170 0 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 140 0 0 {name=M8 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 110 0 1 {name=l29 lab=PU2}
C {lab_pin.sym} 130 140 0 0 {name=l30 lab=Q2}
C {lab_pin.sym} 170 170 0 1 {name=l31 lab=X}
C {lab_pin.sym} 170 140 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 320 0 0 {name=M9 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 290 0 1 {name=l33 lab=X}
C {lab_pin.sym} -120 320 0 0 {name=l34 lab=Q1}
C {lab_pin.sym} -80 350 0 1 {name=l35 lab=PD1}
C {lab_pin.sym} -80 320 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 460 0 0 {name=M10 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 430 0 1 {name=l37 lab=PD1}
C {lab_pin.sym} -120 460 0 0 {name=l38 lab=Q2}
C {lab_pin.sym} -80 490 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -80 460 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 320 0 0 {name=M11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 290 0 1 {name=l41 lab=X}
C {lab_pin.sym} 130 320 0 0 {name=l42 lab=Q1B}
C {lab_pin.sym} 170 350 0 1 {name=l43 lab=PD2}
C {lab_pin.sym} 170 320 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 460 0 0 {name=M12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 430 0 1 {name=l45 lab=PD2}
C {lab_pin.sym} 130 460 0 0 {name=l46 lab=Q2B}
C {lab_pin.sym} 170 490 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 170 460 0 1 {name=l48 lab=VSS}
T {isolation NAND on VDD} 460 -110 0 0 0.25 0.25 {}
T {ISO low turns the stack off below X, so a floating X costs
no crowbar. Y is the one VDD node held high by off NMOS in
power-down, and two long ISO devices in series keep its
leakage near 1 nA at fast 70 C.} 460 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M13 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l50 lab=X}
C {lab_pin.sym} 520 30 0 1 {name=l51 lab=Y}
C {lab_pin.sym} 520 0 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M14 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 730 0 0 0 {name=l54 lab=ISO}
C {lab_pin.sym} 770 30 0 1 {name=l55 lab=Y}
C {lab_pin.sym} 770 0 0 1 {name=l56 lab=VDD}
T {small gate: tunnelling} 710 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=M15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 150 0 1 {name=l57 lab=Y}
C {lab_pin.sym} 480 180 0 0 {name=l58 lab=X}
C {lab_pin.sym} 520 210 0 1 {name=l59 lab=K1}
C {lab_pin.sym} 520 180 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=M16 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l61 lab=K1}
C {lab_pin.sym} 480 320 0 0 {name=l62 lab=ISO}
C {lab_pin.sym} 520 350 0 1 {name=l63 lab=K2}
C {lab_pin.sym} 520 320 0 1 {name=l64 lab=VSS}
T {stacked, long} 460 360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 460 0 0 {name=M17 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l65 lab=K2}
C {lab_pin.sym} 480 460 0 0 {name=l66 lab=ISO}
C {lab_pin.sym} 520 490 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 520 460 0 1 {name=l68 lab=VSS}
T {OUT driver on VDD} 1060 -110 0 0 0.25 0.25 {}
T {OUT edges of 1 to 4.5 ns into 100 fF. The NMOS is on through
power-down, so its gate is kept small because thin-oxide
tunnelling is about 4 nA/um2 at fast 70 C.} 1060 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 40 0 0 {name=M18 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 10 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1080 40 0 0 {name=l70 lab=Y}
C {lab_pin.sym} 1120 70 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 1120 40 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 180 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 150 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 1080 180 0 0 {name=l74 lab=Y}
C {lab_pin.sym} 1120 210 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1120 180 0 1 {name=l76 lab=VSS}
T {estimated wire loads} 1460 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l77 lab=Q1}
C {lab_pin.sym} 1500 30 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l79 lab=Q2}
C {lab_pin.sym} 1620 30 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 160 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 130 0 1 {name=l81 lab=ISO}
C {lab_pin.sym} 1500 190 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1620 160 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l83 lab=OUT}
C {lab_pin.sym} 1620 190 0 1 {name=l84 lab=VSS}
