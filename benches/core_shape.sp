* gain core alone: pk-1/pk spread for preamplifier-shaped pulses at PRE
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vss vss 0 0

* ladder taps at the bias cell's levels, which do not follow VDD, filtered as the ladder filters them (10 us)
vtap9 tap9 0 0.431
rtap9 tap9 v_x9 10k
ctap9 v_x9 vss 1n
vtap3 tap3 0 0.552
rtap3 tap3 v_x3 10k
ctap3 v_x3 vss 1n
vtap1 tap1 0 0.752
rtap1 tap1 v_x1 10k
ctap1 v_x1 vss 1n

* 10 uA bias currents, as the bias mirrors give them
ib9 vdd ib9 10u
ib3 vdd ib3 10u
ib1 vdd ib1 10u

* preamplifier pulse: a 1 ns charge through two poles at 40 ns, 55 mV at its peak on V_BL,
* every 405 ns from 300 ns so the phase steps 5 ns against the 25 ns sampling grid
vbase base 0 0.351
vshape shape base pwl(
+ 0n 0.00000 1n 0.00193 2n 0.00548 3n 0.00885 4n 0.01206 6n 0.01798
+ 8n 0.02330 12n 0.03229 16n 0.03936 20n 0.04479 24n 0.04883 28n 0.05170
+ 32n 0.05358 36n 0.05463 40n 0.05500 44n 0.05480 48n 0.05414 52n 0.05312
+ 56n 0.05179 60n 0.05024 64n 0.04851 68n 0.04666 72n 0.04472 76n 0.04273
+ 80n 0.04071 84n 0.03869 88n 0.03668 92n 0.03471 96n 0.03278 100n 0.03090
+ 110n 0.02649 120n 0.02251 130n 0.01900 140n 0.01594 150n 0.01330 160n 0.01105
+ 170n 0.00915 180n 0.00754 190n 0.00620 200n 0.00509 210n 0.00416 220n 0.00339
+ 230n 0.00276 240n 0.00225 250n 0.00182 260n 0.00148 270n 0.00119 280n 0.00096
+ 290n 0.00078 300n 0.00063 310n 0.00050 320n 0.00041 330n 0.00033 340n 0.00026
+ 350n 0.00021 360n 0.00017 370n 0.00013 380n 0.00011 390n 0.00009 400n 0.00007
+ 405n 0) r=0 td=300n
rsource shape pre 20

xcore vdd vss pre a9 a3 out9 out3 out1 v_x9 v_x3 v_x1 ib9 ib3 ib1 gain_core

* comparator inputs on A9 and A3: the comparator's input device, as the gain-1 stage draws its
* dummy, with a tail current and a drain load in place of the rest of the comparator
xin9 in9_drain a9 in9_tail in9_tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
iin9 vdd in9_tail 20u
rin9 in9_drain vss 20k
xin3 in3_drain a3 in3_tail in3_tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
iin3 vdd in3_tail 20u
rin3 in3_drain vss 20k

* tracking hold capacitors, 0.5 pF each
xh9 out9 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xh3 out3 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xh1 out1 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1

.control
save v(out9) v(out3) v(out1)
tran 0.25n 2325n 0 0.5n
linearize
set wr_singlescale
set wr_vecnames
wrdata core_shape.dat v(out9) v(out3) v(out1)
.endc
.end
