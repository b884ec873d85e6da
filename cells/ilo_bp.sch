v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -600 -660 0 0 0.3 0.3 {}
T {ilo_bp   ILO2, band-pass oscillator r = 0.27, with replica} -600 -630 0 0 0.3 0.3 {}
T {==========================================================} -600 -600 0 0 0.3 0.3 {}
C {iopin.sym} -600 -540 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -510 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -480 0 0 {name=p3 lab=ICH}
C {iopin.sym} -600 -450 0 0 {name=p4 lab=IREP}
C {ipin.sym} -600 -420 0 0 {name=p5 lab=VCASP}
C {ipin.sym} -600 -390 0 0 {name=p6 lab=VBP}
C {ipin.sym} -600 -330 0 0 {name=p8 lab=LK}
C {ipin.sym} -600 -300 0 0 {name=p9 lab=RUN}
C {ipin.sym} -600 -270 0 0 {name=p10 lab=RUNA}
C {ipin.sym} -600 -240 0 0 {name=p11 lab=RUNB}
C {opin.sym} -600 -210 0 0 {name=p12 lab=Q}
C {opin.sym} -600 -180 0 0 {name=p13 lab=QB}
C {opin.sym} -600 -150 0 0 {name=p14 lab=TRA}
C {opin.sym} -600 -120 0 0 {name=p15 lab=TRB}
T {local cascodes} -300 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=ICH}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=VCASP}
C {lab_pin.sym} -280 -170 0 1 {name=l3 lab=ICHL}
C {lab_pin.sym} -280 -200 0 1 {name=l4 lab=VDDA}
T {ILO2 charge, 2 fF drain} -260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -50 0 0 {name=MCR l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l5 lab=IREP}
C {lab_pin.sym} -320 -50 0 0 {name=l6 lab=VCASP}
C {lab_pin.sym} -280 -20 0 1 {name=l7 lab=IREPL}
C {lab_pin.sym} -280 -50 0 1 {name=l8 lab=VDDA}
T {replica charge, same device} -260 -100 0 0 0.2 0.2 {}
T {comparator source reference of ILO2} -300 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 150 0 0 {name=MV1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -320 150 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} -280 180 0 1 {name=l11 lab=VS}
C {lab_pin.sym} -280 150 0 1 {name=l12 lab=VDDA}
T {one 5 nA unit} -260 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=MV2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l13 lab=VS}
C {lab_pin.sym} -320 300 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -280 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -280 300 0 1 {name=l16 lab=VS}
T {diode to VSS, VS about 0.25 V, own well} -260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 270 0 1 {name=l17 lab=VS}
C {lab_pin.sym} -100 330 0 1 {name=l18 lab=VSS}
T {600 fF, absorbs the trip current} -80 350 0 0 0.2 0.2 {}
T {replica's own comparator source reference, the same devices:} -900 50 0 0 0.25 0.25 {}
T {the replica sides trip in alternate lock periods and would move ILO2's VS with them} -900 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 150 0 0 {name=MVR1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 120 0 1 {name=l200 lab=VDDA}
C {lab_pin.sym} -920 150 0 0 {name=l201 lab=VBP}
C {lab_pin.sym} -880 180 0 1 {name=l202 lab=VSR}
C {lab_pin.sym} -880 150 0 1 {name=l203 lab=VDDA}
T {one 5 nA unit, as MV1} -860 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 300 0 0 {name=MVR2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 270 0 1 {name=l204 lab=VSR}
C {lab_pin.sym} -920 300 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} -880 330 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} -880 300 0 1 {name=l207 lab=VSR}
T {diode to VSS, as MV2} -860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 300 0 0 {name=CVR model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 270 0 1 {name=l208 lab=VSR}
C {lab_pin.sym} -700 330 0 1 {name=l209 lab=VSS}
T {600 fF, as CV} -680 350 0 0 0.2 0.2 {}
T {ILO2, locked to Q1} 300 -300 0 0 0.25 0.25 {}
C {ilo_osc.sym} 300 -100 0 0 {name=XO}
C {lab_pin.sym} 220 -240 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 220 -220 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 220 -180 0 0 {name=l22 lab=VCASP}
C {lab_pin.sym} 220 -160 0 0 {name=l23 lab=VS}
C {lab_pin.sym} 220 -140 0 0 {name=l24 lab=ICHL}
C {lab_pin.sym} 220 -120 0 0 {name=l25 lab=LK}
C {lab_pin.sym} 220 -100 0 0 {name=l26 lab=RUN}
C {lab_pin.sym} 380 -200 0 1 {name=l27 lab=Q}
C {lab_pin.sym} 380 -180 0 1 {name=l28 lab=QB}
C {lab_pin.sym} 380 -140 0 1 {name=l29 lab=CLA}
C {lab_pin.sym} 380 -120 0 1 {name=l30 lab=CLB}
C {lab_pin.sym} 380 -100 0 1 {name=l31 lab=CIA}
C {lab_pin.sym} 380 -80 0 1 {name=l32 lab=CIB}
T {replica sides, ramped one after the other by the centring loop} 300 150 0 0 0.25 0.25 {}
C {ilo_side.sym} 300 350 0 0 {name=XRA}
C {lab_pin.sym} 220 230 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 220 250 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 220 270 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 220 290 0 0 {name=l36 lab=VCASP}
C {lab_pin.sym} 220 310 0 0 {name=l37 lab=VSR}
C {lab_pin.sym} 220 330 0 0 {name=l38 lab=IREPL}
C {lab_pin.sym} 220 350 0 0 {name=l39 lab=RUNAN}
C {lab_pin.sym} 220 370 0 0 {name=l40 lab=RUNAN}
C {lab_pin.sym} 220 390 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 220 410 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 380 330 0 1 {name=l43 lab=CLRA}
C {lab_pin.sym} 380 350 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 380 370 0 1 {name=l45 lab=TRA}
C {ilo_side.sym} 300 700 0 0 {name=XRB}
C {lab_pin.sym} 220 580 0 0 {name=l46 lab=VDDA}
C {lab_pin.sym} 220 600 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 220 620 0 0 {name=l48 lab=VBP}
C {lab_pin.sym} 220 640 0 0 {name=l49 lab=VCASP}
C {lab_pin.sym} 220 660 0 0 {name=l50 lab=VSR}
C {lab_pin.sym} 220 680 0 0 {name=l51 lab=IREPL}
C {lab_pin.sym} 220 700 0 0 {name=l52 lab=RUNA}
C {lab_pin.sym} 220 720 0 0 {name=l53 lab=RUNBN}
C {lab_pin.sym} 220 740 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 220 760 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 380 680 0 1 {name=l56 lab=CLRB}
C {lab_pin.sym} 380 700 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 380 720 0 1 {name=l58 lab=TRB}
T {the replica's injection switches stay off but load its node as in ILO2} 420 420 0 0 0.2 0.2 {}
T {replica run inverters} -300 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} -320 600 0 0 {name=l60 lab=RUNA}
C {lab_pin.sym} -280 630 0 1 {name=l61 lab=RUNAN}
C {lab_pin.sym} -280 600 0 1 {name=l62 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 720 0 0 {name=MN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 690 0 1 {name=l63 lab=RUNAN}
C {lab_pin.sym} -320 720 0 0 {name=l64 lab=RUNA}
C {lab_pin.sym} -280 750 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} -280 720 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} -120 600 0 0 {name=l68 lab=RUNB}
C {lab_pin.sym} -80 630 0 1 {name=l69 lab=RUNBN}
C {lab_pin.sym} -80 600 0 1 {name=l70 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 720 0 0 {name=MN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 690 0 1 {name=l71 lab=RUNBN}
C {lab_pin.sym} -120 720 0 0 {name=l72 lab=RUNB}
C {lab_pin.sym} -80 750 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} -80 720 0 1 {name=l74 lab=VSS}
T {C_L, C_INJ and the replica loads} 800 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CLA model=cap_cmim w=17.375e-6 l=17.375e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l75 lab=CLA}
C {lab_pin.sym} 800 -170 0 1 {name=l76 lab=VSS}
T {C_L, 453 fF by area (434 fF at 17 um); 17.375 um a side centres the static duty at tt} 820 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CLB model=cap_cmim w=17.375e-6 l=17.375e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l77 lab=CLB}
C {lab_pin.sym} 1000 -170 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CIA model=cap_cmim w=9.0e-6 l=9.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l79 lab=CIA}
C {lab_pin.sym} 800 30 0 1 {name=l80 lab=VSS}
T {C_INJ, 123 fF for r = 0.27} 820 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CIB model=cap_cmim w=9.0e-6 l=9.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l81 lab=CIB}
C {lab_pin.sym} 1000 30 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CLRA model=cap_cmim w=18.1e-6 l=18.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l83 lab=CLRA}
C {lab_pin.sym} 800 230 0 1 {name=l84 lab=VSS}
T {replica node 19/17 of an ILO2 side at equal current} 820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CLRB model=cap_cmim w=18.1e-6 l=18.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l85 lab=CLRB}
C {lab_pin.sym} 1000 230 0 1 {name=l86 lab=VSS}
T {fast start of VS and VSR while RUN is low} -900 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 910 0 0 {name=MVF1 l=10u w=1u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 880 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} -320 910 0 0 {name=l212 lab=VBP}
C {lab_pin.sym} -280 940 0 1 {name=l213 lab=VSX}
C {lab_pin.sym} -280 910 0 1 {name=l214 lab=VDDA}
T {nine more 5 nA units while RUN is low: VS settles several times sooner} -260 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1040 0 0 {name=MVFS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1010 0 1 {name=l215 lab=VSX}
C {lab_pin.sym} -320 1040 0 0 {name=l216 lab=RUN}
C {lab_pin.sym} -280 1070 0 1 {name=l217 lab=VS}
C {lab_pin.sym} -280 1040 0 1 {name=l218 lab=VDDA}
T {switch, off once RUN is high} -260 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 910 0 0 {name=MVF2 l=2u w=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 880 0 1 {name=l219 lab=VS}
C {lab_pin.sym} 80 910 0 0 {name=l220 lab=VG2}
C {lab_pin.sym} 120 940 0 1 {name=l221 lab=VG2}
C {lab_pin.sym} 120 910 0 1 {name=l222 lab=VS}
T {nine MV2 at nine times its current: VS keeps its level when they let go} 140 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1040 0 0 {name=MVFN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l223 lab=VG2}
C {lab_pin.sym} 80 1040 0 0 {name=l224 lab=RUNN}
C {lab_pin.sym} 120 1070 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 120 1040 0 1 {name=l226 lab=VSS}
T {switch, off once RUN is high} 140 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 910 0 0 {name=MVFR1 l=10u w=1u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 880 0 1 {name=l227 lab=VDDA}
C {lab_pin.sym} -920 910 0 0 {name=l228 lab=VBP}
C {lab_pin.sym} -880 940 0 1 {name=l229 lab=VSRX}
C {lab_pin.sym} -880 910 0 1 {name=l230 lab=VDDA}
T {as MVF1, for VSR} -860 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1040 0 0 {name=MVFRS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1010 0 1 {name=l231 lab=VSRX}
C {lab_pin.sym} -920 1040 0 0 {name=l232 lab=RUN}
C {lab_pin.sym} -880 1070 0 1 {name=l233 lab=VSR}
C {lab_pin.sym} -880 1040 0 1 {name=l234 lab=VDDA}
T {switch, as MVFS} -860 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 910 0 0 {name=MVFR2 l=2u w=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 880 0 1 {name=l235 lab=VSR}
C {lab_pin.sym} -620 910 0 0 {name=l236 lab=VGR2}
C {lab_pin.sym} -580 940 0 1 {name=l237 lab=VGR2}
C {lab_pin.sym} -580 910 0 1 {name=l238 lab=VSR}
T {nine MVR2, as MVF2} -560 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1040 0 0 {name=MVFRN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 1010 0 1 {name=l239 lab=VGR2}
C {lab_pin.sym} -620 1040 0 0 {name=l240 lab=RUNN}
C {lab_pin.sym} -580 1070 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} -580 1040 0 1 {name=l242 lab=VSS}
T {switch, as MVFN} -560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 910 0 0 {name=MRP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 880 0 1 {name=l243 lab=VDDA}
C {lab_pin.sym} 480 910 0 0 {name=l244 lab=RUN}
C {lab_pin.sym} 520 940 0 1 {name=l245 lab=RUNN}
C {lab_pin.sym} 520 910 0 1 {name=l246 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1040 0 0 {name=MRN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1010 0 1 {name=l247 lab=RUNN}
C {lab_pin.sym} 480 1040 0 0 {name=l248 lab=RUN}
C {lab_pin.sym} 520 1070 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 520 1040 0 1 {name=l250 lab=VSS}
T {RUN inverter, shared} 540 860 0 0 0.2 0.2 {}
