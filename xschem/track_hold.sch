v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -1140 0 0 {name=p3 lab=OUT9}
C {iopin.sym} -400 -1110 0 0 {name=p4 lab=OUT3}
C {iopin.sym} -400 -1080 0 0 {name=p5 lab=OUT1}
C {iopin.sym} -400 -1050 0 0 {name=p6 lab=SUM}
C {iopin.sym} -400 -1020 0 0 {name=p7 lab=BUF}
C {iopin.sym} -400 -990 0 0 {name=p8 lab=VREF}
C {iopin.sym} -400 -960 0 0 {name=p9 lab=TOP_A}
C {iopin.sym} -400 -930 0 0 {name=p10 lab=TOP_A_N}
C {iopin.sym} -400 -900 0 0 {name=p11 lab=BOTTOM_A}
C {iopin.sym} -400 -870 0 0 {name=p12 lab=BOTTOM_A_N}
C {iopin.sym} -400 -840 0 0 {name=p13 lab=TOP_B}
C {iopin.sym} -400 -810 0 0 {name=p14 lab=TOP_B_N}
C {iopin.sym} -400 -780 0 0 {name=p15 lab=BOTTOM_B}
C {iopin.sym} -400 -750 0 0 {name=p16 lab=BOTTOM_B_N}
C {iopin.sym} -400 -720 0 0 {name=p17 lab=FLIP_A9}
C {iopin.sym} -400 -690 0 0 {name=p18 lab=FLIP_A9_N}
C {iopin.sym} -400 -660 0 0 {name=p19 lab=FLIP_A3}
C {iopin.sym} -400 -630 0 0 {name=p20 lab=FLIP_A3_N}
C {iopin.sym} -400 -600 0 0 {name=p21 lab=FLIP_A1}
C {iopin.sym} -400 -570 0 0 {name=p22 lab=FLIP_A1_N}
C {iopin.sym} -400 -540 0 0 {name=p23 lab=FLIP_B9}
C {iopin.sym} -400 -510 0 0 {name=p24 lab=FLIP_B9_N}
C {iopin.sym} -400 -480 0 0 {name=p25 lab=FLIP_B3}
C {iopin.sym} -400 -450 0 0 {name=p26 lab=FLIP_B3_N}
C {iopin.sym} -400 -420 0 0 {name=p27 lab=FLIP_B1}
C {iopin.sym} -400 -390 0 0 {name=p28 lab=FLIP_B1_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA9 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=REFERENCE_A9}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=SAMPLED_A9}
T {0.5 pF hold, top plate on the summing side} 40 40 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 300 0 0 0 {name=xin_A9}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=OUT9}
C {lab_pin.sym} 220 20 0 0 {name=l4 sig_type=std_logic lab=SAMPLED_A9}
C {lab_pin.sym} 220 40 0 0 {name=l5 sig_type=std_logic lab=BOTTOM_A}
C {lab_pin.sym} 220 60 0 0 {name=l6 sig_type=std_logic lab=BOTTOM_A_N}
C {lab_pin.sym} 220 80 0 0 {name=l7 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 220 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MREF_A9
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=REFERENCE_A9}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=TOP_A}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {nmos only at 0.75 V, the pmos half added injection that varied with the input} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MSUM_A9
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=REFERENCE_A9}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=FLIP_A9}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {nmos only, the summing node stays at VREF} 940 40 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 1200 0 0 0 {name=xbuf_A9}
C {lab_pin.sym} 1120 0 0 0 {name=l17 sig_type=std_logic lab=SAMPLED_A9}
C {lab_pin.sym} 1120 20 0 0 {name=l18 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1120 40 0 0 {name=l19 sig_type=std_logic lab=FLIP_A9}
C {lab_pin.sym} 1120 60 0 0 {name=l20 sig_type=std_logic lab=FLIP_A9_N}
C {lab_pin.sym} 1120 80 0 0 {name=l21 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 1120 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CA3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l23 sig_type=std_logic lab=REFERENCE_A3}
C {lab_pin.sym} 1500 30 0 0 {name=l24 sig_type=std_logic lab=SAMPLED_A3}
T {0.5 pF hold, top plate on the summing side} 1540 40 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 1800 0 0 0 {name=xin_A3}
C {lab_pin.sym} 1720 0 0 0 {name=l25 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 1720 20 0 0 {name=l26 sig_type=std_logic lab=SAMPLED_A3}
C {lab_pin.sym} 1720 40 0 0 {name=l27 sig_type=std_logic lab=BOTTOM_A}
C {lab_pin.sym} 1720 60 0 0 {name=l28 sig_type=std_logic lab=BOTTOM_A_N}
C {lab_pin.sym} 1720 80 0 0 {name=l29 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 1720 100 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MREF_A3
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 sig_type=std_logic lab=REFERENCE_A3}
C {lab_pin.sym} 2080 0 0 0 {name=l32 sig_type=std_logic lab=TOP_A}
C {lab_pin.sym} 2120 30 0 0 {name=l33 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2120 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {nmos only at VREF} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MSUM_A3
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l35 sig_type=std_logic lab=REFERENCE_A3}
C {lab_pin.sym} -20 200 0 0 {name=l36 sig_type=std_logic lab=FLIP_A3}
C {lab_pin.sym} 20 230 0 0 {name=l37 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {nmos only, the summing node stays at VREF} 40 240 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 300 200 0 0 {name=xbuf_A3}
C {lab_pin.sym} 220 200 0 0 {name=l39 sig_type=std_logic lab=SAMPLED_A3}
C {lab_pin.sym} 220 220 0 0 {name=l40 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 220 240 0 0 {name=l41 sig_type=std_logic lab=FLIP_A3}
C {lab_pin.sym} 220 260 0 0 {name=l42 sig_type=std_logic lab=FLIP_A3_N}
C {lab_pin.sym} 220 280 0 0 {name=l43 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 220 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CA1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l45 sig_type=std_logic lab=REFERENCE_A1}
C {lab_pin.sym} 600 230 0 0 {name=l46 sig_type=std_logic lab=SAMPLED_A1}
T {0.5 pF hold, top plate on the summing side} 640 240 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 900 200 0 0 {name=xin_A1}
C {lab_pin.sym} 820 200 0 0 {name=l47 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 820 220 0 0 {name=l48 sig_type=std_logic lab=SAMPLED_A1}
C {lab_pin.sym} 820 240 0 0 {name=l49 sig_type=std_logic lab=BOTTOM_A}
C {lab_pin.sym} 820 260 0 0 {name=l50 sig_type=std_logic lab=BOTTOM_A_N}
C {lab_pin.sym} 820 280 0 0 {name=l51 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 820 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MREF_A1
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l53 sig_type=std_logic lab=REFERENCE_A1}
C {lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=TOP_A}
C {lab_pin.sym} 1220 230 0 0 {name=l55 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1220 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {nmos only at VREF} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MSUM_A1
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 0 {name=l57 sig_type=std_logic lab=REFERENCE_A1}
C {lab_pin.sym} 1480 200 0 0 {name=l58 sig_type=std_logic lab=FLIP_A1}
C {lab_pin.sym} 1520 230 0 0 {name=l59 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1520 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {nmos only, the summing node stays at VREF} 1540 240 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 1800 200 0 0 {name=xbuf_A1}
C {lab_pin.sym} 1720 200 0 0 {name=l61 sig_type=std_logic lab=SAMPLED_A1}
C {lab_pin.sym} 1720 220 0 0 {name=l62 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1720 240 0 0 {name=l63 sig_type=std_logic lab=FLIP_A1}
C {lab_pin.sym} 1720 260 0 0 {name=l64 sig_type=std_logic lab=FLIP_A1_N}
C {lab_pin.sym} 1720 280 0 0 {name=l65 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 1720 300 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CB9 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l67 sig_type=std_logic lab=REFERENCE_B9}
C {lab_pin.sym} 2100 230 0 0 {name=l68 sig_type=std_logic lab=SAMPLED_B9}
T {0.5 pF hold, top plate on the summing side} 2140 240 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 0 400 0 0 {name=xin_B9}
C {lab_pin.sym} -80 400 0 0 {name=l69 sig_type=std_logic lab=OUT9}
C {lab_pin.sym} -80 420 0 0 {name=l70 sig_type=std_logic lab=SAMPLED_B9}
C {lab_pin.sym} -80 440 0 0 {name=l71 sig_type=std_logic lab=BOTTOM_B}
C {lab_pin.sym} -80 460 0 0 {name=l72 sig_type=std_logic lab=BOTTOM_B_N}
C {lab_pin.sym} -80 480 0 0 {name=l73 sig_type=std_logic lab=WELL}
C {lab_pin.sym} -80 500 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MREF_B9
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 0 {name=l75 sig_type=std_logic lab=REFERENCE_B9}
C {lab_pin.sym} 280 400 0 0 {name=l76 sig_type=std_logic lab=TOP_B}
C {lab_pin.sym} 320 430 0 0 {name=l77 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 400 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {nmos only at VREF} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MSUM_B9
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l79 sig_type=std_logic lab=REFERENCE_B9}
C {lab_pin.sym} 580 400 0 0 {name=l80 sig_type=std_logic lab=FLIP_B9}
C {lab_pin.sym} 620 430 0 0 {name=l81 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 620 400 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {nmos only, the summing node stays at VREF} 640 440 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 900 400 0 0 {name=xbuf_B9}
C {lab_pin.sym} 820 400 0 0 {name=l83 sig_type=std_logic lab=SAMPLED_B9}
C {lab_pin.sym} 820 420 0 0 {name=l84 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 820 440 0 0 {name=l85 sig_type=std_logic lab=FLIP_B9}
C {lab_pin.sym} 820 460 0 0 {name=l86 sig_type=std_logic lab=FLIP_B9_N}
C {lab_pin.sym} 820 480 0 0 {name=l87 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 820 500 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CB3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l89 sig_type=std_logic lab=REFERENCE_B3}
C {lab_pin.sym} 1200 430 0 0 {name=l90 sig_type=std_logic lab=SAMPLED_B3}
T {0.5 pF hold, top plate on the summing side} 1240 440 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 1500 400 0 0 {name=xin_B3}
C {lab_pin.sym} 1420 400 0 0 {name=l91 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 1420 420 0 0 {name=l92 sig_type=std_logic lab=SAMPLED_B3}
C {lab_pin.sym} 1420 440 0 0 {name=l93 sig_type=std_logic lab=BOTTOM_B}
C {lab_pin.sym} 1420 460 0 0 {name=l94 sig_type=std_logic lab=BOTTOM_B_N}
C {lab_pin.sym} 1420 480 0 0 {name=l95 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 1420 500 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MREF_B3
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 0 {name=l97 sig_type=std_logic lab=REFERENCE_B3}
C {lab_pin.sym} 1780 400 0 0 {name=l98 sig_type=std_logic lab=TOP_B}
C {lab_pin.sym} 1820 430 0 0 {name=l99 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1820 400 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {nmos only at VREF} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=MSUM_B3
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 370 0 0 {name=l101 sig_type=std_logic lab=REFERENCE_B3}
C {lab_pin.sym} 2080 400 0 0 {name=l102 sig_type=std_logic lab=FLIP_B3}
C {lab_pin.sym} 2120 430 0 0 {name=l103 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2120 400 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {nmos only, the summing node stays at VREF} 2140 440 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 0 600 0 0 {name=xbuf_B3}
C {lab_pin.sym} -80 600 0 0 {name=l105 sig_type=std_logic lab=SAMPLED_B3}
C {lab_pin.sym} -80 620 0 0 {name=l106 sig_type=std_logic lab=BUF}
C {lab_pin.sym} -80 640 0 0 {name=l107 sig_type=std_logic lab=FLIP_B3}
C {lab_pin.sym} -80 660 0 0 {name=l108 sig_type=std_logic lab=FLIP_B3_N}
C {lab_pin.sym} -80 680 0 0 {name=l109 sig_type=std_logic lab=WELL}
C {lab_pin.sym} -80 700 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CB1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l111 sig_type=std_logic lab=REFERENCE_B1}
C {lab_pin.sym} 300 630 0 0 {name=l112 sig_type=std_logic lab=SAMPLED_B1}
T {0.5 pF hold, top plate on the summing side} 340 640 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 600 600 0 0 {name=xin_B1}
C {lab_pin.sym} 520 600 0 0 {name=l113 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 520 620 0 0 {name=l114 sig_type=std_logic lab=SAMPLED_B1}
C {lab_pin.sym} 520 640 0 0 {name=l115 sig_type=std_logic lab=BOTTOM_B}
C {lab_pin.sym} 520 660 0 0 {name=l116 sig_type=std_logic lab=BOTTOM_B_N}
C {lab_pin.sym} 520 680 0 0 {name=l117 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 520 700 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MREF_B1
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 570 0 0 {name=l119 sig_type=std_logic lab=REFERENCE_B1}
C {lab_pin.sym} 880 600 0 0 {name=l120 sig_type=std_logic lab=TOP_B}
C {lab_pin.sym} 920 630 0 0 {name=l121 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920 600 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {nmos only at VREF} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MSUM_B1
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l123 sig_type=std_logic lab=REFERENCE_B1}
C {lab_pin.sym} 1180 600 0 0 {name=l124 sig_type=std_logic lab=FLIP_B1}
C {lab_pin.sym} 1220 630 0 0 {name=l125 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1220 600 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {nmos only, the summing node stays at VREF} 1240 640 0 0 0.2 0.2 {}
C {track_hold_switch.sym} 1500 600 0 0 {name=xbuf_B1}
C {lab_pin.sym} 1420 600 0 0 {name=l127 sig_type=std_logic lab=SAMPLED_B1}
C {lab_pin.sym} 1420 620 0 0 {name=l128 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1420 640 0 0 {name=l129 sig_type=std_logic lab=FLIP_B1}
C {lab_pin.sym} 1420 660 0 0 {name=l130 sig_type=std_logic lab=FLIP_B1_N}
C {lab_pin.sym} 1420 680 0 0 {name=l131 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 1420 700 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 600 0 0 {name=Cw_SUM
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1800 570 0 0 {name=l133 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1800 630 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {wire estimate} 1840 640 0 0 0.2 0.2 {}
C {capa.sym} 2100 600 0 0 {name=Cw_BUF
value=30f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 570 0 0 {name=l135 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 2100 630 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {wire estimate} 2140 640 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cw_VREF
value=30f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 0 {name=l137 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 830 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {wire estimate} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1100 0 0 {name=RW L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l_RW_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1130 0 0 {name=l_RW_M sig_type=std_logic lab=WELL}
C {lab_pin.sym} -20 1100 0 0 {name=l_RW_B sig_type=std_logic lab=VSS}
T {well filter, 110 kohm} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=CW model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l_CW_c0 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 400 1130 0 0 {name=l_CW_c1 sig_type=std_logic lab=VSS}
T {3.6 pF, 400 ns with RW, so the 37 MHz square on VDD stays off the switch junctions} 440 1140 0 0 0.2 0.2 {}
