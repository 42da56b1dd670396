v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -1140 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 -1110 0 0 {name=p4 lab=BANK}
C {iopin.sym} -400 -1080 0 0 {name=p5 lab=SEL9}
C {iopin.sym} -400 -1050 0 0 {name=p6 lab=SEL3}
C {iopin.sym} -400 -1020 0 0 {name=p7 lab=SEL1}
C {iopin.sym} -400 -990 0 0 {name=p8 lab=STROBE}
C {iopin.sym} -400 -960 0 0 {name=p9 lab=CLK_DECIDE}
C {iopin.sym} -400 -930 0 0 {name=p10 lab=RESET}
C {iopin.sym} -400 -900 0 0 {name=p11 lab=RESET_N}
C {iopin.sym} -400 -870 0 0 {name=p12 lab=TOP_A}
C {iopin.sym} -400 -840 0 0 {name=p13 lab=TOP_A_N}
C {iopin.sym} -400 -810 0 0 {name=p14 lab=TOP_B}
C {iopin.sym} -400 -780 0 0 {name=p15 lab=TOP_B_N}
C {iopin.sym} -400 -750 0 0 {name=p16 lab=BOTTOM_A}
C {iopin.sym} -400 -720 0 0 {name=p17 lab=BOTTOM_A_N}
C {iopin.sym} -400 -690 0 0 {name=p18 lab=BOTTOM_B}
C {iopin.sym} -400 -660 0 0 {name=p19 lab=BOTTOM_B_N}
C {iopin.sym} -400 -630 0 0 {name=p20 lab=FLIP_A9}
C {iopin.sym} -400 -600 0 0 {name=p21 lab=FLIP_A9_N}
C {iopin.sym} -400 -570 0 0 {name=p22 lab=FLIP_A3}
C {iopin.sym} -400 -540 0 0 {name=p23 lab=FLIP_A3_N}
C {iopin.sym} -400 -510 0 0 {name=p24 lab=FLIP_A1}
C {iopin.sym} -400 -480 0 0 {name=p25 lab=FLIP_A1_N}
C {iopin.sym} -400 -450 0 0 {name=p26 lab=FLIP_B9}
C {iopin.sym} -400 -420 0 0 {name=p27 lab=FLIP_B9_N}
C {iopin.sym} -400 -390 0 0 {name=p28 lab=FLIP_B3}
C {iopin.sym} -400 -360 0 0 {name=p29 lab=FLIP_B3_N}
C {iopin.sym} -400 -330 0 0 {name=p30 lab=FLIP_B1}
C {iopin.sym} -400 -300 0 0 {name=p31 lab=FLIP_B1_N}
C {sky130_stdcells/clkbuf_2.sym} 0 0 0 0 {name=xck VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=CK}
T {input buffer} 40 40 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_4.sym} 300 0 0 0 {name=xstrobe VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 0 0 0 {name=l3 sig_type=std_logic lab=CK}
C {lab_pin.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=STROBE}
T {comparators strobe on the edge} 340 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 600 0 0 0 {name=xdelay1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 0 0 0 {name=l5 sig_type=std_logic lab=CK}
C {lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=DELAY1}
T {about 0.42 ns at tt} 640 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 0 0 0 {name=xdelay2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 0 0 0 {name=l7 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 940 0 0 0 {name=l8 sig_type=std_logic lab=DELAY2}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 0 0 0 {name=xdelay3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 0 0 0 {name=l9 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 1240 0 0 0 {name=l10 sig_type=std_logic lab=DELAY3}
T {about 1.26 ns at tt} 1240 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1500 0 0 0 {name=xdelay4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 0 0 0 {name=l11 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 1540 0 0 0 {name=l12 sig_type=std_logic lab=DELAY4}
C {sky130_stdcells/dlygate4sd3_1.sym} 1800 0 0 0 {name=xdelay5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 0 0 0 {name=l13 sig_type=std_logic lab=DELAY4}
C {lab_pin.sym} 1840 0 0 0 {name=l14 sig_type=std_logic lab=DELAY5}
T {about 2.10 ns at tt} 1840 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2100 0 0 0 {name=xdelay6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2060 0 0 0 {name=l15 sig_type=std_logic lab=DELAY5}
C {lab_pin.sym} 2140 0 0 0 {name=l16 sig_type=std_logic lab=DELAY6}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 200 0 0 {name=xdelay7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 200 0 0 {name=l17 sig_type=std_logic lab=DELAY6}
C {lab_pin.sym} 40 200 0 0 {name=l18 sig_type=std_logic lab=DELAY7}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 200 0 0 {name=xdelay8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 200 0 0 {name=l19 sig_type=std_logic lab=DELAY7}
C {lab_pin.sym} 340 200 0 0 {name=l20 sig_type=std_logic lab=DELAY8}
T {about 3.36 ns at tt} 340 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 600 200 0 0 {name=xdelay12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 200 0 0 {name=l21 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 640 200 0 0 {name=l22 sig_type=std_logic lab=DELAY12}
T {reset on; it still overlaps the end of the flip by up to 0.4 ns} 640 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 900 200 0 0 {name=xdelay30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 200 0 0 {name=l23 sig_type=std_logic lab=DELAY8}
C {lab_pin.sym} 940 200 0 0 {name=l24 sig_type=std_logic lab=DELAY30}
T {flip on after the reset is off} 940 240 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} 1200 200 0 0 {name=xdecide VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 200 0 0 {name=l25 sig_type=std_logic lab=DELAY5}
C {lab_pin.sym} 1240 200 0 0 {name=l26 sig_type=std_logic lab=CLK_DECIDE}
T {registers range about 1.8 ns after the edge} 1240 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 200 0 0 {name=xdelay30_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 200 0 0 {name=l27 sig_type=std_logic lab=DELAY30}
C {lab_pin.sym} 1540 200 0 0 {name=l28 sig_type=std_logic lab=DELAY30_N}
C {sky130_stdcells/inv_1.sym} 1800 200 0 0 {name=xdelay8_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 200 0 0 {name=l29 sig_type=std_logic lab=DELAY8}
C {lab_pin.sym} 1840 200 0 0 {name=l30 sig_type=std_logic lab=DELAY8_N}
C {sky130_stdcells/nand2_1.sym} 2100 200 0 0 {name=xwindow VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2040 180 0 0 {name=l31 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2040 220 0 0 {name=l32 sig_type=std_logic lab=DELAY30_N}
C {lab_pin.sym} 2160 200 0 0 {name=l33 sig_type=std_logic lab=TRACK_ENABLE}
T {low from the edge until the flip} 2140 240 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 400 0 0 {name=xbottom_window VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 380 0 0 {name=l34 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} -60 420 0 0 {name=l35 sig_type=std_logic lab=DELAY30_N}
C {lab_pin.sym} 60 400 0 0 {name=l36 sig_type=std_logic lab=BOTTOM_ENABLE}
T {bottom plates open one delay after the top plates} 40 440 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 400 0 0 {name=xflip_window VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 380 0 0 {name=l37 sig_type=std_logic lab=DELAY3}
C {lab_pin.sym} 240 420 0 0 {name=l38 sig_type=std_logic lab=DELAY30_N}
C {lab_pin.sym} 360 400 0 0 {name=l39 sig_type=std_logic lab=FLIP_ENABLE}
T {low from 1 ns until the flip} 340 440 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 600 400 0 0 {name=xreset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 380 0 0 {name=l40 sig_type=std_logic lab=DELAY12}
C {lab_pin.sym} 540 420 0 0 {name=l41 sig_type=std_logic lab=DELAY8_N}
C {lab_pin.sym} 660 400 0 0 {name=l42 sig_type=std_logic lab=RESET_I}
C {sky130_stdcells/inv_1.sym} 900 400 0 0 {name=xbank_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 400 0 0 {name=l43 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 940 400 0 0 {name=l44 sig_type=std_logic lab=BANK_N}
C {sky130_stdcells/nand2_1.sym} 1200 400 0 0 {name=xtop_a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 380 0 0 {name=l45 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 1140 420 0 0 {name=l46 sig_type=std_logic lab=TRACK_ENABLE}
C {lab_pin.sym} 1260 400 0 0 {name=l47 sig_type=std_logic lab=TOP_A_N}
C {sky130_stdcells/inv_2.sym} 1500 400 0 0 {name=xdrive_top_a VGND=VSS VNB=VSS VPB=VSW VPWR=VSW prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 400 0 0 {name=l48 sig_type=std_logic lab=TOP_A_N}
C {lab_pin.sym} 1540 400 0 0 {name=l49 sig_type=std_logic lab=TOP_A}
C {sky130_stdcells/and2_1.sym} 1800 400 0 0 {name=xbottom_a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 380 0 0 {name=l50 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 1740 420 0 0 {name=l51 sig_type=std_logic lab=BOTTOM_ENABLE}
C {lab_pin.sym} 1860 400 0 0 {name=l52 sig_type=std_logic lab=BOTTOM_A_I}
C {sky130_stdcells/nand2_1.sym} 2100 400 0 0 {name=xtop_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2040 380 0 0 {name=l53 sig_type=std_logic lab=BANK_N}
C {lab_pin.sym} 2040 420 0 0 {name=l54 sig_type=std_logic lab=TRACK_ENABLE}
C {lab_pin.sym} 2160 400 0 0 {name=l55 sig_type=std_logic lab=TOP_B_N}
C {sky130_stdcells/inv_2.sym} 0 600 0 0 {name=xdrive_top_b VGND=VSS VNB=VSS VPB=VSW VPWR=VSW prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 0 {name=l56 sig_type=std_logic lab=TOP_B_N}
C {lab_pin.sym} 40 600 0 0 {name=l57 sig_type=std_logic lab=TOP_B}
C {sky130_stdcells/and2_1.sym} 300 600 0 0 {name=xbottom_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 580 0 0 {name=l58 sig_type=std_logic lab=BANK_N}
C {lab_pin.sym} 240 620 0 0 {name=l59 sig_type=std_logic lab=BOTTOM_ENABLE}
C {lab_pin.sym} 360 600 0 0 {name=l60 sig_type=std_logic lab=BOTTOM_B_I}
C {sky130_stdcells/nand3_1.sym} 600 600 0 0 {name=xflip_a9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 560 0 0 {name=l61 sig_type=std_logic lab=BANK_N}
C {lab_pin.sym} 540 600 0 0 {name=l62 sig_type=std_logic lab=SEL9}
C {lab_pin.sym} 540 640 0 0 {name=l63 sig_type=std_logic lab=FLIP_ENABLE}
C {lab_pin.sym} 660 600 0 0 {name=l64 sig_type=std_logic lab=FLIP_A9_N}
C {sky130_stdcells/inv_2.sym} 900 600 0 0 {name=xdrive_flip_a9 VGND=VSS VNB=VSS VPB=VSW VPWR=VSW prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 600 0 0 {name=l65 sig_type=std_logic lab=FLIP_A9_N}
C {lab_pin.sym} 940 600 0 0 {name=l66 sig_type=std_logic lab=FLIP_A9}
C {sky130_stdcells/nand3_1.sym} 1200 600 0 0 {name=xflip_a3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 560 0 0 {name=l67 sig_type=std_logic lab=BANK_N}
C {lab_pin.sym} 1140 600 0 0 {name=l68 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 1140 640 0 0 {name=l69 sig_type=std_logic lab=FLIP_ENABLE}
C {lab_pin.sym} 1260 600 0 0 {name=l70 sig_type=std_logic lab=FLIP_A3_N}
C {sky130_stdcells/inv_2.sym} 1500 600 0 0 {name=xdrive_flip_a3 VGND=VSS VNB=VSS VPB=VSW VPWR=VSW prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 600 0 0 {name=l71 sig_type=std_logic lab=FLIP_A3_N}
C {lab_pin.sym} 1540 600 0 0 {name=l72 sig_type=std_logic lab=FLIP_A3}
C {sky130_stdcells/nand3_1.sym} 1800 600 0 0 {name=xflip_a1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 560 0 0 {name=l73 sig_type=std_logic lab=BANK_N}
C {lab_pin.sym} 1740 600 0 0 {name=l74 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1740 640 0 0 {name=l75 sig_type=std_logic lab=FLIP_ENABLE}
C {lab_pin.sym} 1860 600 0 0 {name=l76 sig_type=std_logic lab=FLIP_A1_N}
C {sky130_stdcells/inv_2.sym} 2100 600 0 0 {name=xdrive_flip_a1 VGND=VSS VNB=VSS VPB=VSW VPWR=VSW prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2060 600 0 0 {name=l77 sig_type=std_logic lab=FLIP_A1_N}
C {lab_pin.sym} 2140 600 0 0 {name=l78 sig_type=std_logic lab=FLIP_A1}
C {sky130_stdcells/nand3_1.sym} 0 800 0 0 {name=xflip_b9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 760 0 0 {name=l79 sig_type=std_logic lab=BANK}
C {lab_pin.sym} -60 800 0 0 {name=l80 sig_type=std_logic lab=SEL9}
C {lab_pin.sym} -60 840 0 0 {name=l81 sig_type=std_logic lab=FLIP_ENABLE}
C {lab_pin.sym} 60 800 0 0 {name=l82 sig_type=std_logic lab=FLIP_B9_N}
C {sky130_stdcells/inv_2.sym} 300 800 0 0 {name=xdrive_flip_b9 VGND=VSS VNB=VSS VPB=VSW VPWR=VSW prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 800 0 0 {name=l83 sig_type=std_logic lab=FLIP_B9_N}
C {lab_pin.sym} 340 800 0 0 {name=l84 sig_type=std_logic lab=FLIP_B9}
C {sky130_stdcells/nand3_1.sym} 600 800 0 0 {name=xflip_b3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 760 0 0 {name=l85 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 540 800 0 0 {name=l86 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 540 840 0 0 {name=l87 sig_type=std_logic lab=FLIP_ENABLE}
C {lab_pin.sym} 660 800 0 0 {name=l88 sig_type=std_logic lab=FLIP_B3_N}
C {sky130_stdcells/inv_2.sym} 900 800 0 0 {name=xdrive_flip_b3 VGND=VSS VNB=VSS VPB=VSW VPWR=VSW prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 800 0 0 {name=l89 sig_type=std_logic lab=FLIP_B3_N}
C {lab_pin.sym} 940 800 0 0 {name=l90 sig_type=std_logic lab=FLIP_B3}
C {sky130_stdcells/nand3_1.sym} 1200 800 0 0 {name=xflip_b1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 760 0 0 {name=l91 sig_type=std_logic lab=BANK}
C {lab_pin.sym} 1140 800 0 0 {name=l92 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1140 840 0 0 {name=l93 sig_type=std_logic lab=FLIP_ENABLE}
C {lab_pin.sym} 1260 800 0 0 {name=l94 sig_type=std_logic lab=FLIP_B1_N}
C {sky130_stdcells/inv_2.sym} 1500 800 0 0 {name=xdrive_flip_b1 VGND=VSS VNB=VSS VPB=VSW VPWR=VSW prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 800 0 0 {name=l95 sig_type=std_logic lab=FLIP_B1_N}
C {lab_pin.sym} 1540 800 0 0 {name=l96 sig_type=std_logic lab=FLIP_B1}
C {sky130_stdcells/inv_2.sym} 1800 800 0 0 {name=xdrive_reset_n VGND=VSS VNB=VSS VPB=VSW VPWR=VSW prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1760 800 0 0 {name=l97 sig_type=std_logic lab=RESET_I}
C {lab_pin.sym} 1840 800 0 0 {name=l98 sig_type=std_logic lab=RESET_N}
C {sky130_stdcells/inv_2.sym} 2100 800 0 0 {name=xdrive_reset VGND=VSS VNB=VSS VPB=VSW VPWR=VSW prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2060 800 0 0 {name=l99 sig_type=std_logic lab=RESET_N}
C {lab_pin.sym} 2140 800 0 0 {name=l100 sig_type=std_logic lab=RESET}
C {sky130_stdcells/inv_2.sym} 0 1000 0 0 {name=xdrive_bottom_a_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1000 0 0 {name=l101 sig_type=std_logic lab=BOTTOM_A_I}
C {lab_pin.sym} 40 1000 0 0 {name=l102 sig_type=std_logic lab=BOTTOM_A_N}
C {sky130_stdcells/inv_2.sym} 300 1000 0 0 {name=xdrive_bottom_a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 1000 0 0 {name=l103 sig_type=std_logic lab=BOTTOM_A_N}
C {lab_pin.sym} 340 1000 0 0 {name=l104 sig_type=std_logic lab=BOTTOM_A}
C {sky130_stdcells/inv_2.sym} 600 1000 0 0 {name=xdrive_bottom_b_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 1000 0 0 {name=l105 sig_type=std_logic lab=BOTTOM_B_I}
C {lab_pin.sym} 640 1000 0 0 {name=l106 sig_type=std_logic lab=BOTTOM_B_N}
C {sky130_stdcells/inv_2.sym} 900 1000 0 0 {name=xdrive_bottom_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 1000 0 0 {name=l107 sig_type=std_logic lab=BOTTOM_B_N}
C {lab_pin.sym} 940 1000 0 0 {name=l108 sig_type=std_logic lab=BOTTOM_B}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1400 0 0 {name=RSW L=1.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l_RSW_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1430 0 0 {name=l_RSW_M sig_type=std_logic lab=VSW}
C {lab_pin.sym} -20 1400 0 0 {name=l_RSW_B sig_type=std_logic lab=VSS}
T {2 kohm} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=CSW model=cap_mim_m3_1 W=30 L=30 MF=28 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l_CSW_c0 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 400 1430 0 0 {name=l_CSW_c1 sig_type=std_logic lab=VSS}
T {50 pF, 100 ns with RSW, so the top, flip and reset gates do not follow the supply} 440 1440 0 0 0.2 0.2 {}
