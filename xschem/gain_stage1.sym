v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 220 80 220 {}
L 4 -80 -20 -80 220 {}
L 4 80 -20 80 220 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PRE dir=inout}
L 4 -100 40 -80 40 {}
T {PRE} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=V_X dir=inout}
L 4 -100 60 -80 60 {}
T {V_X} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DRIVE dir=inout}
L 4 -100 80 -80 80 {}
T {DRIVE} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=LOAD dir=inout}
L 4 -100 100 -80 100 {}
T {LOAD} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=OUT dir=inout}
L 4 -100 120 -80 120 {}
T {OUT} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=IB dir=inout}
L 4 -100 140 -80 140 {}
T {IB} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=PBIAS dir=inout}
L 4 -100 160 -80 160 {}
T {PBIAS} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=PTAIL dir=inout}
L 4 -100 180 -80 180 {}
T {PTAIL} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=PAIR_BULK dir=inout}
L 4 -100 200 -80 200 {}
T {PAIR_BULK} -75 194 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
