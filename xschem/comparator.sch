v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -540 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 -510 0 0 {name=p4 lab=INN}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=STROBE}
C {iopin.sym} -300 -450 0 0 {name=p6 lab=Q}
C {iopin.sym} -300 -420 0 0 {name=p7 lab=QB}
C {iopin.sym} -300 -390 0 0 {name=p8 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0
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
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MB1
W=4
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
T {mirror 1:2, 20 uA} 320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MB2
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {pmos diode for the tail} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MB3
W=20
L=1
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=TAIL_PRE}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {tail 1:5, 100 uA} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP1
W=8
L=0.5
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=TAIL_PRE}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=TAIL_PRE}
T {lvt pair takes 0.3 V common mode at ss_cold} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MP2
W=8
L=0.5
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=TAIL_PRE}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=TAIL_PRE}
T {matched to MP1} 1360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RL1
L=11
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=DP}
C {lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {12 kohm load, output near 0.6 V} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 200 0 0 {name=RL2
L=11
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 170 0 0 {name=l28 sig_type=std_logic lab=DN}
C {lab_pin.sym} 260 230 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {matched to RL1} 320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MI1
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 230 0 0 {name=l31 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 500 200 0 0 {name=l32 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {latch clock driver} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MI2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 170 0 0 {name=l35 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 760 200 0 0 {name=l36 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 800 230 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MS0
W=8
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 230 0 0 {name=l39 sig_type=std_logic lab=TAIL_LATCH}
C {lab_pin.sym} 1020 200 0 0 {name=l40 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 1060 170 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 200 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {latch tail, on while STROBE is high} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=MS1
W=8
L=0.35
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 230 0 0 {name=l43 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1280 200 0 0 {name=l44 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1320 170 0 0 {name=l45 sig_type=std_logic lab=TAIL_LATCH}
C {lab_pin.sym} 1320 200 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {pmos input for the 0.6 V preamp output} 1360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MS2
W=8
L=0.35
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l47 sig_type=std_logic lab=XN}
C {lab_pin.sym} -20 400 0 0 {name=l48 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=TAIL_LATCH}
C {lab_pin.sym} 20 400 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MS3
W=4
L=0.35
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 430 0 0 {name=l51 sig_type=std_logic lab=OP}
C {lab_pin.sym} 240 400 0 0 {name=l52 sig_type=std_logic lab=ON}
C {lab_pin.sym} 280 370 0 0 {name=l53 sig_type=std_logic lab=XP}
C {lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {lvt pair regenerates at 1.71 V and 0 C} 320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 400 0 0 {name=MS4
W=4
L=0.35
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 430 0 0 {name=l55 sig_type=std_logic lab=ON}
C {lab_pin.sym} 500 400 0 0 {name=l56 sig_type=std_logic lab=OP}
C {lab_pin.sym} 540 370 0 0 {name=l57 sig_type=std_logic lab=XN}
C {lab_pin.sym} 540 400 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 400 0 0 {name=MS5
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 370 0 0 {name=l59 sig_type=std_logic lab=OP}
C {lab_pin.sym} 760 400 0 0 {name=l60 sig_type=std_logic lab=ON}
C {lab_pin.sym} 800 430 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MS6
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 370 0 0 {name=l63 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1020 400 0 0 {name=l64 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1060 430 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MR1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 370 0 0 {name=l67 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1280 400 0 0 {name=l68 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 1320 430 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {reset to ground, 2 um so that the reset edge is short} 1360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MR2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l71 sig_type=std_logic lab=ON}
C {lab_pin.sym} -20 600 0 0 {name=l72 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MR3
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 570 0 0 {name=l75 sig_type=std_logic lab=XP}
C {lab_pin.sym} 240 600 0 0 {name=l76 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 280 630 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MR4
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 570 0 0 {name=l79 sig_type=std_logic lab=XN}
C {lab_pin.sym} 500 600 0 0 {name=l80 sig_type=std_logic lab=STROBE_B}
C {lab_pin.sym} 540 630 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MO1
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 630 0 0 {name=l83 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 760 600 0 0 {name=l84 sig_type=std_logic lab=OP}
C {lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 600 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {equal loads on both latch outputs} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MO2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 570 0 0 {name=l87 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 1020 600 0 0 {name=l88 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1060 630 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 600 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MO3
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 630 0 0 {name=l91 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1280 600 0 0 {name=l92 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1320 570 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 600 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MO4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l95 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} -20 800 0 0 {name=l96 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 830 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=ML1
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 830 0 0 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} 240 800 0 0 {name=l100 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 280 770 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {nand latch holds while both inputs are high} 320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=ML2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 830 0 0 {name=l103 sig_type=std_logic lab=Q}
C {lab_pin.sym} 500 800 0 0 {name=l104 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 770 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 800 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=ML3
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 770 0 0 {name=l107 sig_type=std_logic lab=Q}
C {lab_pin.sym} 760 800 0 0 {name=l108 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 800 830 0 0 {name=l109 sig_type=std_logic lab=LQ}
C {lab_pin.sym} 800 800 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=ML4
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 770 0 0 {name=l111 sig_type=std_logic lab=LQ}
C {lab_pin.sym} 1020 800 0 0 {name=l112 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 830 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=ML5
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 830 0 0 {name=l115 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1280 800 0 0 {name=l116 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1320 770 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 800 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=ML6
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1030 0 0 {name=l119 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 1000 0 0 {name=l120 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=ML7
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 970 0 0 {name=l123 sig_type=std_logic lab=QB}
C {lab_pin.sym} 240 1000 0 0 {name=l124 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 280 1030 0 0 {name=l125 sig_type=std_logic lab=LQB}
C {lab_pin.sym} 280 1000 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=ML8
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 970 0 0 {name=l127 sig_type=std_logic lab=LQB}
C {lab_pin.sym} 500 1000 0 0 {name=l128 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 1030 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1000 0 0 {name=l130 sig_type=std_logic lab=VSS}
