v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -1170 0 0 {name=p2 lab=B}
C {iopin.sym} -400 -1140 0 0 {name=p3 lab=ON}
C {iopin.sym} -400 -1110 0 0 {name=p4 lab=ON_N}
C {iopin.sym} -400 -1080 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -1050 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
W=10
L=0.15
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {low threshold, no dead band at 1.71 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP
W=24
L=0.35
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {below 700 ohm from 0.3 to 1.3 V at ss_cold} 340 40 0 0 0.2 0.2 {}
