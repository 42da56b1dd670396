v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=PRE}
C {iopin.sym} -400 160 0 0 {name=p5 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MNI_D sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l_MNI_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l_MNI_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_MNI_B sig_type=std_logic lab=VSS}
T {10 uA reference diode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNS1 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_MNS1_D sig_type=std_logic lab=PD}
C {lab_pin.sym} 380 0 0 0 {name=l_MNS1_G sig_type=std_logic lab=NG}
C {lab_pin.sym} 420 30 0 0 {name=l_MNS1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_MNS1_B sig_type=std_logic lab=VSS}
T {40 uA into PMOS diode} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPD W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l_MPD_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l_MPD_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 30 0 0 {name=l_MPD_D sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 0 0 0 {name=l_MPD_B sig_type=std_logic lab=VDD}
T {diode for the 4.2 mA source} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RPF L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l_RPF_P sig_type=std_logic lab=PD}
C {lab_pin.sym} 1200 30 0 0 {name=l_RPF_M sig_type=std_logic lab=PG}
C {lab_pin.sym} 1180 0 0 0 {name=l_RPF_B sig_type=std_logic lab=VSS}
T {gate filter, 2 Mohm} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CPF model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l_CPF_c0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l_CPF_c1 sig_type=std_logic lab=PG}
T {20 pF to VDD, 40 us keeps diode and bias noise out of the fold sources} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RNF L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l_RNF_P sig_type=std_logic lab=IB}
C {lab_pin.sym} 2000 30 0 0 {name=l_RNF_M sig_type=std_logic lab=NG}
C {lab_pin.sym} 1980 0 0 0 {name=l_RNF_B sig_type=std_logic lab=VSS}
T {gate filter, 2 Mohm} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CNF model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l_CNF_c0 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2400 30 0 0 {name=l_CNF_c1 sig_type=std_logic lab=VSS}
T {20 pF to VSS, 40 us} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPB1 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l_MPB1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l_MPB1_G sig_type=std_logic lab=PBD}
C {lab_pin.sym} 2820 30 0 0 {name=l_MPB1_D sig_type=std_logic lab=PBD}
C {lab_pin.sym} 2820 0 0 0 {name=l_MPB1_B sig_type=std_logic lab=VDD}
T {PMOS diode, sets the fold cascode gate a fixed drop below VDD} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNC W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_MNC_D sig_type=std_logic lab=PBD}
C {lab_pin.sym} -20 300 0 0 {name=l_MNC_G sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 330 0 0 {name=l_MNC_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l_MNC_B sig_type=std_logic lab=VSS}
T {10 uA sink for the cascode diode} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 300 0 0 {name=RPB L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l_RPB_P sig_type=std_logic lab=PBD}
C {lab_pin.sym} 400 330 0 0 {name=l_RPB_M sig_type=std_logic lab=PBC}
C {lab_pin.sym} 380 300 0 0 {name=l_RPB_B sig_type=std_logic lab=VSS}
T {gate filter, 200 kohm} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CPB model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l_CPB_c0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 330 0 0 {name=l_CPB_c1 sig_type=std_logic lab=PBC}
T {10 pF to VDD, so FOLD and the 4.2 mA source drain follow VDD} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPK W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l_MPK_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l_MPK_G sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 330 0 0 {name=l_MPK_D sig_type=std_logic lab=KD}
C {lab_pin.sym} 1220 300 0 0 {name=l_MPK_B sig_type=std_logic lab=VDD}
T {10 uA for the input cascode gate} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MNK2 W=3 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l_MNK2_D sig_type=std_logic lab=KD}
C {lab_pin.sym} 1580 300 0 0 {name=l_MNK2_G sig_type=std_logic lab=KD}
C {lab_pin.sym} 1620 330 0 0 {name=l_MNK2_S sig_type=std_logic lab=KS}
C {lab_pin.sym} 1620 300 0 0 {name=l_MNK2_B sig_type=std_logic lab=VSS}
T {MNK replica, same current density} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MNK1 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l_MNK1_D sig_type=std_logic lab=KS}
C {lab_pin.sym} 1980 300 0 0 {name=l_MNK1_G sig_type=std_logic lab=KS}
C {lab_pin.sym} 2020 330 0 0 {name=l_MNK1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l_MNK1_B sig_type=std_logic lab=VSS}
T {M1 replica, holds D1 near one V_GS} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 300 0 0 {name=RK L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=l_RK_P sig_type=std_logic lab=KD}
C {lab_pin.sym} 2400 330 0 0 {name=l_RK_M sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2380 300 0 0 {name=l_RK_B sig_type=std_logic lab=VSS}
T {gate filter, 200 kohm} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=CK model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l_CK_c0 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2800 330 0 0 {name=l_CK_c1 sig_type=std_logic lab=VSS}
T {10 pF to VSS} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M1 W=680 L=0.5 nf=136 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_M1_D sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 600 0 0 {name=l_M1_G sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 630 0 0 {name=l_M1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l_M1_B sig_type=std_logic lab=VSS}
T {input, 3.3 mA, wide for gm near 40 mS, its capacitance is small beside the detector} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MNK W=340 L=0.5 nf=68 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l_MNK_D sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 380 600 0 0 {name=l_MNK_G sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 420 630 0 0 {name=l_MNK_S sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 600 0 0 {name=l_MNK_B sig_type=std_logic lab=VSS}
T {input cascode, keeps D1 off the supply while FOLD follows VDD} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP0 W=440 L=0.5 nf=44 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l_MP0_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l_MP0_G sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 630 0 0 {name=l_MP0_D sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 820 600 0 0 {name=l_MP0_B sig_type=std_logic lab=VDD}
T {4.2 mA source, large overdrive for low noise} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MPC W=480 L=0.5 nf=96 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_MPC_S sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 1180 600 0 0 {name=l_MPC_G sig_type=std_logic lab=PBC}
C {lab_pin.sym} 1220 630 0 0 {name=l_MPC_D sig_type=std_logic lab=Z}
C {lab_pin.sym} 1220 600 0 0 {name=l_MPC_B sig_type=std_logic lab=VDD}
T {fold cascode 0.4 mA, wide so that FOLD keeps MP0 saturated at 2 mA} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MNZ W=128 L=1 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l_MNZ_D sig_type=std_logic lab=Z}
C {lab_pin.sym} 1580 600 0 0 {name=l_MNZ_G sig_type=std_logic lab=Z}
C {lab_pin.sym} 1620 630 0 0 {name=l_MNZ_S sig_type=std_logic lab=ZS}
C {lab_pin.sym} 1620 600 0 0 {name=l_MNZ_B sig_type=std_logic lab=VSS}
T {mirror diode, wide so that Z moves little at the 2 mA of a 4 pC charge} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MNY W=32 L=1 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l_MNY_D sig_type=std_logic lab=GN}
C {lab_pin.sym} 1980 600 0 0 {name=l_MNY_G sig_type=std_logic lab=Z}
C {lab_pin.sym} 2020 630 0 0 {name=l_MNY_S sig_type=std_logic lab=YS}
C {lab_pin.sym} 2020 600 0 0 {name=l_MNY_B sig_type=std_logic lab=VSS}
T {4:1 mirror adds the inversion for the common-source output, wide to stay saturated at six times its standing current} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 600 0 0 {name=RZ L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 570 0 0 {name=l_RZ_P sig_type=std_logic lab=ZS}
C {lab_pin.sym} 2400 630 0 0 {name=l_RZ_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 600 0 0 {name=l_RZ_B sig_type=std_logic lab=VSS}
T {mirror degeneration, four units of RY} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 600 0 0 {name=RY L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 570 0 0 {name=l_RY_P sig_type=std_logic lab=YS}
C {lab_pin.sym} 2800 630 0 0 {name=l_RY_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 600 0 0 {name=l_RY_B sig_type=std_logic lab=VSS}
T {mirror degeneration, light so that YS stays below GN during a pulse} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPT W=20 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l_MPT_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l_MPT_G sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 930 0 0 {name=l_MPT_D sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 900 0 0 {name=l_MPT_B sig_type=std_logic lab=VDD}
T {90 uA top source, matches the mirror} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPO W=480 L=1 nf=48 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l_MPO_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l_MPO_G sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 930 0 0 {name=l_MPO_D sig_type=std_logic lab=PRE}
C {lab_pin.sym} 420 900 0 0 {name=l_MPO_B sig_type=std_logic lab=VDD}
T {0.8 mA class-A pull-up, gate on PG so that it follows VDD, 1 um long so that its output conductance injects little of the supply into PRE} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNO W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l_MNO_D sig_type=std_logic lab=PRE}
C {lab_pin.sym} 780 900 0 0 {name=l_MNO_G sig_type=std_logic lab=GN}
C {lab_pin.sym} 820 930 0 0 {name=l_MNO_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=l_MNO_B sig_type=std_logic lab=VSS}
T {common-source pull-down, the only driven output device} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CC1 model=cap_mim_m3_1 W=58 L=58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l_CC1_c0 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1200 930 0 0 {name=l_CC1_c1 sig_type=std_logic lab=GN}
T {miller, sets two equal poles with CC2} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CC2 model=cap_mim_m3_1 W=58 L=58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l_CC2_c0 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1600 930 0 0 {name=l_CC2_c1 sig_type=std_logic lab=GN}
T {miller, sets two equal poles with CC1} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 900 0 0 {name=RF L=21.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 0 {name=l_RF_P sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2000 930 0 0 {name=l_RF_M sig_type=std_logic lab=IN}
C {lab_pin.sym} 1980 900 0 0 {name=l_RF_B sig_type=std_logic lab=VSS}
T {22.2 kohm, sets 0.18 V/pC at the sampled OUT peak} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CF model=cap_mim_m3_1 W=43.2 L=43.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 0 {name=l_CF_c0 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2400 930 0 0 {name=l_CF_c1 sig_type=std_logic lab=IN}
T {3.75 pF, RF CF = 83 ns is twice the pole time constant} 2440 940 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw_IN m=1 value=0.2p}
C {lab_pin.sym} 0 1170 0 0 {name=l_Cw_IN_p sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 1230 0 0 {name=l_Cw_IN_m sig_type=std_logic lab=VSS}
T {wire estimate} 40 1240 0 0 0.2 0.2 {}
C {capa.sym} 400 1200 0 0 {name=Cw_PRE m=1 value=0.3p}
C {lab_pin.sym} 400 1170 0 0 {name=l_Cw_PRE_p sig_type=std_logic lab=PRE}
C {lab_pin.sym} 400 1230 0 0 {name=l_Cw_PRE_m sig_type=std_logic lab=VSS}
T {wire estimate} 440 1240 0 0 0.2 0.2 {}
C {capa.sym} 800 1200 0 0 {name=Cw_GN m=1 value=0.05p}
C {lab_pin.sym} 800 1170 0 0 {name=l_Cw_GN_p sig_type=std_logic lab=GN}
C {lab_pin.sym} 800 1230 0 0 {name=l_Cw_GN_m sig_type=std_logic lab=VSS}
T {wire estimate} 840 1240 0 0 0.2 0.2 {}
