v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -540 0 0 {name=p3 lab=PRE}
C {iopin.sym} -300 -510 0 0 {name=p4 lab=A9}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=A3}
C {iopin.sym} -300 -450 0 0 {name=p6 lab=OUT9}
C {iopin.sym} -300 -420 0 0 {name=p7 lab=OUT3}
C {iopin.sym} -300 -390 0 0 {name=p8 lab=OUT1}
C {iopin.sym} -300 -360 0 0 {name=p9 lab=V_X9}
C {iopin.sym} -300 -330 0 0 {name=p10 lab=V_X3}
C {iopin.sym} -300 -300 0 0 {name=p11 lab=V_X1}
C {iopin.sym} -300 -270 0 0 {name=p12 lab=IB9}
C {iopin.sym} -300 -240 0 0 {name=p13 lab=IB3}
C {iopin.sym} -300 -210 0 0 {name=p14 lab=IB1}
C {gain_stage9.sym} 0 0 0 0 {name=XS9}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=PRE}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=V_X9}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=A9}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=A9}
C {lab_pin.sym} -100 120 0 0 {name=l7 sig_type=std_logic lab=OUT9}
C {lab_pin.sym} -100 140 0 0 {name=l8 sig_type=std_logic lab=IB9}
C {lab_pin.sym} -100 160 0 0 {name=l9 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -100 180 0 0 {name=l10 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} -100 200 0 0 {name=l10b sig_type=std_logic lab=PAIR_BULK}
C {gain_stage3.sym} 520 0 0 0 {name=XS3}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 20 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 40 0 0 {name=l13 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 420 60 0 0 {name=l14 sig_type=std_logic lab=V_X3}
C {lab_pin.sym} 420 80 0 0 {name=l15 sig_type=std_logic lab=A3}
C {lab_pin.sym} 420 100 0 0 {name=l16 sig_type=std_logic lab=A3}
C {lab_pin.sym} 420 120 0 0 {name=l17 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 420 140 0 0 {name=l18 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 420 160 0 0 {name=l19 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 180 0 0 {name=l20 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 420 200 0 0 {name=l20b sig_type=std_logic lab=PAIR_BULK}
C {gain_stage1.sym} 1040 0 0 0 {name=XS1}
C {lab_pin.sym} 940 0 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 20 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 40 0 0 {name=l23 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 940 60 0 0 {name=l24 sig_type=std_logic lab=V_X3}
C {lab_pin.sym} 940 80 0 0 {name=l25 sig_type=std_logic lab=A1}
C {lab_pin.sym} 940 100 0 0 {name=l26 sig_type=std_logic lab=A1}
C {lab_pin.sym} 940 120 0 0 {name=l27 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 940 140 0 0 {name=l28 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 940 160 0 0 {name=l29 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 940 180 0 0 {name=l30 sig_type=std_logic lab=PTAIL}
C {lab_pin.sym} 940 200 0 0 {name=l30b sig_type=std_logic lab=PAIR_BULK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CIB9 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l_CIB9_c0 sig_type=std_logic lab=IB9}
C {lab_pin.sym} 0 430 0 0 {name=l_CIB9_c1 sig_type=std_logic lab=VSS}
T {5 pF to VSS, holds the 10 uA diode against supply ripple} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CIB3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l_CIB3_c0 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 400 430 0 0 {name=l_CIB3_c1 sig_type=std_logic lab=VSS}
T {5 pF to VSS, holds the 10 uA diode against supply ripple} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CIB1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l_CIB1_c0 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 800 430 0 0 {name=l_CIB1_c1 sig_type=std_logic lab=VSS}
T {5 pF to VSS, holds the 10 uA diode against supply ripple} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CPBIAS model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l_CPBIAS_c0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 430 0 0 {name=l_CPBIAS_c1 sig_type=std_logic lab=PBIAS}
T {10 pF to VDD, so the PMOS sources follow VDD} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CPTAIL model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l_CPTAIL_c0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 430 0 0 {name=l_CPTAIL_c1 sig_type=std_logic lab=PTAIL}
T {10 pF to VDD, so the tail sources follow VDD} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 400 0 0 {name=RPB
L=35.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=l_RPB_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 430 0 0 {name=l_RPB_1 sig_type=std_logic lab=PAIR_BULK}
C {lab_pin.sym} 1980 400 0 0 {name=l_RPB_b sig_type=std_logic lab=VSS}
T {about 37 kohm: with CPB a 0.36 us filter, so the pairs' wells carry no supply ripple into the first stages} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=CPB model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l_CPB_c0 sig_type=std_logic lab=PAIR_BULK}
C {lab_pin.sym} 2400 430 0 0 {name=l_CPB_c1 sig_type=std_logic lab=VSS}
T {10 pF to VSS for the pairs' well bias} 2440 440 0 0 0.2 0.2 {}
