v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -300 -260 0 0 0.3 0.3 {}
T {tob_tff   static toggle flop, rising CK, cleared by CLR} -300 -230 0 0 0.3 0.3 {}
T {==========================================================} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -110 0 0 {name=p2 lab=CKB}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=CLR}
C {iopin.sym} -300 -50 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VSS}
C {opin.sym} -300 10 0 0 {name=p6 lab=Q}
C {opin.sym} -300 40 0 0 {name=p7 lab=QN}
T {master follows QN while CK is low} 0 -160 0 0 0.2 0.2 {}
T {clock edges must be sharp: both clock phases come from inverters} 0 -140 0 0 0.2 0.2 {}
C {tob_tg.sym} 0 0 0 0 {name=XT1}
C {lab_pin.sym} -40 0 0 0 {name=l_XT1_0 lab=CKB}
C {lab_pin.sym} -40 20 0 0 {name=l_XT1_1 lab=CK}
C {lab_pin.sym} -40 40 0 0 {name=l_XT1_2 lab=VDDA}
C {lab_pin.sym} -40 60 0 0 {name=l_XT1_3 lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l_XT1_4 lab=QN}
C {lab_pin.sym} 40 20 0 1 {name=l_XT1_5 lab=M}
C {tob_nor2.sym} 200 0 0 0 {name=XG1}
C {lab_pin.sym} 160 0 0 0 {name=l_XG1_0 lab=M}
C {lab_pin.sym} 160 20 0 0 {name=l_XG1_1 lab=CLR}
C {lab_pin.sym} 160 40 0 0 {name=l_XG1_2 lab=VDDA}
C {lab_pin.sym} 160 60 0 0 {name=l_XG1_3 lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l_XG1_4 lab=MB}
C {tob_inv.sym} 400 0 0 0 {name=XI1}
C {lab_pin.sym} 360 0 0 0 {name=l_XI1_0 lab=MB}
C {lab_pin.sym} 360 20 0 0 {name=l_XI1_1 lab=VDDA}
C {lab_pin.sym} 360 40 0 0 {name=l_XI1_2 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l_XI1_3 lab=MF}
C {tob_tg.sym} 600 0 0 0 {name=XT2}
C {lab_pin.sym} 560 0 0 0 {name=l_XT2_0 lab=CK}
C {lab_pin.sym} 560 20 0 0 {name=l_XT2_1 lab=CKB}
C {lab_pin.sym} 560 40 0 0 {name=l_XT2_2 lab=VDDA}
C {lab_pin.sym} 560 60 0 0 {name=l_XT2_3 lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l_XT2_4 lab=MF}
C {lab_pin.sym} 640 20 0 1 {name=l_XT2_5 lab=M}
C {tob_tg.sym} 0 200 0 0 {name=XT3}
C {lab_pin.sym} -40 200 0 0 {name=l_XT3_0 lab=CK}
C {lab_pin.sym} -40 220 0 0 {name=l_XT3_1 lab=CKB}
C {lab_pin.sym} -40 240 0 0 {name=l_XT3_2 lab=VDDA}
C {lab_pin.sym} -40 260 0 0 {name=l_XT3_3 lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l_XT3_4 lab=MB}
C {lab_pin.sym} 40 220 0 1 {name=l_XT3_5 lab=S}
C {tob_nor2.sym} 200 200 0 0 {name=XG2}
C {lab_pin.sym} 160 200 0 0 {name=l_XG2_0 lab=S}
C {lab_pin.sym} 160 220 0 0 {name=l_XG2_1 lab=CLR}
C {lab_pin.sym} 160 240 0 0 {name=l_XG2_2 lab=VDDA}
C {lab_pin.sym} 160 260 0 0 {name=l_XG2_3 lab=VSS}
C {lab_pin.sym} 240 200 0 1 {name=l_XG2_4 lab=Q}
C {tob_inv.sym} 400 200 0 0 {name=XI2}
C {lab_pin.sym} 360 200 0 0 {name=l_XI2_0 lab=Q}
C {lab_pin.sym} 360 220 0 0 {name=l_XI2_1 lab=VDDA}
C {lab_pin.sym} 360 240 0 0 {name=l_XI2_2 lab=VSS}
C {lab_pin.sym} 440 200 0 1 {name=l_XI2_3 lab=QN}
C {tob_tg.sym} 600 200 0 0 {name=XT4}
C {lab_pin.sym} 560 200 0 0 {name=l_XT4_0 lab=CKB}
C {lab_pin.sym} 560 220 0 0 {name=l_XT4_1 lab=CK}
C {lab_pin.sym} 560 240 0 0 {name=l_XT4_2 lab=VDDA}
C {lab_pin.sym} 560 260 0 0 {name=l_XT4_3 lab=VSS}
C {lab_pin.sym} 640 200 0 1 {name=l_XT4_4 lab=QN}
C {lab_pin.sym} 640 220 0 1 {name=l_XT4_5 lab=S}
T {slave follows the master while CK is high, Q = NOR(S, CLR)} 0 320 0 0 0.2 0.2 {}
