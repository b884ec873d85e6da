v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -600 -760 0 0 0.3 0.3 {}
T {bias   reference mirrors, centring loop and trim} -600 -730 0 0 0.3 0.3 {}
T {==========================================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -640 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -610 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -580 0 0 {name=p3 lab=IREF}
C {ipin.sym} -600 -550 0 0 {name=p4 lab=LK}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=RUN}
C {ipin.sym} -600 -490 0 0 {name=p6 lab=TRIM0}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -600 -430 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} -600 -400 0 0 {name=p9 lab=TRIM3}
C {ipin.sym} -600 -370 0 0 {name=p10 lab=TRA}
C {ipin.sym} -600 -340 0 0 {name=p11 lab=TRB}
C {opin.sym} -600 -310 0 0 {name=p12 lab=RUNA}
C {opin.sym} -600 -280 0 0 {name=p13 lab=RUNB}
C {opin.sym} -600 -250 0 0 {name=p14 lab=VBN}
C {opin.sym} -600 -220 0 0 {name=p15 lab=VCASP}
C {opin.sym} -600 -190 0 0 {name=p16 lab=VLOOP}
C {iopin.sym} -600 -160 0 0 {name=p17 lab=ICH1}
C {iopin.sym} -600 -130 0 0 {name=p18 lab=ICH2}
C {iopin.sym} -600 -100 0 0 {name=p19 lab=IREP}
T {IREF also serves as VBP, the 5 nA PMOS unit gate} -600 -60 0 0 0.2 0.2 {}
T {reference} 0 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MR l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=IREF}
C {lab_pin.sym} 20 -560 0 1 {name=l4 lab=VDDA}
T {IREF diode, unit 1u/10u at 5 nA} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MB1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} -20 -420 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 20 -390 0 1 {name=l7 lab=VBN}
C {lab_pin.sym} 20 -420 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MB2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=VSS}
T {VBN diode, NMOS unit 0.5u/10u at 5 nA} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MK2 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 -160 0 0 {name=l14 lab=VCASP}
C {lab_pin.sym} 20 -130 0 1 {name=l15 lab=VCASP}
C {lab_pin.sym} 20 -160 0 1 {name=l16 lab=VDDA}
T {weak diode, VCASP about VDDA - 0.5 V} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MK1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=VCASP}
C {lab_pin.sym} -20 -40 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 20 -10 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPD l=20u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=PDS}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=VLOOP}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=VPD}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=VDDA}
T {preset, three units on VLOOP closed round the follower while RUN is low: 13.2 nA, 6.6 mV/us on VLOOPC, crossover below the boosted follower's pole} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=MPDS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l310 lab=VDDA}
C {lab_pin.sym} -320 100 0 0 {name=l311 lab=RUN}
C {lab_pin.sym} -280 130 0 1 {name=l312 lab=PDS}
C {lab_pin.sym} -280 100 0 1 {name=l313 lab=VDDA}
T {preset off while RUN is high} -260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MP0 l=10u w=1.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=VPD}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=VSS}
T {13.2 nA, three typical unit currents} 40 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MDD l=12u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=VLOOP}
C {lab_pin.sym} -20 360 0 0 {name=l30 lab=VD}
C {lab_pin.sym} 20 390 0 1 {name=l31 lab=VD}
C {lab_pin.sym} 20 360 0 1 {name=l32 lab=VLOOP}
T {dummy node VD, one follower drop below VLOOP, so at VLOOPC within mV: 1/3 of MF's w/l at 1/3 of its current} 40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MD0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=VD}
C {lab_pin.sym} -20 480 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=VSS}
T {loop masters, gates on VLOOP, one unit is 2u/20u} 600 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=M1 l=20u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 580 -560 0 0 {name=l38 lab=VLOOP}
C {lab_pin.sym} 620 -530 0 1 {name=l39 lab=ICH1}
C {lab_pin.sym} 620 -560 0 1 {name=l40 lab=VDDA}
T {ILO1 base, 5 units, gm sinks its share} 640 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=M2 l=20u w=6.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 580 -420 0 0 {name=l42 lab=VLOOP}
C {lab_pin.sym} 620 -390 0 1 {name=l43 lab=ICH2}
C {lab_pin.sym} 620 -420 0 1 {name=l44 lab=VDDA}
T {ILO2, 100.6 % of the replica at the 9.0 um C_INJ, 129 um2 for mismatch} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -280 0 0 {name=M3 l=20u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 580 -280 0 0 {name=l46 lab=VLOOP}
C {lab_pin.sym} 620 -250 0 1 {name=l47 lab=IREP}
C {lab_pin.sym} 620 -280 0 1 {name=l48 lab=VDDA}
T {replica, equal to ILO2 at mid code, 3.2 units} 640 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -280 0 0 {name=CLPA model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -310 0 1 {name=l49 lab=VLOOPC}
C {lab_pin.sym} 800 -250 0 1 {name=l50 lab=VDDA}
T {loop capacitor 2 pF, half to each rail: at header turn-on VLOOPC starts at VDDA/2, near lock, not at VDDA} 720 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 -280 0 0 {name=CLPB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 -310 0 1 {name=l320 lab=VLOOPC}
C {lab_pin.sym} 880 -250 0 1 {name=l321 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MFB l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l184 lab=VDDA}
C {lab_pin.sym} 980 -400 0 0 {name=l185 lab=IREF}
C {lab_pin.sym} 1020 -370 0 1 {name=l186 lab=VLOOP}
C {lab_pin.sym} 1020 -400 0 1 {name=l187 lab=VDDA}
T {follower bias, 20 nA} 1040 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -280 0 0 {name=MF l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l188 lab=VLOOP}
C {lab_pin.sym} 980 -280 0 0 {name=l189 lab=VLOOPC}
C {lab_pin.sym} 1020 -250 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1020 -280 0 1 {name=l191 lab=VLOOP}
T {source follower, 0.37 V up: the masters' gate leakage stays off VLOOPC} 1040 -330 0 0 0.2 0.2 {}
T {follower boost while RUN is low: four more follower pairs at the same current density, so VLOOP keeps its drop to VLOOPC} 3000 -480 0 0 0.2 0.2 {}
T {and slews up at 100 nA, above the preset's rate on VLOOPC, instead of 20 nA into about 10 pF of master and trim gates} 3000 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MFBF l=10u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l901 lab=VDDA}
C {lab_pin.sym} 2980 -400 0 0 {name=l902 lab=IREF}
C {lab_pin.sym} 3020 -370 0 1 {name=l903 lab=FBX}
C {lab_pin.sym} 3020 -400 0 1 {name=l904 lab=VDDA}
T {4 x 20 nA, as MFB} 3040 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=MFBS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 1 {name=l905 lab=FBX}
C {lab_pin.sym} 3180 -400 0 0 {name=l906 lab=RUN}
C {lab_pin.sym} 3220 -370 0 1 {name=l907 lab=VLOOP}
C {lab_pin.sym} 3220 -400 0 1 {name=l908 lab=VDDA}
T {on while RUN is low} 3240 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -280 0 0 {name=MFF l=4u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -310 0 1 {name=l909 lab=VLOOP}
C {lab_pin.sym} 2980 -280 0 0 {name=l910 lab=VLOOPC}
C {lab_pin.sym} 3020 -250 0 1 {name=l911 lab=FFX}
C {lab_pin.sym} 3020 -280 0 1 {name=l912 lab=VLOOP}
T {4 x MF, 20 nA each} 3040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -280 0 0 {name=MFFS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -310 0 1 {name=l913 lab=FFX}
C {lab_pin.sym} 3180 -280 0 0 {name=l914 lab=RUNN}
C {lab_pin.sym} 3220 -250 0 1 {name=l915 lab=VSS}
C {lab_pin.sym} 3220 -280 0 1 {name=l916 lab=VSS}
T {on while RUN is low} 3240 -260 0 0 0.2 0.2 {}
T {preset while RUN is low} 600 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MTN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l51 lab=VLOOPC}
C {lab_pin.sym} 580 -80 0 0 {name=l52 lab=RUNN}
C {lab_pin.sym} 620 -50 0 1 {name=l53 lab=TGM}
C {lab_pin.sym} 620 -80 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MTN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l192 lab=TGM}
C {lab_pin.sym} 580 40 0 0 {name=l193 lab=RUNN}
C {lab_pin.sym} 620 70 0 1 {name=l194 lab=VPD}
C {lab_pin.sym} 620 40 0 1 {name=l195 lab=VSS}
T {stacked minimum-length NMOS, the kit's least leaky at fast} 640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=MTPA l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l55 lab=TGM}
C {lab_pin.sym} 780 -80 0 0 {name=l56 lab=RUN}
C {lab_pin.sym} 820 -50 0 1 {name=l57 lab=VLOOPC}
C {lab_pin.sym} 820 -80 0 1 {name=l58 lab=VDDA}
T {transmission gate in two halves, open once RUN is high} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 40 0 0 {name=MTPB l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l300 lab=VPD}
C {lab_pin.sym} 780 40 0 0 {name=l301 lab=RUN}
C {lab_pin.sym} 820 70 0 1 {name=l302 lab=TGM}
C {lab_pin.sym} 820 40 0 1 {name=l303 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -80 0 0 {name=MTD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 1 {name=l304 lab=TGM}
C {lab_pin.sym} 980 -80 0 0 {name=l305 lab=RUN}
C {lab_pin.sym} 1020 -50 0 1 {name=l306 lab=VD}
C {lab_pin.sym} 1020 -80 0 1 {name=l307 lab=VSS}
T {T-switch: TGM held at VD while RUN is high, so the open halves facing VLOOPC see millivolts} 1040 -20 0 0 0.2 0.2 {}
T {trim on ILO2 after the loop, a low TRIM bit adds its step; every unit is one 0.6u/47u device, 4.9 % of ILO2 at tt} 1200 -700 0 0 0.25 0.25 {}
T {bit k is 2^(3-k) units in series, so the four steps stay binary at every corner; 0.6u units move less against the 6.44u master from tt to fast than 0.15u ones} 1200 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -580 0 0 {name=MT3A l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -610 0 1 {name=l_MT3A_s lab=VDDA}
C {lab_pin.sym} 1180 -580 0 0 {name=l_MT3A_g lab=G3}
C {lab_pin.sym} 1220 -550 0 1 {name=l_MT3A_d lab=ICH2}
C {lab_pin.sym} 1220 -580 0 1 {name=l_MT3A_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -580 0 0 {name=MT2A l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -610 0 1 {name=l_MT2A_s lab=VDDA}
C {lab_pin.sym} 1340 -580 0 0 {name=l_MT2A_g lab=G2}
C {lab_pin.sym} 1380 -550 0 1 {name=l_MT2A_d lab=T2S1}
C {lab_pin.sym} 1380 -580 0 1 {name=l_MT2A_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -580 0 0 {name=MT2B l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -610 0 1 {name=l_MT2B_s lab=T2S1}
C {lab_pin.sym} 1500 -580 0 0 {name=l_MT2B_g lab=G2}
C {lab_pin.sym} 1540 -550 0 1 {name=l_MT2B_d lab=ICH2}
C {lab_pin.sym} 1540 -580 0 1 {name=l_MT2B_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -580 0 0 {name=MT1A l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -610 0 1 {name=l_MT1A_s lab=VDDA}
C {lab_pin.sym} 1660 -580 0 0 {name=l_MT1A_g lab=G1}
C {lab_pin.sym} 1700 -550 0 1 {name=l_MT1A_d lab=T1S1}
C {lab_pin.sym} 1700 -580 0 1 {name=l_MT1A_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -580 0 0 {name=MT1B l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -610 0 1 {name=l_MT1B_s lab=T1S1}
C {lab_pin.sym} 1820 -580 0 0 {name=l_MT1B_g lab=G1}
C {lab_pin.sym} 1860 -550 0 1 {name=l_MT1B_d lab=T1S2}
C {lab_pin.sym} 1860 -580 0 1 {name=l_MT1B_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -580 0 0 {name=MT1C l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -610 0 1 {name=l_MT1C_s lab=T1S2}
C {lab_pin.sym} 1980 -580 0 0 {name=l_MT1C_g lab=G1}
C {lab_pin.sym} 2020 -550 0 1 {name=l_MT1C_d lab=T1S3}
C {lab_pin.sym} 2020 -580 0 1 {name=l_MT1C_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -580 0 0 {name=MT1D l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -610 0 1 {name=l_MT1D_s lab=T1S3}
C {lab_pin.sym} 2140 -580 0 0 {name=l_MT1D_g lab=G1}
C {lab_pin.sym} 2180 -550 0 1 {name=l_MT1D_d lab=ICH2}
C {lab_pin.sym} 2180 -580 0 1 {name=l_MT1D_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -580 0 0 {name=MT0A l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -610 0 1 {name=l_MT0A_s lab=VDDA}
C {lab_pin.sym} 2300 -580 0 0 {name=l_MT0A_g lab=G0}
C {lab_pin.sym} 2340 -550 0 1 {name=l_MT0A_d lab=T0S1}
C {lab_pin.sym} 2340 -580 0 1 {name=l_MT0A_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -440 0 0 {name=MT0B l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l_MT0B_s lab=T0S1}
C {lab_pin.sym} 1180 -440 0 0 {name=l_MT0B_g lab=G0}
C {lab_pin.sym} 1220 -410 0 1 {name=l_MT0B_d lab=T0S2}
C {lab_pin.sym} 1220 -440 0 1 {name=l_MT0B_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -440 0 0 {name=MT0C l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -470 0 1 {name=l_MT0C_s lab=T0S2}
C {lab_pin.sym} 1340 -440 0 0 {name=l_MT0C_g lab=G0}
C {lab_pin.sym} 1380 -410 0 1 {name=l_MT0C_d lab=T0S3}
C {lab_pin.sym} 1380 -440 0 1 {name=l_MT0C_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -440 0 0 {name=MT0D l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -470 0 1 {name=l_MT0D_s lab=T0S3}
C {lab_pin.sym} 1500 -440 0 0 {name=l_MT0D_g lab=G0}
C {lab_pin.sym} 1540 -410 0 1 {name=l_MT0D_d lab=T0S4}
C {lab_pin.sym} 1540 -440 0 1 {name=l_MT0D_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -440 0 0 {name=MT0E l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -470 0 1 {name=l_MT0E_s lab=T0S4}
C {lab_pin.sym} 1660 -440 0 0 {name=l_MT0E_g lab=G0}
C {lab_pin.sym} 1700 -410 0 1 {name=l_MT0E_d lab=T0S5}
C {lab_pin.sym} 1700 -440 0 1 {name=l_MT0E_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -440 0 0 {name=MT0F l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -470 0 1 {name=l_MT0F_s lab=T0S5}
C {lab_pin.sym} 1820 -440 0 0 {name=l_MT0F_g lab=G0}
C {lab_pin.sym} 1860 -410 0 1 {name=l_MT0F_d lab=T0S6}
C {lab_pin.sym} 1860 -440 0 1 {name=l_MT0F_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -440 0 0 {name=MT0G l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -470 0 1 {name=l_MT0G_s lab=T0S6}
C {lab_pin.sym} 1980 -440 0 0 {name=l_MT0G_g lab=G0}
C {lab_pin.sym} 2020 -410 0 1 {name=l_MT0G_d lab=T0S7}
C {lab_pin.sym} 2020 -440 0 1 {name=l_MT0G_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -440 0 0 {name=MT0H l=47u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -470 0 1 {name=l_MT0H_s lab=T0S7}
C {lab_pin.sym} 2140 -440 0 0 {name=l_MT0H_g lab=G0}
C {lab_pin.sym} 2180 -410 0 1 {name=l_MT0H_d lab=ICH2}
C {lab_pin.sym} 2180 -440 0 1 {name=l_MT0H_b lab=VDDA}
T {MT3A: bit 3, 4.9 %; MT2A-B: bit 2, 2.5 %; MT1A-D: bit 1, 1.2 %; MT0A-H: bit 0, 0.6 % (tt, bias_ratio bench)} 1200 -360 0 0 0.2 0.2 {}
T {gate switches: a low bit ties its units' gate G to VLOOP (MS), a high bit ties it to VDDA (MH), so no switch sits in the ICH2 path} 1200 -320 0 0 0.25 0.25 {}
T {and neither an off switch leakage nor a switch gate current reaches ILO2 at 70 C; 0.3u/0.5u, closed well below a lock period} 1200 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -220 0 0 {name=MS0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 1 {name=l_MS0_s lab=VLOOP}
C {lab_pin.sym} 1180 -220 0 0 {name=l_MS0_g lab=TRIM0}
C {lab_pin.sym} 1220 -190 0 1 {name=l_MS0_d lab=G0}
C {lab_pin.sym} 1220 -220 0 1 {name=l_MS0_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -220 0 0 {name=MH0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -250 0 1 {name=l_MH0_s lab=VDDA}
C {lab_pin.sym} 1340 -220 0 0 {name=l_MH0_g lab=TRN0}
C {lab_pin.sym} 1380 -190 0 1 {name=l_MH0_d lab=G0}
C {lab_pin.sym} 1380 -220 0 1 {name=l_MH0_b lab=VDDA}
C {tob_inv.sym} 1280 -120 0 0 {name=XIT0}
C {lab_pin.sym} 1240 -120 0 0 {name=l_XIT0_0 lab=TRIM0}
C {lab_pin.sym} 1240 -100 0 0 {name=l_XIT0_1 lab=VDDA}
C {lab_pin.sym} 1240 -80 0 0 {name=l_XIT0_2 lab=VSS}
C {lab_pin.sym} 1320 -120 0 1 {name=l_XIT0_3 lab=TRN0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -220 0 0 {name=MS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -250 0 1 {name=l_MS1_s lab=VLOOP}
C {lab_pin.sym} 1500 -220 0 0 {name=l_MS1_g lab=TRIM1}
C {lab_pin.sym} 1540 -190 0 1 {name=l_MS1_d lab=G1}
C {lab_pin.sym} 1540 -220 0 1 {name=l_MS1_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -220 0 0 {name=MH1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -250 0 1 {name=l_MH1_s lab=VDDA}
C {lab_pin.sym} 1660 -220 0 0 {name=l_MH1_g lab=TRN1}
C {lab_pin.sym} 1700 -190 0 1 {name=l_MH1_d lab=G1}
C {lab_pin.sym} 1700 -220 0 1 {name=l_MH1_b lab=VDDA}
C {tob_inv.sym} 1600 -120 0 0 {name=XIT1}
C {lab_pin.sym} 1560 -120 0 0 {name=l_XIT1_0 lab=TRIM1}
C {lab_pin.sym} 1560 -100 0 0 {name=l_XIT1_1 lab=VDDA}
C {lab_pin.sym} 1560 -80 0 0 {name=l_XIT1_2 lab=VSS}
C {lab_pin.sym} 1640 -120 0 1 {name=l_XIT1_3 lab=TRN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -220 0 0 {name=MS2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -250 0 1 {name=l_MS2_s lab=VLOOP}
C {lab_pin.sym} 1820 -220 0 0 {name=l_MS2_g lab=TRIM2}
C {lab_pin.sym} 1860 -190 0 1 {name=l_MS2_d lab=G2}
C {lab_pin.sym} 1860 -220 0 1 {name=l_MS2_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -220 0 0 {name=MH2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 1 {name=l_MH2_s lab=VDDA}
C {lab_pin.sym} 1980 -220 0 0 {name=l_MH2_g lab=TRN2}
C {lab_pin.sym} 2020 -190 0 1 {name=l_MH2_d lab=G2}
C {lab_pin.sym} 2020 -220 0 1 {name=l_MH2_b lab=VDDA}
C {tob_inv.sym} 1920 -120 0 0 {name=XIT2}
C {lab_pin.sym} 1880 -120 0 0 {name=l_XIT2_0 lab=TRIM2}
C {lab_pin.sym} 1880 -100 0 0 {name=l_XIT2_1 lab=VDDA}
C {lab_pin.sym} 1880 -80 0 0 {name=l_XIT2_2 lab=VSS}
C {lab_pin.sym} 1960 -120 0 1 {name=l_XIT2_3 lab=TRN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -220 0 0 {name=MS3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -250 0 1 {name=l_MS3_s lab=VLOOP}
C {lab_pin.sym} 2140 -220 0 0 {name=l_MS3_g lab=TRIM3}
C {lab_pin.sym} 2180 -190 0 1 {name=l_MS3_d lab=G3}
C {lab_pin.sym} 2180 -220 0 1 {name=l_MS3_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -220 0 0 {name=MH3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -250 0 1 {name=l_MH3_s lab=VDDA}
C {lab_pin.sym} 2300 -220 0 0 {name=l_MH3_g lab=TRN3}
C {lab_pin.sym} 2340 -190 0 1 {name=l_MH3_d lab=G3}
C {lab_pin.sym} 2340 -220 0 1 {name=l_MH3_b lab=VDDA}
C {tob_inv.sym} 2240 -120 0 0 {name=XIT3}
C {lab_pin.sym} 2200 -120 0 0 {name=l_XIT3_0 lab=TRIM3}
C {lab_pin.sym} 2200 -100 0 0 {name=l_XIT3_1 lab=VDDA}
C {lab_pin.sym} 2200 -80 0 0 {name=l_XIT3_2 lab=VSS}
C {lab_pin.sym} 2280 -120 0 1 {name=l_XIT3_3 lab=TRN3}
T {XIT0-3: bit inverters for the pull-ups MH} 1200 -60 0 0 0.2 0.2 {}
T {charge pump, both currents always flow, steered to VLOOP or VD} 1200 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MCPA l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l_MCPA_s lab=VDDA}
C {lab_pin.sym} 1180 100 0 0 {name=l_MCPA_g lab=IREF}
C {lab_pin.sym} 1220 130 0 1 {name=l_MCPA_d lab=CPP1}
C {lab_pin.sym} 1220 100 0 1 {name=l_MCPA_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 200 0 0 {name=MCPB l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 170 0 1 {name=l_MCPB_s lab=CPP1}
C {lab_pin.sym} 930 200 0 0 {name=l_MCPB_g lab=IREF}
C {lab_pin.sym} 970 230 0 1 {name=l_MCPB_d lab=CPP2}
C {lab_pin.sym} 970 200 0 1 {name=l_MCPB_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 320 0 0 {name=MCPC l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 290 0 1 {name=l_MCPC_s lab=CPP2}
C {lab_pin.sym} 930 320 0 0 {name=l_MCPC_g lab=IREF}
C {lab_pin.sym} 970 350 0 1 {name=l_MCPC_d lab=CPP}
C {lab_pin.sym} 970 320 0 1 {name=l_MCPC_b lab=VDDA}
T {1.7 nA source for early errors: three IREF units in series, a third of the diode at every corner} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MDN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l99 lab=CPP}
C {lab_pin.sym} 1180 240 0 0 {name=l100 lab=DNN}
C {lab_pin.sym} 1220 270 0 1 {name=l101 lab=VLOOPC}
C {lab_pin.sym} 1220 240 0 1 {name=l102 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 240 0 0 {name=MDNB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l103 lab=CPP}
C {lab_pin.sym} 1380 240 0 0 {name=l104 lab=DN}
C {lab_pin.sym} 1420 270 0 1 {name=l105 lab=VD}
C {lab_pin.sym} 1420 240 0 1 {name=l106 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=MUP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l107 lab=VLOOPC}
C {lab_pin.sym} 1180 380 0 0 {name=l108 lab=UP}
C {lab_pin.sym} 1220 410 0 1 {name=l109 lab=CPN}
C {lab_pin.sym} 1220 380 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MUPB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 1 {name=l111 lab=VD}
C {lab_pin.sym} 1380 380 0 0 {name=l112 lab=UPN}
C {lab_pin.sym} 1420 410 0 1 {name=l113 lab=CPN}
C {lab_pin.sym} 1420 380 0 1 {name=l114 lab=VSS}
T {steering keeps CPN high, so the open switch sees negative VGS} 1440 320 0 0 0.2 0.2 {}
T {switches 0.15u/0.5u: a quarter of the channel charge of 0.3u/1u, so the runt pulses near balance move VLOOPC by about 0.1 mV} 1440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 460 0 0 {name=MCNA l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 430 0 1 {name=l_MCNA_d lab=CPN}
C {lab_pin.sym} 930 460 0 0 {name=l_MCNA_g lab=VBN}
C {lab_pin.sym} 970 490 0 1 {name=l_MCNA_s lab=CPN2}
C {lab_pin.sym} 970 460 0 1 {name=l_MCNA_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 580 0 0 {name=MCNB l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 550 0 1 {name=l_MCNB_d lab=CPN2}
C {lab_pin.sym} 930 580 0 0 {name=l_MCNB_g lab=VBN}
C {lab_pin.sym} 970 610 0 1 {name=l_MCNB_s lab=CPN1}
C {lab_pin.sym} 970 580 0 1 {name=l_MCNB_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MCNC l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l_MCNC_d lab=CPN1}
C {lab_pin.sym} 1180 520 0 0 {name=l_MCNC_g lab=VBN}
C {lab_pin.sym} 1220 550 0 1 {name=l_MCNC_s lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l_MCNC_b lab=VSS}
T {1.7 nA sink for late errors: three VBN units in series, so early and late errors move the loop alike at every corner} 1240 570 0 0 0.2 0.2 {}
T {phase detector: replica A from the LK fall, B from A's trip, B against the next fall} 0 660 0 0 0.25 0.25 {}
C {tob_inv.sym} 100 760 0 0 {name=XI1}
C {lab_pin.sym} 60 760 0 0 {name=l_XI1_0 lab=LK}
C {lab_pin.sym} 60 780 0 0 {name=l_XI1_1 lab=VDDA}
C {lab_pin.sym} 60 800 0 0 {name=l_XI1_2 lab=VSS}
C {lab_pin.sym} 140 760 0 1 {name=l_XI1_3 lab=LKN}
C {tob_inv.sym} 300 760 0 0 {name=XI1B}
C {lab_pin.sym} 260 760 0 0 {name=l_XI1B_0 lab=LKN}
C {lab_pin.sym} 260 780 0 0 {name=l_XI1B_1 lab=VDDA}
C {lab_pin.sym} 260 800 0 0 {name=l_XI1B_2 lab=VSS}
C {lab_pin.sym} 340 760 0 1 {name=l_XI1B_3 lab=LKP}
T {sharp clock phases for the toggle flop} 100 720 0 0 0.2 0.2 {}
C {tob_inv.sym} 500 760 0 0 {name=XI4}
C {lab_pin.sym} 460 760 0 0 {name=l_XI4_0 lab=RUN}
C {lab_pin.sym} 460 780 0 0 {name=l_XI4_1 lab=VDDA}
C {lab_pin.sym} 460 800 0 0 {name=l_XI4_2 lab=VSS}
C {lab_pin.sym} 540 760 0 1 {name=l_XI4_3 lab=RUNN}
C {tob_tff.sym} 100 900 0 0 {name=XPH}
C {lab_pin.sym} 60 900 0 0 {name=l_XPH_0 lab=LKN}
C {lab_pin.sym} 60 920 0 0 {name=l_XPH_1 lab=LKP}
C {lab_pin.sym} 60 940 0 0 {name=l_XPH_2 lab=RUNN}
C {lab_pin.sym} 60 960 0 0 {name=l_XPH_3 lab=VDDA}
C {lab_pin.sym} 60 980 0 0 {name=l_XPH_4 lab=VSS}
C {lab_pin.sym} 140 900 0 1 {name=l_XPH_5 lab=PH}
C {lab_pin.sym} 140 920 0 1 {name=l_XPH_6 lab=PHN}
T {PH toggles at each LK fall: one lock period measures, the next clears} 100 1010 0 0 0.2 0.2 {}
C {tob_nand2.sym} 400 900 0 0 {name=XC1}
C {lab_pin.sym} 360 900 0 0 {name=l_XC1_0 lab=PHN}
C {lab_pin.sym} 360 920 0 0 {name=l_XC1_1 lab=LKP}
C {lab_pin.sym} 360 940 0 0 {name=l_XC1_2 lab=VDDA}
C {lab_pin.sym} 360 960 0 0 {name=l_XC1_3 lab=VSS}
C {lab_pin.sym} 440 900 0 1 {name=l_XC1_4 lab=CLA}
C {tob_nand2.sym} 600 900 0 0 {name=XC2}
C {lab_pin.sym} 560 900 0 0 {name=l_XC2_0 lab=CLA}
C {lab_pin.sym} 560 920 0 0 {name=l_XC2_1 lab=RUN}
C {lab_pin.sym} 560 940 0 0 {name=l_XC2_2 lab=VDDA}
C {lab_pin.sym} 560 960 0 0 {name=l_XC2_3 lab=VSS}
C {lab_pin.sym} 640 900 0 1 {name=l_XC2_4 lab=CLRF}
T {clears both trip flags in the high half of the idle period} 400 1010 0 0 0.2 0.2 {}
C {tob_nor2.sym} 100 1100 0 0 {name=XA1}
C {lab_pin.sym} 60 1100 0 0 {name=l_XA1_0 lab=CLRF}
C {lab_pin.sym} 60 1120 0 0 {name=l_XA1_1 lab=ADN}
C {lab_pin.sym} 60 1140 0 0 {name=l_XA1_2 lab=VDDA}
C {lab_pin.sym} 60 1160 0 0 {name=l_XA1_3 lab=VSS}
C {lab_pin.sym} 140 1100 0 1 {name=l_XA1_4 lab=AD}
C {tob_nor2.sym} 300 1100 0 0 {name=XA2}
C {lab_pin.sym} 260 1100 0 0 {name=l_XA2_0 lab=TRA}
C {lab_pin.sym} 260 1120 0 0 {name=l_XA2_1 lab=AD}
C {lab_pin.sym} 260 1140 0 0 {name=l_XA2_2 lab=VDDA}
C {lab_pin.sym} 260 1160 0 0 {name=l_XA2_3 lab=VSS}
C {lab_pin.sym} 340 1100 0 1 {name=l_XA2_4 lab=ADN}
C {tob_nor2.sym} 100 1250 0 0 {name=XB1}
C {lab_pin.sym} 60 1250 0 0 {name=l_XB1_0 lab=CLRF}
C {lab_pin.sym} 60 1270 0 0 {name=l_XB1_1 lab=BDN}
C {lab_pin.sym} 60 1290 0 0 {name=l_XB1_2 lab=VDDA}
C {lab_pin.sym} 60 1310 0 0 {name=l_XB1_3 lab=VSS}
C {lab_pin.sym} 140 1250 0 1 {name=l_XB1_4 lab=BD}
C {tob_nor2.sym} 300 1250 0 0 {name=XB2}
C {lab_pin.sym} 260 1250 0 0 {name=l_XB2_0 lab=TRB}
C {lab_pin.sym} 260 1270 0 0 {name=l_XB2_1 lab=BD}
C {lab_pin.sym} 260 1290 0 0 {name=l_XB2_2 lab=VDDA}
C {lab_pin.sym} 260 1310 0 0 {name=l_XB2_3 lab=VSS}
C {lab_pin.sym} 340 1250 0 1 {name=l_XB2_4 lab=BDN}
T {trip flags, set by the replica trips} 100 1360 0 0 0.2 0.2 {}
C {tob_nand2.sym} 600 1100 0 0 {name=XR1}
C {lab_pin.sym} 560 1100 0 0 {name=l_XR1_0 lab=PH}
C {lab_pin.sym} 560 1120 0 0 {name=l_XR1_1 lab=ADN}
C {lab_pin.sym} 560 1140 0 0 {name=l_XR1_2 lab=VDDA}
C {lab_pin.sym} 560 1160 0 0 {name=l_XR1_3 lab=VSS}
C {lab_pin.sym} 640 1100 0 1 {name=l_XR1_4 lab=RUNAN}
C {tob_inv.sym} 800 1100 0 0 {name=XR2}
C {lab_pin.sym} 760 1100 0 0 {name=l_XR2_0 lab=RUNAN}
C {lab_pin.sym} 760 1120 0 0 {name=l_XR2_1 lab=VDDA}
C {lab_pin.sym} 760 1140 0 0 {name=l_XR2_2 lab=VSS}
C {lab_pin.sym} 840 1100 0 1 {name=l_XR2_3 lab=RUNA}
C {tob_nand2.sym} 600 1250 0 0 {name=XR3}
C {lab_pin.sym} 560 1250 0 0 {name=l_XR3_0 lab=AD}
C {lab_pin.sym} 560 1270 0 0 {name=l_XR3_1 lab=BDN}
C {lab_pin.sym} 560 1290 0 0 {name=l_XR3_2 lab=VDDA}
C {lab_pin.sym} 560 1310 0 0 {name=l_XR3_3 lab=VSS}
C {lab_pin.sym} 640 1250 0 1 {name=l_XR3_4 lab=RUNBN}
C {tob_inv.sym} 800 1250 0 0 {name=XR4}
C {lab_pin.sym} 760 1250 0 0 {name=l_XR4_0 lab=RUNBN}
C {lab_pin.sym} 760 1270 0 0 {name=l_XR4_1 lab=VDDA}
C {lab_pin.sym} 760 1290 0 0 {name=l_XR4_2 lab=VSS}
C {lab_pin.sym} 840 1250 0 1 {name=l_XR4_3 lab=RUNB}
C {tob_nor4.sym} 1100 1100 0 0 {name=XU1}
C {lab_pin.sym} 1060 1100 0 0 {name=l_XU1_0 lab=PH}
C {lab_pin.sym} 1060 1120 0 0 {name=l_XU1_1 lab=LKP}
C {lab_pin.sym} 1060 1140 0 0 {name=l_XU1_2 lab=BD}
C {lab_pin.sym} 1060 1160 0 0 {name=l_XU1_3 lab=RUNN}
C {lab_pin.sym} 1060 1180 0 0 {name=l_XU1_4 lab=VDDA}
C {lab_pin.sym} 1060 1200 0 0 {name=l_XU1_5 lab=VSS}
C {lab_pin.sym} 1140 1100 0 1 {name=l_XU1_6 lab=UP}
C {tob_inv.sym} 1300 1100 0 0 {name=XU2}
C {lab_pin.sym} 1260 1100 0 0 {name=l_XU2_0 lab=UP}
C {lab_pin.sym} 1260 1120 0 0 {name=l_XU2_1 lab=VDDA}
C {lab_pin.sym} 1260 1140 0 0 {name=l_XU2_2 lab=VSS}
C {lab_pin.sym} 1340 1100 0 1 {name=l_XU2_3 lab=UPN}
T {late: from the LK fall until B trips, full scale if it never does} 1100 1240 0 0 0.2 0.2 {}
C {tob_nand2.sym} 1100 1350 0 0 {name=XD1}
C {lab_pin.sym} 1060 1350 0 0 {name=l_XD1_0 lab=PH}
C {lab_pin.sym} 1060 1370 0 0 {name=l_XD1_1 lab=BD}
C {lab_pin.sym} 1060 1390 0 0 {name=l_XD1_2 lab=VDDA}
C {lab_pin.sym} 1060 1410 0 0 {name=l_XD1_3 lab=VSS}
C {lab_pin.sym} 1140 1350 0 1 {name=l_XD1_4 lab=DNN}
C {tob_inv.sym} 1300 1350 0 0 {name=XD2}
C {lab_pin.sym} 1260 1350 0 0 {name=l_XD2_0 lab=DNN}
C {lab_pin.sym} 1260 1370 0 0 {name=l_XD2_1 lab=VDDA}
C {lab_pin.sym} 1260 1390 0 0 {name=l_XD2_2 lab=VSS}
C {lab_pin.sym} 1340 1350 0 1 {name=l_XD2_3 lab=DN}
T {early: from B's trip until the LK fall} 1100 1460 0 0 0.2 0.2 {}
T {estimated wire loads} 1700 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 100 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l162 lab=VLOOP}
C {lab_pin.sym} 1700 130 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 100 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l164 lab=ICH1}
C {lab_pin.sym} 1800 130 0 1 {name=l165 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 100 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l166 lab=ICH2}
C {lab_pin.sym} 1900 130 0 1 {name=l167 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 100 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l168 lab=IREP}
C {lab_pin.sym} 2000 130 0 1 {name=l169 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 250 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 220 0 1 {name=l170 lab=IREF}
C {lab_pin.sym} 1700 280 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 250 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 220 0 1 {name=l172 lab=VBN}
C {lab_pin.sym} 1800 280 0 1 {name=l173 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 250 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 220 0 1 {name=l174 lab=VCASP}
C {lab_pin.sym} 1900 280 0 1 {name=l175 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 250 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 220 0 1 {name=l176 lab=RUNA}
C {lab_pin.sym} 2000 280 0 1 {name=l177 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 250 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 220 0 1 {name=l178 lab=RUNB}
C {lab_pin.sym} 2100 280 0 1 {name=l179 lab=VSS}
T {VLOOP, IREF, VBN, VCASP 20 fF across the core, charge lines 10 fF} 1720 320 0 0 0.2 0.2 {}
