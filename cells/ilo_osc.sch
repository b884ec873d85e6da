v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -600 -760 0 0 0.3 0.3 {}
T {ilo_osc   two-sided relaxation oscillator with NOR latch} -600 -730 0 0 0.3 0.3 {}
T {==========================================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -640 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -580 0 0 {name=p3 lab=VBP}
C {ipin.sym} -600 -550 0 0 {name=p4 lab=VCASP}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=VS}
C {iopin.sym} -600 -490 0 0 {name=p6 lab=ICH}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=LK}
C {ipin.sym} -600 -430 0 0 {name=p8 lab=RUN}
C {opin.sym} -600 -400 0 0 {name=p9 lab=Q}
C {opin.sym} -600 -370 0 0 {name=p10 lab=QB}
C {iopin.sym} -600 -340 0 0 {name=p11 lab=CLA}
C {iopin.sym} -600 -310 0 0 {name=p12 lab=CLB}
C {iopin.sym} -600 -280 0 0 {name=p13 lab=CIA}
C {iopin.sym} -600 -250 0 0 {name=p14 lab=CIB}
T {side A charges while Q is high, side B while Q is low} -300 -200 0 0 0.25 0.25 {}
C {ilo_side.sym} -200 0 0 0 {name=XA}
C {lab_pin.sym} -280 -120 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -280 -100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -280 -80 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} -280 -60 0 0 {name=l4 lab=VCASP}
C {lab_pin.sym} -280 -40 0 0 {name=l5 lab=VS}
C {lab_pin.sym} -280 -20 0 0 {name=l6 lab=ICH}
C {lab_pin.sym} -280 0 0 0 {name=l7 lab=QN}
C {lab_pin.sym} -280 20 0 0 {name=l8 lab=RSTA}
C {lab_pin.sym} -280 40 0 0 {name=l9 lab=LKP}
C {lab_pin.sym} -280 60 0 0 {name=l10 lab=LKN}
C {lab_pin.sym} -120 -20 0 1 {name=l11 lab=CLA}
C {lab_pin.sym} -120 0 0 1 {name=l12 lab=CIA}
C {lab_pin.sym} -120 20 0 1 {name=l13 lab=TRA}
C {ilo_side.sym} -200 400 0 0 {name=XB}
C {lab_pin.sym} -280 280 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} -280 300 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -280 320 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} -280 340 0 0 {name=l17 lab=VCASP}
C {lab_pin.sym} -280 360 0 0 {name=l18 lab=VS}
C {lab_pin.sym} -280 380 0 0 {name=l19 lab=ICH}
C {lab_pin.sym} -280 400 0 0 {name=l20 lab=Q}
C {lab_pin.sym} -280 420 0 0 {name=l21 lab=RSTB}
C {lab_pin.sym} -280 440 0 0 {name=l22 lab=LKN}
C {lab_pin.sym} -280 460 0 0 {name=l23 lab=LKP}
C {lab_pin.sym} -120 380 0 1 {name=l24 lab=CLB}
C {lab_pin.sym} -120 400 0 1 {name=l25 lab=CIB}
C {lab_pin.sym} -120 420 0 1 {name=l26 lab=TRB}
T {NOR latch, Q = NOR(TRA, QB)} 200 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 180 -200 0 0 {name=l28 lab=TRA}
C {lab_pin.sym} 220 -170 0 1 {name=l29 lab=NA}
C {lab_pin.sym} 220 -200 0 1 {name=l30 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l31 lab=NA}
C {lab_pin.sym} 180 -80 0 0 {name=l32 lab=QB}
C {lab_pin.sym} 220 -50 0 1 {name=l33 lab=Q}
C {lab_pin.sym} 220 -80 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l35 lab=Q}
C {lab_pin.sym} 180 40 0 0 {name=l36 lab=TRA}
C {lab_pin.sym} 220 70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 220 40 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l39 lab=Q}
C {lab_pin.sym} 180 160 0 0 {name=l40 lab=QB}
C {lab_pin.sym} 220 190 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l42 lab=VSS}
T {NOR latch, QB = NOR(TRB, Q)} 500 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 480 -200 0 0 {name=l44 lab=TRB}
C {lab_pin.sym} 520 -170 0 1 {name=l45 lab=NB}
C {lab_pin.sym} 520 -200 0 1 {name=l46 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=MP4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l47 lab=NB}
C {lab_pin.sym} 480 -80 0 0 {name=l48 lab=Q}
C {lab_pin.sym} 520 -50 0 1 {name=l49 lab=QB}
C {lab_pin.sym} 520 -80 0 1 {name=l50 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MN3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l51 lab=QB}
C {lab_pin.sym} 480 40 0 0 {name=l52 lab=TRB}
C {lab_pin.sym} 520 70 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 520 40 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MN4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l55 lab=QB}
C {lab_pin.sym} 480 160 0 0 {name=l56 lab=Q}
C {lab_pin.sym} 520 190 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 520 160 0 1 {name=l58 lab=VSS}
T {local inverter of Q} 800 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 780 -200 0 0 {name=l60 lab=Q}
C {lab_pin.sym} 820 -170 0 1 {name=l61 lab=QN}
C {lab_pin.sym} 820 -200 0 1 {name=l62 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=MN5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l63 lab=QN}
C {lab_pin.sym} 780 -80 0 0 {name=l64 lab=Q}
C {lab_pin.sym} 820 -50 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l66 lab=VSS}
T {RSTA = NAND(Q, RUN): both loads reset until RUN} 200 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MP6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 180 400 0 0 {name=l68 lab=Q}
C {lab_pin.sym} 220 430 0 1 {name=l69 lab=RSTA}
C {lab_pin.sym} 220 400 0 1 {name=l70 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MP7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 180 520 0 0 {name=l72 lab=RUN}
C {lab_pin.sym} 220 550 0 1 {name=l73 lab=RSTA}
C {lab_pin.sym} 220 520 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MN6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l75 lab=RSTA}
C {lab_pin.sym} 180 640 0 0 {name=l76 lab=Q}
C {lab_pin.sym} 220 670 0 1 {name=l77 lab=XRA}
C {lab_pin.sym} 220 640 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MN7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l79 lab=XRA}
C {lab_pin.sym} 180 760 0 0 {name=l80 lab=RUN}
C {lab_pin.sym} 220 790 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 220 760 0 1 {name=l82 lab=VSS}
T {RSTB = NAND(QN, RUN)} 500 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MP8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 480 400 0 0 {name=l84 lab=QN}
C {lab_pin.sym} 520 430 0 1 {name=l85 lab=RSTB}
C {lab_pin.sym} 520 400 0 1 {name=l86 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=MP9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 480 520 0 0 {name=l88 lab=RUN}
C {lab_pin.sym} 520 550 0 1 {name=l89 lab=RSTB}
C {lab_pin.sym} 520 520 0 1 {name=l90 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=MN8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l91 lab=RSTB}
C {lab_pin.sym} 480 640 0 0 {name=l92 lab=QN}
C {lab_pin.sym} 520 670 0 1 {name=l93 lab=XRB}
C {lab_pin.sym} 520 640 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 760 0 0 {name=MN9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 730 0 1 {name=l95 lab=XRB}
C {lab_pin.sym} 480 760 0 0 {name=l96 lab=RUN}
C {lab_pin.sym} 520 790 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 520 760 0 1 {name=l98 lab=VSS}
T {lock phases, break-before-make: LKN = NOR(LK, LKP), LKP = NOR(LKX, LKN)} 800 300 0 0 0.25 0.25 {}
T {so MI1 and MI2 of a side are never on together and C_L keeps its charge} 800 330 0 0 0.2 0.2 {}
T {LKX = NOT LK} 1400 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MP12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l201 lab=VDDA}
C {lab_pin.sym} 1380 400 0 0 {name=l202 lab=LK}
C {lab_pin.sym} 1420 430 0 1 {name=l203 lab=LKX}
C {lab_pin.sym} 1420 400 0 1 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MN12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l205 lab=LKX}
C {lab_pin.sym} 1380 520 0 0 {name=l206 lab=LK}
C {lab_pin.sym} 1420 550 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1420 520 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 780 400 0 0 {name=l210 lab=LK}
C {lab_pin.sym} 820 430 0 1 {name=l211 lab=NLN}
C {lab_pin.sym} 820 400 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MP10B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l213 lab=NLN}
C {lab_pin.sym} 780 520 0 0 {name=l214 lab=LKP}
C {lab_pin.sym} 820 550 0 1 {name=l215 lab=LKN}
C {lab_pin.sym} 820 520 0 1 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MN10 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l217 lab=LKN}
C {lab_pin.sym} 780 640 0 0 {name=l218 lab=LK}
C {lab_pin.sym} 820 670 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 820 640 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 760 0 0 {name=MN10B l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l221 lab=LKN}
C {lab_pin.sym} 780 760 0 0 {name=l222 lab=LKP}
C {lab_pin.sym} 820 790 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 820 760 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MP11 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l225 lab=VDDA}
C {lab_pin.sym} 1080 400 0 0 {name=l226 lab=LKX}
C {lab_pin.sym} 1120 430 0 1 {name=l227 lab=NLP}
C {lab_pin.sym} 1120 400 0 1 {name=l228 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=MP11B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l229 lab=NLP}
C {lab_pin.sym} 1080 520 0 0 {name=l230 lab=LKN}
C {lab_pin.sym} 1120 550 0 1 {name=l231 lab=LKP}
C {lab_pin.sym} 1120 520 0 1 {name=l232 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 640 0 0 {name=MN11 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 610 0 1 {name=l233 lab=LKP}
C {lab_pin.sym} 1080 640 0 0 {name=l234 lab=LKX}
C {lab_pin.sym} 1120 670 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1120 640 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 760 0 0 {name=MN11B l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 730 0 1 {name=l237 lab=LKP}
C {lab_pin.sym} 1080 760 0 0 {name=l238 lab=LKN}
C {lab_pin.sym} 1120 790 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1120 760 0 1 {name=l240 lab=VSS}
T {minimum inverters and NORs: each phase drives two 0.15u/0.13u switch gates} 800 860 0 0 0.2 0.2 {}
