v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -1140 0 0 {name=p3 lab=SUM}
C {iopin.sym} -400 -1110 0 0 {name=p4 lab=BUF}
C {iopin.sym} -400 -1080 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 -1050 0 0 {name=p6 lab=IB}
C {iopin.sym} -400 -1020 0 0 {name=p7 lab=RESET}
C {iopin.sym} -400 -990 0 0 {name=p8 lab=RESET_N}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {reference diode, 10 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB1
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {20 uA into the pmos diode} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB2
W=24
L=0.5
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {pmos reference diode, wide for a low vdsat in the tail} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MB3
W=240
L=0.5
nf=48
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {tail, 200 uA, wide for 0.1 V above vdsat at ss_cold} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MB5
W=40
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {200 uA into the output source diode} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MB6
W=120
L=0.75
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {diode at 1/8 of the output source, low impedance so the gate recovers from an output step in about 2 ns} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MB4
W=960
L=0.75
nf=96
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l25 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {output source, 1.6 mA, long for output resistance} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l29 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 2100 30 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {1.8 pF gate bypass; a larger one slows the gate recovery after an output step and costs hold gain} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RF
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 230 0 0 {name=l32 sig_type=std_logic lab=VREF_FILTERED}
C {lab_pin.sym} -20 200 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {500 kohm} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CF model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l34 sig_type=std_logic lab=VREF_FILTERED}
C {lab_pin.sym} 300 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {7.2 pF, 3.6 us with RF, so the input pair gate kick at start-up stays near 5 mV} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M1
W=120
L=0.5
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l36 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 580 200 0 0 {name=l37 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 620 170 0 0 {name=l38 sig_type=std_logic lab=SOURCE1}
C {lab_pin.sym} 620 200 0 0 {name=l39 sig_type=std_logic lab=SOURCE1}
T {input pair, 0.5 um, first-stage gain near 27 at tt with the cascode} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=M2
W=144
L=0.5
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 0 {name=l40 sig_type=std_logic lab=DRAIN2}
C {lab_pin.sym} 880 200 0 0 {name=l41 sig_type=std_logic lab=VREF_FILTERED}
C {lab_pin.sym} 920 170 0 0 {name=l42 sig_type=std_logic lab=SOURCE2}
C {lab_pin.sym} 920 200 0 0 {name=l43 sig_type=std_logic lab=SOURCE2}
T {input pair, 1.2 times as wide as M1 against the offset that its lower drain voltage under the cascode leaves} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 200 0 0 {name=R1
L=2.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l44 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1200 230 0 0 {name=l45 sig_type=std_logic lab=SOURCE1}
C {lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {degeneration sets gm1 for slew against bandwidth} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 200 0 0 {name=R2
L=2.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1500 230 0 0 {name=l48 sig_type=std_logic lab=SOURCE2}
C {lab_pin.sym} 1480 200 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {degeneration} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M3
W=10
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l50 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1780 200 0 0 {name=l51 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1820 230 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {mirror load, low threshold so the diode side leaves the input device more drain voltage, for hold-gain margin at ff_cold} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=M4
W=10
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 0 {name=l54 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 2080 200 0 0 {name=l55 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2120 230 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {mirror load} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5
W=240
L=0.75
nf=24
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l58 sig_type=std_logic lab=BUF}
C {lab_pin.sym} -20 400 0 0 {name=l59 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 20 430 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {output stage} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CC model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l62 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 300 430 0 0 {name=l63 sig_type=std_logic lab=BUF}
T {Miller capacitor, 64 deg at tt} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MR1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l64 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 580 400 0 0 {name=l65 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 620 430 0 0 {name=l66 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {reset pins the summing node to VREF; a reset through the buffer left a residue of the previous sample} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MR2
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 430 0 0 {name=l68 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 880 400 0 0 {name=l69 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 920 370 0 0 {name=l70 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 920 400 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {reset switch} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MR3
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l72 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1180 400 0 0 {name=l73 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1220 430 0 0 {name=l74 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1220 400 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {reset makes the output stage a diode near mid-rail, halving the next step} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MR4
W=4
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 430 0 0 {name=l76 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1480 400 0 0 {name=l77 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 1520 370 0 0 {name=l78 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1520 400 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {reset switch} 1540 440 0 0 0.2 0.2 {}
C {capa.sym} 1800 400 0 0 {name=Cw_BUF
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1800 370 0 0 {name=l80 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1800 430 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {wire estimate} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CPB model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l82 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 0 630 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {10 pF, holds the tail gate on VDD through the supply edges} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CX model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l84 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 300 630 0 0 {name=l85 sig_type=std_logic lab=VDD}
T {75 fF from VDD to the output stage gate, so the output stage sinks the charge that the output source injects at a supply edge} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MC2
W=80
L=0.35
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 0 {name=l86 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} -20 800 0 0 {name=l87 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 20 770 0 0 {name=l88 sig_type=std_logic lab=DRAIN2}
C {lab_pin.sym} 20 800 0 0 {name=l89 sig_type=std_logic lab=DRAIN2}
T {cascode on the output branch for about 6 dB more loop gain. The diode side has none, because there it held the drain of M1 up and cut M1 off while SUM kicks down at the flip} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 800 0 0 {name=RCAS1
L=44
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 770 0 0 {name=l90 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 300 830 0 0 {name=l91 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 280 800 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {cascode gate at 0.77 of VREF (0.55 to 0.61 V over the supply range), which leaves M2 and MC2 each more than 0.1 V above saturation at ss_cold} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 800 0 0 {name=RCAS2
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l93 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 600 830 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {divider} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=CCAS model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l96 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 900 830 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {4 pF holds the cascode gate while DRAIN2 swings in a step} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CIB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l98 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1200 830 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {0.8 pF filters the noise of the reference diode before MB5 and the output source, which was the largest share of the noise at BUF} 1240 840 0 0 0.2 0.2 {}
