v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
gm.sch   PMOS transconductor, switched-capacitor degeneration
============================================================} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -360 -560 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -360 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -500 0 0 {name=p3 lab=VLOOP}
C {ipin.sym} -360 -470 0 0 {name=p4 lab=VCASP}
C {ipin.sym} -360 -440 0 0 {name=p5 lab=IN}
C {ipin.sym} -360 -410 0 0 {name=p6 lab=INREF}
C {ipin.sym} -360 -380 0 0 {name=p7 lab=LK}
C {iopin.sym} -360 -350 0 0 {name=p8 lab=IOUT}
T {clock phases (non-overlapping)} -140 -670 0 0 0.25 0.25 {}
T {PHA = NOR(LK, PHB) and PHBB = NAND(LK, PHAB), so each TG turns on
only after the other TG's last gate has switched. Delays of a few ns
are enough at 32.768 kHz, so the gates are small and long.} -140 -640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -520 0 0 {name=M1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -550 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -120 -520 0 0 {name=l2 lab=LK}
C {lab_pin.sym} -80 -490 0 1 {name=l3 lab=NA}
C {lab_pin.sym} -80 -520 0 1 {name=l4 lab=VDDA}
T {NOR pull-up, series pair} -140 -480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -380 0 0 {name=M2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -410 0 1 {name=l5 lab=NA}
C {lab_pin.sym} -120 -380 0 0 {name=l6 lab=PHB}
C {lab_pin.sym} -80 -350 0 1 {name=l7 lab=PHA}
C {lab_pin.sym} -80 -380 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -380 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -410 0 1 {name=l9 lab=PHA}
C {lab_pin.sym} 80 -380 0 0 {name=l10 lab=LK}
C {lab_pin.sym} 120 -350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 -380 0 1 {name=l12 lab=VSS}
T {0.15u/1u for low leakage} 60 -340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=M4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l13 lab=PHA}
C {lab_pin.sym} 280 -380 0 0 {name=l14 lab=PHB}
C {lab_pin.sym} 320 -350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -380 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -520 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -550 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 480 -520 0 0 {name=l18 lab=PHA}
C {lab_pin.sym} 520 -490 0 1 {name=l19 lab=PHAB}
C {lab_pin.sym} 520 -520 0 1 {name=l20 lab=VDDA}
T {PHA inverter} 460 -480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -380 0 0 {name=M6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -410 0 1 {name=l21 lab=PHAB}
C {lab_pin.sym} 480 -380 0 0 {name=l22 lab=PHA}
C {lab_pin.sym} 520 -350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -380 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -520 0 0 {name=M7 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -550 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 680 -520 0 0 {name=l26 lab=LK}
C {lab_pin.sym} 720 -490 0 1 {name=l27 lab=PHBB}
C {lab_pin.sym} 720 -520 0 1 {name=l28 lab=VDDA}
T {NAND pull-ups} 660 -480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -520 0 0 {name=M8 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -550 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 880 -520 0 0 {name=l30 lab=PHAB}
C {lab_pin.sym} 920 -490 0 1 {name=l31 lab=PHBB}
C {lab_pin.sym} 920 -520 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=M9 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -410 0 1 {name=l33 lab=PHBB}
C {lab_pin.sym} 680 -380 0 0 {name=l34 lab=LK}
C {lab_pin.sym} 720 -350 0 1 {name=l35 lab=NB}
C {lab_pin.sym} 720 -380 0 1 {name=l36 lab=VSS}
T {stacked pull-down} 660 -340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=M10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l37 lab=NB}
C {lab_pin.sym} 680 -240 0 0 {name=l38 lab=PHAB}
C {lab_pin.sym} 720 -210 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 -240 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -520 0 0 {name=M11 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -550 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1080 -520 0 0 {name=l42 lab=PHBB}
C {lab_pin.sym} 1120 -490 0 1 {name=l43 lab=PHB}
C {lab_pin.sym} 1120 -520 0 1 {name=l44 lab=VDDA}
T {PHB inverter} 1060 -480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -380 0 0 {name=M12 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=l45 lab=PHB}
C {lab_pin.sym} 1080 -380 0 0 {name=l46 lab=PHBB}
C {lab_pin.sym} 1120 -350 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 -380 0 1 {name=l48 lab=VSS}
T {tails from VLOOP, cascoded} -140 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=M13 l=20u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} -120 0 0 0 {name=l50 lab=VLOOP}
C {lab_pin.sym} -80 30 0 1 {name=l51 lab=TA}
C {lab_pin.sym} -80 0 0 1 {name=l52 lab=VDDA}
T {about 1.5 I_UNIT, same L as the loop device} -140 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M14 l=20u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=l54 lab=VLOOP}
C {lab_pin.sym} 220 30 0 1 {name=l55 lab=TB}
C {lab_pin.sym} 220 0 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 140 0 0 {name=M15 l=20u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 110 0 1 {name=l57 lab=TA}
C {lab_pin.sym} -120 140 0 0 {name=l58 lab=VCASP}
C {lab_pin.sym} -80 170 0 1 {name=l59 lab=SA}
C {lab_pin.sym} -80 140 0 1 {name=l60 lab=VDDA}
T {cascode keeps the switching off VLOOP} -140 180 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=M16 l=20u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l61 lab=TB}
C {lab_pin.sym} 180 140 0 0 {name=l62 lab=VCASP}
C {lab_pin.sym} 220 170 0 1 {name=l63 lab=SB}
C {lab_pin.sym} 220 140 0 1 {name=l64 lab=VDDA}
T {input pair} -140 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 340 0 0 {name=M17 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 310 0 1 {name=l65 lab=SA}
C {lab_pin.sym} -120 340 0 0 {name=l66 lab=IN}
C {lab_pin.sym} -80 370 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -80 340 0 1 {name=l68 lab=SA}
T {bulk at source: Vsg 0.27 V at ss,
headroom for IN at 0.4 V} -140 380 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=M18 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l69 lab=SB}
C {lab_pin.sym} 180 340 0 0 {name=l70 lab=INREF}
C {lab_pin.sym} 220 370 0 1 {name=l71 lab=DN}
C {lab_pin.sym} 220 340 0 1 {name=l72 lab=SB}
T {switched-capacitor degeneration} 560 -110 0 0 0.25 0.25 {}
T {CS moves C (VA - VB) from SA to SB once a lock period,
G = f_LK C when SA and SB settle inside each phase} 560 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M19 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l73 lab=SA}
C {lab_pin.sym} 580 60 0 0 {name=l74 lab=PHA}
C {lab_pin.sym} 620 90 0 1 {name=l75 lab=CS}
C {lab_pin.sym} 620 60 0 1 {name=l76 lab=VSS}
T {TG to SA, under 100 kOhm
at every corner} 560 100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=M20 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l77 lab=CS}
C {lab_pin.sym} 780 60 0 0 {name=l78 lab=PHAB}
C {lab_pin.sym} 820 90 0 1 {name=l79 lab=SA}
C {lab_pin.sym} 820 60 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M21 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l81 lab=SB}
C {lab_pin.sym} 980 60 0 0 {name=l82 lab=PHB}
C {lab_pin.sym} 1020 90 0 1 {name=l83 lab=CS}
C {lab_pin.sym} 1020 60 0 1 {name=l84 lab=VSS}
T {TG to SB} 960 100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=M22 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l85 lab=CS}
C {lab_pin.sym} 1180 60 0 0 {name=l86 lab=PHBB}
C {lab_pin.sym} 1220 90 0 1 {name=l87 lab=SB}
C {lab_pin.sym} 1220 60 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 700 260 0 0 {name=C1 model=cap_cmim w=20e-6 l=19.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l89 lab=CS}
C {lab_pin.sym} 700 290 0 1 {name=l90 lab=VSS}
T {0.58 pF: G = 19 pA/mV at 32.768 kHz} 660 300 0 0 0.16 0.16 {}
T {output mirror, self-cascoded} 560 380 0 0 0.25 0.25 {}
T {A plain lv NMOS mirror gains about 20 % from its output drain
voltage in weak inversion. The wide upper devices hold both
lower drains at nearly the same voltage.} 560 410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M23 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l91 lab=DN}
C {lab_pin.sym} 580 500 0 0 {name=l92 lab=DN}
C {lab_pin.sym} 620 530 0 1 {name=l93 lab=CN1}
C {lab_pin.sym} 620 500 0 1 {name=l94 lab=VSS}
T {wide, low Vgs} 560 540 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=M24 l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l95 lab=CN1}
C {lab_pin.sym} 580 640 0 0 {name=l96 lab=DN}
C {lab_pin.sym} 620 670 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 620 640 0 1 {name=l98 lab=VSS}
T {80 um2 for 2 % mirror sigma} 560 680 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M25 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l99 lab=IOUT}
C {lab_pin.sym} 880 500 0 0 {name=l100 lab=DN}
C {lab_pin.sym} 920 530 0 1 {name=l101 lab=CN2}
C {lab_pin.sym} 920 500 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=M26 l=40u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l103 lab=CN2}
C {lab_pin.sym} 880 640 0 0 {name=l104 lab=DN}
C {lab_pin.sym} 920 670 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 920 640 0 1 {name=l106 lab=VSS}
T {estimated wire loads} 1260 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l107 lab=IOUT}
C {lab_pin.sym} 1300 30 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l109 lab=LK}
C {lab_pin.sym} 1420 30 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l111 lab=IN}
C {lab_pin.sym} 1540 30 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 160 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 130 0 1 {name=l113 lab=INREF}
C {lab_pin.sym} 1300 190 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 160 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l115 lab=VLOOP}
C {lab_pin.sym} 1420 190 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 160 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1540 130 0 1 {name=l117 lab=VCASP}
C {lab_pin.sym} 1540 190 0 1 {name=l118 lab=VSS}
