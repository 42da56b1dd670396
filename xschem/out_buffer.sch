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
W=8
L=0.5
nf=2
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
W=80
L=0.5
nf=16
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {tail, 200 uA} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MB4
W=640
L=0.5
nf=64
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {output source, 1.6 mA} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=RG
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1500 30 0 0 {name=l22 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {20 kohm, keeps the output swing off the tail bias} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l24 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1800 30 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {1.8 pF gate bypass, holds the source current through a step} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=RF
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l26 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2100 30 0 0 {name=l27 sig_type=std_logic lab=VREF_FILTERED}
C {lab_pin.sym} 2080 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {500 kohm} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l29 sig_type=std_logic lab=VREF_FILTERED}
C {lab_pin.sym} 0 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {0.9 us with RF, averages the kicks that the tracking bank puts on VREF} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M1
W=80
L=0.35
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 0 {name=l31 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 320 170 0 0 {name=l33 sig_type=std_logic lab=SOURCE1}
C {lab_pin.sym} 320 200 0 0 {name=l34 sig_type=std_logic lab=SOURCE1}
T {input pair, low threshold for the 0.75 V common mode} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M2
W=80
L=0.35
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 580 200 0 0 {name=l36 sig_type=std_logic lab=VREF_FILTERED}
C {lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=SOURCE2}
C {lab_pin.sym} 620 200 0 0 {name=l38 sig_type=std_logic lab=SOURCE2}
T {input pair} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 200 0 0 {name=R1
L=2.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 900 230 0 0 {name=l40 sig_type=std_logic lab=SOURCE1}
C {lab_pin.sym} 880 200 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {degeneration sets gm1 for slew against bandwidth} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 200 0 0 {name=R2
L=2.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l42 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1200 230 0 0 {name=l43 sig_type=std_logic lab=SOURCE2}
C {lab_pin.sym} 1180 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {degeneration} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M3
W=10
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 0 {name=l45 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1520 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {mirror load} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M4
W=10
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l49 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 1780 200 0 0 {name=l50 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1820 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {mirror load} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M5
W=160
L=0.5
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 0 {name=l53 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 2080 200 0 0 {name=l54 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 2120 230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {output stage, 16 x load density} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l57 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 0 430 0 0 {name=l58 sig_type=std_logic lab=BUF}
T {Miller capacitor} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MR1
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 0 {name=l59 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 280 400 0 0 {name=l60 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 320 430 0 0 {name=l61 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 320 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {reset switch} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MR2
W=8
L=0.35
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 0 {name=l63 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 580 400 0 0 {name=l64 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 620 370 0 0 {name=l65 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 620 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {reset switch} 640 440 0 0 0.2 0.2 {}
C {capa.sym} 900 400 0 0 {name=Cw_BUF
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 370 0 0 {name=l67 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 900 430 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {wire estimate} 940 440 0 0 0.2 0.2 {}
