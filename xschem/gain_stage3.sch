v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -540 0 0 {name=p3 lab=PRE}
C {iopin.sym} -300 -510 0 0 {name=p4 lab=V_X}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=DRIVE}
C {iopin.sym} -300 -450 0 0 {name=p6 lab=LOAD}
C {iopin.sym} -300 -420 0 0 {name=p7 lab=OUT}
C {iopin.sym} -300 -390 0 0 {name=p8 lab=IB}
C {iopin.sym} -300 -360 0 0 {name=p9 lab=PBIAS}
C {iopin.sym} -300 -330 0 0 {name=p10 lab=PTAIL}
C {iopin.sym} -300 -300 0 0 {name=p11 lab=PAIR_BULK}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0_3
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {10 uA reference diode} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MB1_3
W=8
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {40 uA into the pmos diode} 320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MB2_3
W=10
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {pmos reference, 40 uA, shared by the three stages} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MB3_3
W=8
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {40 uA into the tail diode} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MB4_3
W=40.0
L=1
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {tail reference, shared by the three stages, the tail's length} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MT_3
W=160
L=1
nf=16
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {tail 150 uA; L = 1 keeps its V_DSAT margin below the pair that the body effect lifts, at 1.71 V and 85 C} 1360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=M1_3
W=40
L=1
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 30 0 0 {name=l25 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=PAIR_BULK}
T {lvt pair, L = 1 for first-stage gain; bulk on the filtered VDD of PAIR_BULK, whose body effect lifts the tail so the pair keeps its V_DSAT margin when fast and hot} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=M2_3
W=40
L=1
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1840 30 0 0 {name=l29 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=V_X}
C {lab_pin.sym} 1840 -30 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=PAIR_BULK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 0 0 0 {name=M3_3
W=32
L=2
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2060 0 0 0 {name=l34 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2100 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {long lvt mirror, low gds} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 0 0 0 {name=M4_3
W=32
L=2
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2360 -30 0 0 {name=l37 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 2320 0 0 0 {name=l38 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2360 30 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M6_3
W=144
L=0.5
nf=18
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l41 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} -20 200 0 0 {name=l42 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 20 230 0 0 {name=l43 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 20 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {second stage} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M7_3
W=180
L=0.5
nf=18
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 230 0 0 {name=l45 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 240 200 0 0 {name=l46 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 280 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {output load, about 0.65 mA} 320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=ML_3
W=600
L=0.25
nf=30
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 170 0 0 {name=l49 sig_type=std_logic lab=LIMIT}
C {lab_pin.sym} 500 200 0 0 {name=l50 sig_type=std_logic lab=LIMIT_BIAS}
C {lab_pin.sym} 540 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {caps the second stage near 2.7 mA at tt, deep triode below that} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MLB_3
W=20
L=0.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 230 0 0 {name=l53 sig_type=std_logic lab=LIMIT_BIAS}
C {lab_pin.sym} 760 200 0 0 {name=l54 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 800 170 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {limit replica, 80 uA: the limit sits far above the load current, so ML stays in deep triode through in-range pulses} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MLR_3
W=16
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 170 0 0 {name=l57 sig_type=std_logic lab=LIMIT_BIAS}
C {lab_pin.sym} 1020 200 0 0 {name=l58 sig_type=std_logic lab=LIMIT_BIAS}
C {lab_pin.sym} 1060 230 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 200 0 0 {name=RZ_3
L=0.6
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l61 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1300 230 0 0 {name=l62 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1280 200 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {nulling resistor near 1/gm2} 1360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 200 0 0 {name=CC0_3 model=cap_mim_m3_1 W=11.4 L=11.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l64 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1560 230 0 0 {name=l65 sig_type=std_logic lab=DRIVE}
T {compensation unit} 1620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 200 0 0 {name=CC1_3 model=cap_mim_m3_1 W=11.4 L=11.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l66 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1820 230 0 0 {name=l67 sig_type=std_logic lab=DRIVE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 200 0 0 {name=CC2_3 model=cap_mim_m3_1 W=11.4 L=11.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 170 0 0 {name=l68 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 2080 230 0 0 {name=l69 sig_type=std_logic lab=DRIVE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 200 0 0 {name=CC3_3 model=cap_mim_m3_1 W=11.4 L=11.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 170 0 0 {name=l70 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 2340 230 0 0 {name=l71 sig_type=std_logic lab=DRIVE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CC4_3 model=cap_mim_m3_1 W=11.4 L=11.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l72 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 0 430 0 0 {name=l73 sig_type=std_logic lab=DRIVE}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 400 0 0 {name=RF0_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 370 0 0 {name=l74 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 260 430 0 0 {name=l75 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 240 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {2.5 kohm unit} 320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 400 0 0 {name=RF1_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 370 0 0 {name=l77 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 520 430 0 0 {name=l78 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 500 400 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 400 0 0 {name=RF2_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 370 0 0 {name=l80 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 780 430 0 0 {name=l81 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 760 400 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 400 0 0 {name=RF3_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 370 0 0 {name=l83 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 1040 430 0 0 {name=l84 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 1020 400 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 400 0 0 {name=RF4_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 370 0 0 {name=l86 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 1300 430 0 0 {name=l87 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 1280 400 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 400 0 0 {name=RF5_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 370 0 0 {name=l89 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 1560 430 0 0 {name=l90 sig_type=std_logic lab=FB6}
C {lab_pin.sym} 1540 400 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 400 0 0 {name=RF6_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1820 370 0 0 {name=l92 sig_type=std_logic lab=FB6}
C {lab_pin.sym} 1820 430 0 0 {name=l93 sig_type=std_logic lab=FB7}
C {lab_pin.sym} 1800 400 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 400 0 0 {name=RF7_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 370 0 0 {name=l95 sig_type=std_logic lab=FB7}
C {lab_pin.sym} 2080 430 0 0 {name=l96 sig_type=std_logic lab=FB8}
C {lab_pin.sym} 2060 400 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2340 400 0 0 {name=RF8_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2340 370 0 0 {name=l98 sig_type=std_logic lab=FB8}
C {lab_pin.sym} 2340 430 0 0 {name=l99 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 2320 400 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 600 0 0 {name=RI0_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l101 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 0 630 0 0 {name=l102 sig_type=std_logic lab=IN1}
C {lab_pin.sym} -20 600 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 600 0 0 {name=RI1_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 570 0 0 {name=l104 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 260 630 0 0 {name=l105 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 240 600 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 600 0 0 {name=RI2_3
L=9.65
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 570 0 0 {name=l107 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 520 630 0 0 {name=l108 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 500 600 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 600 0 0 {name=CP0_3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l110 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 780 630 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {summing node padding unit} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=CQ_3 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l112 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1040 630 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {padding sized with the pair capacitance included} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MK0_3
W=5
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 630 0 0 {name=l114 sig_type=std_logic lab=FOLLOW_BIAS}
C {lab_pin.sym} 1280 600 0 0 {name=l115 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1320 570 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 600 0 0 {name=l117 sig_type=std_logic lab=VDD}
T {20 uA knee replica} 1360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MK1_3
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 570 0 0 {name=l118 sig_type=std_logic lab=FOLLOW_BIAS}
C {lab_pin.sym} 1540 600 0 0 {name=l119 sig_type=std_logic lab=FOLLOW_BIAS}
C {lab_pin.sym} 1580 630 0 0 {name=l120 sig_type=std_logic lab=KNEE}
C {lab_pin.sym} 1580 600 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {replica of the clamp follower} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 600 0 0 {name=RK_3
L=12.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1820 570 0 0 {name=l122 sig_type=std_logic lab=KNEE}
C {lab_pin.sym} 1820 630 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 600 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {0.30 V knee, I times R} 1880 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MK2_3
W=110
L=0.5
nf=22
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 570 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 600 0 0 {name=l126 sig_type=std_logic lab=FOLLOW_BIAS}
C {lab_pin.sym} 2100 630 0 0 {name=l127 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2100 600 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {clamp follower, off above the knee} 2140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2340 600 0 0 {name=RFLT_3
L=35.8
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2340 570 0 0 {name=l129 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 2340 630 0 0 {name=l130 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 600 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {2.1 kohm filter, wide for matching} 2400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CF0_3 model=cap_mim_m3_1 W=21.8 L=21.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l132 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 830 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {filter unit} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 800 0 0 {name=CF1_3 model=cap_mim_m3_1 W=21.8 L=21.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l134 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 260 830 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=CF2_3 model=cap_mim_m3_1 W=21.8 L=21.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l136 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 830 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 800 0 0 {name=CF3_3 model=cap_mim_m3_1 W=21.8 L=21.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l138 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 830 0 0 {name=l139 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 800 0 0 {name=CCX_3 model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l140 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1040 830 0 0 {name=l141 sig_type=std_logic lab=DRIVE}
T {part unit, trimmed with CQ_3 on the extracted core so gain 3 starts with gain 9} 1100 840 0 0 0.2 0.2 {}