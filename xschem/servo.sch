v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=PRE}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=V_BL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MNI_D sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l_MNI_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l_MNI_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_MNI_B sig_type=std_logic lab=VSS}
T {10 uA reference diode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNP W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_MNP_D sig_type=std_logic lab=PD}
C {lab_pin.sym} 380 0 0 0 {name=l_MNP_G sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 30 0 0 {name=l_MNP_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_MNP_B sig_type=std_logic lab=VSS}
T {1 uA into the PMOS diode} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPD W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l_MPD_D sig_type=std_logic lab=PD}
C {lab_pin.sym} 780 0 0 0 {name=l_MPD_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 -30 0 0 {name=l_MPD_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_MPD_B sig_type=std_logic lab=VDD}
T {PMOS diode} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPC W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_MPC_D sig_type=std_logic lab=CN}
C {lab_pin.sym} 1180 0 0 0 {name=l_MPC_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MPC_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l_MPC_B sig_type=std_logic lab=VDD}
T {1 uA for the cascode bias} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNC W=1 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l_MNC_D sig_type=std_logic lab=CN}
C {lab_pin.sym} 1580 0 0 0 {name=l_MNC_G sig_type=std_logic lab=CN}
C {lab_pin.sym} 1620 30 0 0 {name=l_MNC_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l_MNC_B sig_type=std_logic lab=VSS}
T {long diode, holds the fold nodes near 0.35 V} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPT W=3 L=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l_MPT_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1980 0 0 0 {name=l_MPT_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 2020 -30 0 0 {name=l_MPT_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l_MPT_B sig_type=std_logic lab=VDD}
T {1.6 uA tail, raises the pair gm against its noise} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 0 0 0 {name=RLP L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l_RLP_P sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2400 30 0 0 {name=l_RLP_M sig_type=std_logic lab=PRE_LP}
C {lab_pin.sym} 2380 0 0 0 {name=l_RLP_B sig_type=std_logic lab=VSS}
T {2.5 us with CLP, low value for its noise} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CLP model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l_CLP_c0 sig_type=std_logic lab=PRE_LP}
C {lab_pin.sym} 2800 30 0 0 {name=l_CLP_c1 sig_type=std_logic lab=VSS}
T {10 pF} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MA W=12 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l_MA_D sig_type=std_logic lab=FB}
C {lab_pin.sym} -20 300 0 0 {name=l_MA_G sig_type=std_logic lab=V_BL}
C {lab_pin.sym} 20 270 0 0 {name=l_MA_S sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 300 0 0 {name=l_MA_B sig_type=std_logic lab=TAIL}
T {pair, V_BL side} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MB W=12 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l_MB_D sig_type=std_logic lab=FA}
C {lab_pin.sym} 380 300 0 0 {name=l_MB_G sig_type=std_logic lab=PRE_LP}
C {lab_pin.sym} 420 270 0 0 {name=l_MB_S sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 300 0 0 {name=l_MB_B sig_type=std_logic lab=TAIL}
T {pair, PRE side, low threshold for the 0.35 V input} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 300 0 0 {name=RSA L=83.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l_RSA_P sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 330 0 0 {name=l_RSA_M sig_type=std_logic lab=SA}
C {lab_pin.sym} 780 300 0 0 {name=l_RSA_B sig_type=std_logic lab=VSS}
T {83 kohm degeneration, sets Gm with CINT for the 25 kHz crossover} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 300 0 0 {name=RSB L=83.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l_RSB_P sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1200 330 0 0 {name=l_RSB_M sig_type=std_logic lab=SB}
C {lab_pin.sym} 1180 300 0 0 {name=l_RSB_B sig_type=std_logic lab=VSS}
T {matches RSA} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MPK W=3 L=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l_MPK_D sig_type=std_logic lab=KG}
C {lab_pin.sym} 1580 300 0 0 {name=l_MPK_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 270 0 0 {name=l_MPK_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l_MPK_B sig_type=std_logic lab=VDD}
T {1.6 uA for the sink diode} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNK W=12 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l_MNK_D sig_type=std_logic lab=KG}
C {lab_pin.sym} 1980 300 0 0 {name=l_MNK_G sig_type=std_logic lab=KG}
C {lab_pin.sym} 2020 330 0 0 {name=l_MNK_S sig_type=std_logic lab=KD}
C {lab_pin.sym} 2020 300 0 0 {name=l_MNK_B sig_type=std_logic lab=VSS}
T {sink diode, degenerated as the sinks} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 300 0 0 {name=RNK L=83.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=l_RNK_P sig_type=std_logic lab=KD}
C {lab_pin.sym} 2400 330 0 0 {name=l_RNK_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 300 0 0 {name=l_RNK_B sig_type=std_logic lab=VSS}
T {matches RKA and RKB} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MKA W=12 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l_MKA_D sig_type=std_logic lab=FA}
C {lab_pin.sym} 2780 300 0 0 {name=l_MKA_G sig_type=std_logic lab=KG}
C {lab_pin.sym} 2820 330 0 0 {name=l_MKA_S sig_type=std_logic lab=KA}
C {lab_pin.sym} 2820 300 0 0 {name=l_MKA_B sig_type=std_logic lab=VSS}
T {1.6 uA fold sink, long for low flicker noise} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MKB W=12 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MKB_D sig_type=std_logic lab=FB}
C {lab_pin.sym} -20 600 0 0 {name=l_MKB_G sig_type=std_logic lab=KG}
C {lab_pin.sym} 20 630 0 0 {name=l_MKB_S sig_type=std_logic lab=KB}
C {lab_pin.sym} 20 600 0 0 {name=l_MKB_B sig_type=std_logic lab=VSS}
T {1.6 uA fold sink, long for low flicker noise} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 600 0 0 {name=RKA L=83.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l_RKA_P sig_type=std_logic lab=KA}
C {lab_pin.sym} 400 630 0 0 {name=l_RKA_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l_RKA_B sig_type=std_logic lab=VSS}
T {degeneration lowers the sink noise} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 600 0 0 {name=RKB L=83.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l_RKB_P sig_type=std_logic lab=KB}
C {lab_pin.sym} 800 630 0 0 {name=l_RKB_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l_RKB_B sig_type=std_logic lab=VSS}
T {degeneration lowers the sink noise} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MCA W=12 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_MCA_D sig_type=std_logic lab=GS}
C {lab_pin.sym} 1180 600 0 0 {name=l_MCA_G sig_type=std_logic lab=CN}
C {lab_pin.sym} 1220 630 0 0 {name=l_MCA_S sig_type=std_logic lab=FA}
C {lab_pin.sym} 1220 600 0 0 {name=l_MCA_B sig_type=std_logic lab=VSS}
T {cascode, long for gain} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MCB W=12 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l_MCB_D sig_type=std_logic lab=CB}
C {lab_pin.sym} 1580 600 0 0 {name=l_MCB_G sig_type=std_logic lab=CN}
C {lab_pin.sym} 1620 630 0 0 {name=l_MCB_S sig_type=std_logic lab=FB}
C {lab_pin.sym} 1620 600 0 0 {name=l_MCB_B sig_type=std_logic lab=VSS}
T {cascode} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 600 0 0 {name=RC L=333.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l_RC_P sig_type=std_logic lab=PG}
C {lab_pin.sym} 2000 630 0 0 {name=l_RC_M sig_type=std_logic lab=CB}
C {lab_pin.sym} 1980 600 0 0 {name=l_RC_B sig_type=std_logic lab=VSS}
T {self-biased cascode, 0.2 V across the mirror} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=MMA W=6 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l_MMA_D sig_type=std_logic lab=DA}
C {lab_pin.sym} 2380 600 0 0 {name=l_MMA_G sig_type=std_logic lab=PG}
C {lab_pin.sym} 2420 570 0 0 {name=l_MMA_S sig_type=std_logic lab=MA}
C {lab_pin.sym} 2420 600 0 0 {name=l_MMA_B sig_type=std_logic lab=VDD}
T {mirror, long for output resistance} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 600 0 0 {name=MMB W=6 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l_MMB_D sig_type=std_logic lab=DB}
C {lab_pin.sym} 2780 600 0 0 {name=l_MMB_G sig_type=std_logic lab=PG}
C {lab_pin.sym} 2820 570 0 0 {name=l_MMB_S sig_type=std_logic lab=MB}
C {lab_pin.sym} 2820 600 0 0 {name=l_MMB_B sig_type=std_logic lab=VDD}
T {mirror, long for output resistance} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=RMA L=166.67 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l_RMA_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 930 0 0 {name=l_RMA_M sig_type=std_logic lab=MA}
C {lab_pin.sym} -20 900 0 0 {name=l_RMA_B sig_type=std_logic lab=VSS}
T {degeneration lowers the mirror noise} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 900 0 0 {name=RMB L=166.67 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l_RMB_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 930 0 0 {name=l_RMB_M sig_type=std_logic lab=MB}
C {lab_pin.sym} 380 900 0 0 {name=l_RMB_B sig_type=std_logic lab=VSS}
T {degeneration lowers the mirror noise} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MQA W=12 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l_MQA_D sig_type=std_logic lab=GS}
C {lab_pin.sym} 780 900 0 0 {name=l_MQA_G sig_type=std_logic lab=CB}
C {lab_pin.sym} 820 870 0 0 {name=l_MQA_S sig_type=std_logic lab=DA}
C {lab_pin.sym} 820 900 0 0 {name=l_MQA_B sig_type=std_logic lab=VDD}
T {mirror cascode} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MQB W=12 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l_MQB_D sig_type=std_logic lab=PG}
C {lab_pin.sym} 1180 900 0 0 {name=l_MQB_G sig_type=std_logic lab=CB}
C {lab_pin.sym} 1220 870 0 0 {name=l_MQB_S sig_type=std_logic lab=DB}
C {lab_pin.sym} 1220 900 0 0 {name=l_MQB_B sig_type=std_logic lab=VDD}
T {mirror cascode} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CINT model=cap_mim_m3_1 W=184 L=184 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l_CINT_c0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 930 0 0 {name=l_CINT_c1 sig_type=std_logic lab=GS}
T {integrator, 68 pF, halves the crossover and the servo noise that passes below it} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 900 0 0 {name=RDEG L=12.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 0 {name=l_RDEG_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 930 0 0 {name=l_RDEG_M sig_type=std_logic lab=SDEG}
C {lab_pin.sym} 1980 900 0 0 {name=l_RDEG_B sig_type=std_logic lab=VSS}
T {13 kohm, 0.45 V at 30 uA at ss_hot} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 900 0 0 {name=MPS W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l_MPS_D sig_type=std_logic lab=IN}
C {lab_pin.sym} 2380 900 0 0 {name=l_MPS_G sig_type=std_logic lab=GS}
C {lab_pin.sym} 2420 870 0 0 {name=l_MPS_S sig_type=std_logic lab=SDEG}
C {lab_pin.sym} 2420 900 0 0 {name=l_MPS_B sig_type=std_logic lab=SDEG}
T {servo source, low threshold, own well against body effect, narrow so that GS stays below the mirror cascode at ff and 85 C} 2440 940 0 0 0.2 0.2 {}
