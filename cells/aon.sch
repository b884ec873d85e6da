v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* aon.sch   Always-on headers, EN synchroniser, clock gate, isolation
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=LOCK}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=READY_INT}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=LG_EN}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VDDD}
C {opin.sym} -600 -160 0 0 {name=p9 lab=LOCK_AON}
C {opin.sym} -600 -130 0 0 {name=p10 lab=EN_SYNC}
C {opin.sym} -600 -100 0 0 {name=p11 lab=RUN}
C {opin.sym} -600 -70 0 0 {name=p12 lab=LOCK_G}
C {opin.sym} -600 -40 0 0 {name=p13 lab=READY}
T {Enable and clear} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {fast rise: headers off and clear at once} 140 -10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MENN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 110 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=en_n}
C {lab_pin.sym} 20 110 0 1 {name=l8 lab=VSS}
T {stacked minimum-length NMOS, least leakage} 140 100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MENN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=en_n}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 330 0 0 {name=MCLP l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 330 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 20 360 0 1 {name=l15 lab=clrb}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=VDD}
T {slow rise: clear released 32 ns after LOCK_AON at fast} 140 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MCLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=clrb}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l20 lab=VSS}
T {fast clear when EN falls} 140 430 0 0 0.18 0.18 {}
T {Power headers and decoupling} -40 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MHA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 20 730 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 20 700 0 1 {name=l24 lab=VDD}
T {4 kOhm and 0.35 us turn-on at slow, 0.3 nA off at fast} 140 690 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 810 0 0 {name=MHD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 810 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 20 840 0 1 {name=l27 lab=VDDD}
C {lab_pin.sym} 20 810 0 1 {name=l28 lab=VDD}
T {same as MHA} 140 800 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CDA model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 0 1070 0 0 {name=l30 lab=VSS}
T {10 pF, a 150 fC latch edge dips VDDA 15 mV} 40 1030 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1160 0 0 {name=CDD model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1130 0 0 {name=l31 lab=VDDD}
C {lab_pin.sym} 0 1190 0 0 {name=l32 lab=VSS}
T {5 pF, the sequencer clock edge dips VDDD 41 mV at typical} 40 1150 0 0 0.18 0.18 {}
T {Lock clock gate} 860 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MLKP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=LOCK}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=lockb}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=VDD}
T {on in power-down, size free} 1040 -10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 110 0 0 {name=MLKP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 80 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 110 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 920 140 0 1 {name=l39 lab=lockb}
C {lab_pin.sym} 920 110 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MLKN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l41 lab=lockb}
C {lab_pin.sym} 880 220 0 0 {name=l42 lab=LOCK}
C {lab_pin.sym} 920 250 0 1 {name=l43 lab=lk_n}
C {lab_pin.sym} 920 220 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 330 0 0 {name=MLKN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 300 0 1 {name=l45 lab=lk_n}
C {lab_pin.sym} 880 330 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 920 360 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 330 0 1 {name=l48 lab=VSS}
T {off in power-down} 1040 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MAOP l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 880 440 0 0 {name=l50 lab=lockb}
C {lab_pin.sym} 920 470 0 1 {name=l51 lab=LOCK_AON}
C {lab_pin.sym} 920 440 0 1 {name=l52 lab=VDD}
T {7 sequencer clock pins and wire, 1.2 ns edge at slow} 1040 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=MAON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l53 lab=LOCK_AON}
C {lab_pin.sym} 880 550 0 0 {name=l54 lab=lockb}
C {lab_pin.sym} 920 580 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 920 550 0 1 {name=l56 lab=VSS}
T {Flops: C2MOS master and slave, cleared while clrb is low. Minimum-length NMOS leak least in this kit.} 1760 -100 0 0 0.25 0.25 {}
T {Synchroniser flop F1, D tied high} 1760 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MF1MIPD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l59 lab=f1_mip}
C {lab_pin.sym} 1820 0 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 110 0 0 {name=MF1MIPC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 80 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1780 110 0 0 {name=l62 lab=clrb}
C {lab_pin.sym} 1820 140 0 1 {name=l63 lab=f1_mip}
C {lab_pin.sym} 1820 110 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=MF1MIPK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l65 lab=f1_mip}
C {lab_pin.sym} 1780 220 0 0 {name=l66 lab=LOCK_AON}
C {lab_pin.sym} 1820 250 0 1 {name=l67 lab=f1_ma}
C {lab_pin.sym} 1820 220 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 330 0 0 {name=MF1MINK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 300 0 1 {name=l69 lab=f1_ma}
C {lab_pin.sym} 1780 330 0 0 {name=l70 lab=lockb}
C {lab_pin.sym} 1820 360 0 1 {name=l71 lab=f1_min1}
C {lab_pin.sym} 1820 330 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=MF1MIND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l73 lab=f1_min1}
C {lab_pin.sym} 1780 440 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1820 470 0 1 {name=l75 lab=f1_min2}
C {lab_pin.sym} 1820 440 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 550 0 0 {name=MF1MINC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l77 lab=f1_min2}
C {lab_pin.sym} 1780 550 0 0 {name=l78 lab=clrb}
C {lab_pin.sym} 1820 580 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 550 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=MF1MBP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1780 660 0 0 {name=l82 lab=f1_ma}
C {lab_pin.sym} 1820 690 0 1 {name=l83 lab=f1_mb}
C {lab_pin.sym} 1820 660 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MF1MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l85 lab=f1_mb}
C {lab_pin.sym} 2080 0 0 0 {name=l86 lab=f1_ma}
C {lab_pin.sym} 2120 30 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 110 0 0 {name=MF1MFPD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 80 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2080 110 0 0 {name=l90 lab=f1_mb}
C {lab_pin.sym} 2120 140 0 1 {name=l91 lab=f1_mfp}
C {lab_pin.sym} 2120 110 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=MF1MFPC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2080 220 0 0 {name=l94 lab=clrb}
C {lab_pin.sym} 2120 250 0 1 {name=l95 lab=f1_mfp}
C {lab_pin.sym} 2120 220 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 330 0 0 {name=MF1MFPK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 300 0 1 {name=l97 lab=f1_mfp}
C {lab_pin.sym} 2080 330 0 0 {name=l98 lab=lockb}
C {lab_pin.sym} 2120 360 0 1 {name=l99 lab=f1_ma}
C {lab_pin.sym} 2120 330 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MF1MFNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l101 lab=f1_ma}
C {lab_pin.sym} 2080 440 0 0 {name=l102 lab=LOCK_AON}
C {lab_pin.sym} 2120 470 0 1 {name=l103 lab=f1_mfn1}
C {lab_pin.sym} 2120 440 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 550 0 0 {name=MF1MFND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 520 0 1 {name=l105 lab=f1_mfn1}
C {lab_pin.sym} 2080 550 0 0 {name=l106 lab=f1_mb}
C {lab_pin.sym} 2120 580 0 1 {name=l107 lab=f1_mfn2}
C {lab_pin.sym} 2120 550 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=MF1MFNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l109 lab=f1_mfn2}
C {lab_pin.sym} 2080 660 0 0 {name=l110 lab=clrb}
C {lab_pin.sym} 2120 690 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 660 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MF1SIP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l114 lab=f1_ma}
C {lab_pin.sym} 2420 30 0 1 {name=l115 lab=f1_sip}
C {lab_pin.sym} 2420 0 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 110 0 0 {name=MF1SIPK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 80 0 1 {name=l117 lab=f1_sip}
C {lab_pin.sym} 2380 110 0 0 {name=l118 lab=lockb}
C {lab_pin.sym} 2420 140 0 1 {name=l119 lab=f1_sa}
C {lab_pin.sym} 2420 110 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 220 0 0 {name=MF1SINK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l121 lab=f1_sa}
C {lab_pin.sym} 2380 220 0 0 {name=l122 lab=LOCK_AON}
C {lab_pin.sym} 2420 250 0 1 {name=l123 lab=f1_sin}
C {lab_pin.sym} 2420 220 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 330 0 0 {name=MF1SIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 300 0 1 {name=l125 lab=f1_sin}
C {lab_pin.sym} 2380 330 0 0 {name=l126 lab=f1_ma}
C {lab_pin.sym} 2420 360 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2420 330 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 440 0 0 {name=MF1SBPA l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2380 440 0 0 {name=l130 lab=f1_sa}
C {lab_pin.sym} 2420 470 0 1 {name=l131 lab=f1_sb}
C {lab_pin.sym} 2420 440 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 550 0 0 {name=MF1SBPC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 520 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 2380 550 0 0 {name=l134 lab=clrb}
C {lab_pin.sym} 2420 580 0 1 {name=l135 lab=f1_sb}
C {lab_pin.sym} 2420 550 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 660 0 0 {name=MF1SBNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l137 lab=f1_sb}
C {lab_pin.sym} 2380 660 0 0 {name=l138 lab=f1_sa}
C {lab_pin.sym} 2420 690 0 1 {name=l139 lab=f1_sbn}
C {lab_pin.sym} 2420 660 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MF1SBNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l141 lab=f1_sbn}
C {lab_pin.sym} 2680 0 0 0 {name=l142 lab=clrb}
C {lab_pin.sym} 2720 30 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 110 0 0 {name=MF1SFP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 80 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2680 110 0 0 {name=l146 lab=f1_sb}
C {lab_pin.sym} 2720 140 0 1 {name=l147 lab=f1_sfp}
C {lab_pin.sym} 2720 110 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 220 0 0 {name=MF1SFPK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 190 0 1 {name=l149 lab=f1_sfp}
C {lab_pin.sym} 2680 220 0 0 {name=l150 lab=LOCK_AON}
C {lab_pin.sym} 2720 250 0 1 {name=l151 lab=f1_sa}
C {lab_pin.sym} 2720 220 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 330 0 0 {name=MF1SFNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 300 0 1 {name=l153 lab=f1_sa}
C {lab_pin.sym} 2680 330 0 0 {name=l154 lab=lockb}
C {lab_pin.sym} 2720 360 0 1 {name=l155 lab=f1_sfn}
C {lab_pin.sym} 2720 330 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 440 0 0 {name=MF1SFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 410 0 1 {name=l157 lab=f1_sfn}
C {lab_pin.sym} 2680 440 0 0 {name=l158 lab=f1_sb}
C {lab_pin.sym} 2720 470 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2720 440 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 550 0 0 {name=MF1QP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 520 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 2680 550 0 0 {name=l162 lab=f1_sb}
C {lab_pin.sym} 2720 580 0 1 {name=l163 lab=q1}
C {lab_pin.sym} 2720 550 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 660 0 0 {name=MF1QN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 630 0 1 {name=l165 lab=q1}
C {lab_pin.sym} 2680 660 0 0 {name=l166 lab=f1_sb}
C {lab_pin.sym} 2720 690 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2720 660 0 1 {name=l168 lab=VSS}
T {Synchroniser flop F2, output EN_SYNC} 3060 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MF2MIPD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 3080 0 0 0 {name=l170 lab=q1}
C {lab_pin.sym} 3120 30 0 1 {name=l171 lab=f2_mip}
C {lab_pin.sym} 3120 0 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 110 0 0 {name=MF2MIPC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 80 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 3080 110 0 0 {name=l174 lab=clrb}
C {lab_pin.sym} 3120 140 0 1 {name=l175 lab=f2_mip}
C {lab_pin.sym} 3120 110 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 220 0 0 {name=MF2MIPK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 190 0 1 {name=l177 lab=f2_mip}
C {lab_pin.sym} 3080 220 0 0 {name=l178 lab=LOCK_AON}
C {lab_pin.sym} 3120 250 0 1 {name=l179 lab=f2_ma}
C {lab_pin.sym} 3120 220 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 330 0 0 {name=MF2MINK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 300 0 1 {name=l181 lab=f2_ma}
C {lab_pin.sym} 3080 330 0 0 {name=l182 lab=lockb}
C {lab_pin.sym} 3120 360 0 1 {name=l183 lab=f2_min1}
C {lab_pin.sym} 3120 330 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 440 0 0 {name=MF2MIND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 410 0 1 {name=l185 lab=f2_min1}
C {lab_pin.sym} 3080 440 0 0 {name=l186 lab=q1}
C {lab_pin.sym} 3120 470 0 1 {name=l187 lab=f2_min2}
C {lab_pin.sym} 3120 440 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 550 0 0 {name=MF2MINC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 520 0 1 {name=l189 lab=f2_min2}
C {lab_pin.sym} 3080 550 0 0 {name=l190 lab=clrb}
C {lab_pin.sym} 3120 580 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 3120 550 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 660 0 0 {name=MF2MBP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 630 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 3080 660 0 0 {name=l194 lab=f2_ma}
C {lab_pin.sym} 3120 690 0 1 {name=l195 lab=f2_mb}
C {lab_pin.sym} 3120 660 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MF2MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l197 lab=f2_mb}
C {lab_pin.sym} 3380 0 0 0 {name=l198 lab=f2_ma}
C {lab_pin.sym} 3420 30 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 3420 0 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 110 0 0 {name=MF2MFPD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 80 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 3380 110 0 0 {name=l202 lab=f2_mb}
C {lab_pin.sym} 3420 140 0 1 {name=l203 lab=f2_mfp}
C {lab_pin.sym} 3420 110 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 220 0 0 {name=MF2MFPC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 190 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 3380 220 0 0 {name=l206 lab=clrb}
C {lab_pin.sym} 3420 250 0 1 {name=l207 lab=f2_mfp}
C {lab_pin.sym} 3420 220 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 330 0 0 {name=MF2MFPK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 300 0 1 {name=l209 lab=f2_mfp}
C {lab_pin.sym} 3380 330 0 0 {name=l210 lab=lockb}
C {lab_pin.sym} 3420 360 0 1 {name=l211 lab=f2_ma}
C {lab_pin.sym} 3420 330 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 440 0 0 {name=MF2MFNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 410 0 1 {name=l213 lab=f2_ma}
C {lab_pin.sym} 3380 440 0 0 {name=l214 lab=LOCK_AON}
C {lab_pin.sym} 3420 470 0 1 {name=l215 lab=f2_mfn1}
C {lab_pin.sym} 3420 440 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 550 0 0 {name=MF2MFND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 520 0 1 {name=l217 lab=f2_mfn1}
C {lab_pin.sym} 3380 550 0 0 {name=l218 lab=f2_mb}
C {lab_pin.sym} 3420 580 0 1 {name=l219 lab=f2_mfn2}
C {lab_pin.sym} 3420 550 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 660 0 0 {name=MF2MFNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 630 0 1 {name=l221 lab=f2_mfn2}
C {lab_pin.sym} 3380 660 0 0 {name=l222 lab=clrb}
C {lab_pin.sym} 3420 690 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 3420 660 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=MF2SIP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 3680 0 0 0 {name=l226 lab=f2_ma}
C {lab_pin.sym} 3720 30 0 1 {name=l227 lab=f2_sip}
C {lab_pin.sym} 3720 0 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 110 0 0 {name=MF2SIPK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 80 0 1 {name=l229 lab=f2_sip}
C {lab_pin.sym} 3680 110 0 0 {name=l230 lab=lockb}
C {lab_pin.sym} 3720 140 0 1 {name=l231 lab=f2_sa}
C {lab_pin.sym} 3720 110 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 220 0 0 {name=MF2SINK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 190 0 1 {name=l233 lab=f2_sa}
C {lab_pin.sym} 3680 220 0 0 {name=l234 lab=LOCK_AON}
C {lab_pin.sym} 3720 250 0 1 {name=l235 lab=f2_sin}
C {lab_pin.sym} 3720 220 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 330 0 0 {name=MF2SIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 300 0 1 {name=l237 lab=f2_sin}
C {lab_pin.sym} 3680 330 0 0 {name=l238 lab=f2_ma}
C {lab_pin.sym} 3720 360 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 3720 330 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 440 0 0 {name=MF2SBPA l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 410 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 3680 440 0 0 {name=l242 lab=f2_sa}
C {lab_pin.sym} 3720 470 0 1 {name=l243 lab=f2_sb}
C {lab_pin.sym} 3720 440 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 550 0 0 {name=MF2SBPC l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 520 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 3680 550 0 0 {name=l246 lab=clrb}
C {lab_pin.sym} 3720 580 0 1 {name=l247 lab=f2_sb}
C {lab_pin.sym} 3720 550 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 660 0 0 {name=MF2SBNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 630 0 1 {name=l249 lab=f2_sb}
C {lab_pin.sym} 3680 660 0 0 {name=l250 lab=f2_sa}
C {lab_pin.sym} 3720 690 0 1 {name=l251 lab=f2_sbn}
C {lab_pin.sym} 3720 660 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MF2SBNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l253 lab=f2_sbn}
C {lab_pin.sym} 3980 0 0 0 {name=l254 lab=clrb}
C {lab_pin.sym} 4020 30 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 4020 0 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 110 0 0 {name=MF2SFP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 80 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 3980 110 0 0 {name=l258 lab=f2_sb}
C {lab_pin.sym} 4020 140 0 1 {name=l259 lab=f2_sfp}
C {lab_pin.sym} 4020 110 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 220 0 0 {name=MF2SFPK l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 190 0 1 {name=l261 lab=f2_sfp}
C {lab_pin.sym} 3980 220 0 0 {name=l262 lab=LOCK_AON}
C {lab_pin.sym} 4020 250 0 1 {name=l263 lab=f2_sa}
C {lab_pin.sym} 4020 220 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 330 0 0 {name=MF2SFNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 300 0 1 {name=l265 lab=f2_sa}
C {lab_pin.sym} 3980 330 0 0 {name=l266 lab=lockb}
C {lab_pin.sym} 4020 360 0 1 {name=l267 lab=f2_sfn}
C {lab_pin.sym} 4020 330 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 440 0 0 {name=MF2SFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 410 0 1 {name=l269 lab=f2_sfn}
C {lab_pin.sym} 3980 440 0 0 {name=l270 lab=f2_sb}
C {lab_pin.sym} 4020 470 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 4020 440 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 550 0 0 {name=MF2QP l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 520 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 3980 550 0 0 {name=l274 lab=f2_sb}
C {lab_pin.sym} 4020 580 0 1 {name=l275 lab=EN_SYNC}
C {lab_pin.sym} 4020 550 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 660 0 0 {name=MF2QN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 630 0 1 {name=l277 lab=EN_SYNC}
C {lab_pin.sym} 3980 660 0 0 {name=l278 lab=f2_sb}
C {lab_pin.sym} 4020 690 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 4020 660 0 1 {name=l280 lab=VSS}
T {F2 output: 36 fF of RESET_B pins} 4320 660 0 0 0.18 0.18 {}
T {READY isolation} 1760 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MRYPA l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 1780 960 0 0 {name=l282 lab=READY_INT}
C {lab_pin.sym} 1820 990 0 1 {name=l283 lab=ready_b}
C {lab_pin.sym} 1820 960 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1070 0 0 {name=MRYPS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1040 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 1780 1070 0 0 {name=l286 lab=EN_SYNC}
C {lab_pin.sym} 1820 1100 0 1 {name=l287 lab=ready_b}
C {lab_pin.sym} 1820 1070 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1180 0 0 {name=MRYNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1150 0 1 {name=l289 lab=ready_b}
C {lab_pin.sym} 1780 1180 0 0 {name=l290 lab=READY_INT}
C {lab_pin.sym} 1820 1210 0 1 {name=l291 lab=ry_n}
C {lab_pin.sym} 1820 1180 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1290 0 0 {name=MRYNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1260 0 1 {name=l293 lab=ry_n}
C {lab_pin.sym} 1780 1290 0 0 {name=l294 lab=EN_SYNC}
C {lab_pin.sym} 1820 1320 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 1820 1290 0 1 {name=l296 lab=VSS}
T {EN_SYNC device in series, off while VDDD floats} 1940 1280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MRYOP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 1780 1400 0 0 {name=l298 lab=ready_b}
C {lab_pin.sym} 1820 1430 0 1 {name=l299 lab=READY}
C {lab_pin.sym} 1820 1400 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1510 0 0 {name=MRYON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1480 0 1 {name=l301 lab=READY}
C {lab_pin.sym} 1780 1510 0 0 {name=l302 lab=ready_b}
C {lab_pin.sym} 1820 1540 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1820 1510 0 1 {name=l304 lab=VSS}
T {RUN isolation} 2660 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 960 0 0 {name=MRNPA l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 930 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 2680 960 0 0 {name=l306 lab=LG_EN}
C {lab_pin.sym} 2720 990 0 1 {name=l307 lab=run_b}
C {lab_pin.sym} 2720 960 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1070 0 0 {name=MRNPS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1040 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 2680 1070 0 0 {name=l310 lab=EN_SYNC}
C {lab_pin.sym} 2720 1100 0 1 {name=l311 lab=run_b}
C {lab_pin.sym} 2720 1070 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1180 0 0 {name=MRNNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1150 0 1 {name=l313 lab=run_b}
C {lab_pin.sym} 2680 1180 0 0 {name=l314 lab=LG_EN}
C {lab_pin.sym} 2720 1210 0 1 {name=l315 lab=rn_n}
C {lab_pin.sym} 2720 1180 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1290 0 0 {name=MRNNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1260 0 1 {name=l317 lab=rn_n}
C {lab_pin.sym} 2680 1290 0 0 {name=l318 lab=EN_SYNC}
C {lab_pin.sym} 2720 1320 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 2720 1290 0 1 {name=l320 lab=VSS}
T {EN_SYNC device in series, off while VDDD floats} 2840 1280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1400 0 0 {name=MRNOP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2680 1400 0 0 {name=l322 lab=run_b}
C {lab_pin.sym} 2720 1430 0 1 {name=l323 lab=RUN}
C {lab_pin.sym} 2720 1400 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1510 0 0 {name=MRNON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1480 0 1 {name=l325 lab=RUN}
C {lab_pin.sym} 2680 1510 0 0 {name=l326 lab=run_b}
C {lab_pin.sym} 2720 1540 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 2720 1510 0 1 {name=l328 lab=VSS}
T {LOCK_G gate} 3560 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 960 0 0 {name=MLGPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 930 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 3580 960 0 0 {name=l330 lab=LOCK_AON}
C {lab_pin.sym} 3620 990 0 1 {name=l331 lab=lockg_b}
C {lab_pin.sym} 3620 960 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1070 0 0 {name=MLGPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1040 0 1 {name=l333 lab=VDD}
C {lab_pin.sym} 3580 1070 0 0 {name=l334 lab=RUN}
C {lab_pin.sym} 3620 1100 0 1 {name=l335 lab=lockg_b}
C {lab_pin.sym} 3620 1070 0 1 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1180 0 0 {name=MLGNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1150 0 1 {name=l337 lab=lockg_b}
C {lab_pin.sym} 3580 1180 0 0 {name=l338 lab=LOCK_AON}
C {lab_pin.sym} 3620 1210 0 1 {name=l339 lab=lg_n}
C {lab_pin.sym} 3620 1180 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1290 0 0 {name=MLGNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1260 0 1 {name=l341 lab=lg_n}
C {lab_pin.sym} 3580 1290 0 0 {name=l342 lab=RUN}
C {lab_pin.sym} 3620 1320 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 3620 1290 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1400 0 0 {name=MLGOP l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 3580 1400 0 0 {name=l346 lab=lockg_b}
C {lab_pin.sym} 3620 1430 0 1 {name=l347 lab=LOCK_G}
C {lab_pin.sym} 3620 1400 0 1 {name=l348 lab=VDD}
T {100 fF of analog switch gates} 3740 1390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1510 0 0 {name=MLGON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1480 0 1 {name=l349 lab=LOCK_G}
C {lab_pin.sym} 3580 1510 0 0 {name=l350 lab=lockg_b}
C {lab_pin.sym} 3620 1540 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 3620 1510 0 1 {name=l352 lab=VSS}
T {Estimated wire loads} -600 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -600 1400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -600 1370 0 0 {name=l353 lab=EN}
C {lab_pin.sym} -600 1430 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -480 1400 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -480 1370 0 0 {name=l355 lab=LOCK}
C {lab_pin.sym} -480 1430 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -360 1400 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -360 1370 0 0 {name=l357 lab=enb}
C {lab_pin.sym} -360 1430 0 0 {name=l358 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -240 1400 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -240 1370 0 0 {name=l359 lab=clrb}
C {lab_pin.sym} -240 1430 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -120 1400 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -120 1370 0 0 {name=l361 lab=lockb}
C {lab_pin.sym} -120 1430 0 0 {name=l362 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l363 lab=LOCK_AON}
C {lab_pin.sym} 0 1430 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 1400 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l365 lab=EN_SYNC}
C {lab_pin.sym} 120 1430 0 0 {name=l366 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1400 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=l367 lab=READY_INT}
C {lab_pin.sym} 240 1430 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 1400 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 1370 0 0 {name=l369 lab=LG_EN}
C {lab_pin.sym} 360 1430 0 0 {name=l370 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1400 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 1370 0 0 {name=l371 lab=RUN}
C {lab_pin.sym} 480 1430 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l373 lab=LOCK_G}
C {lab_pin.sym} 600 1430 0 0 {name=l374 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1400 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l375 lab=READY}
C {lab_pin.sym} 720 1430 0 0 {name=l376 lab=VSS}
