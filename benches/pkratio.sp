* pk-1/pk ratio spread across the three ranges
.include $ROOT/spice/front_end.spice
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vss vss 0 0

xbias vdd vss ib_pre ib_srv ib9 ib3 ib1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias
rbuf_load ib_buf vss 50k

* detector
vbias detector_bias 0 -2
cdet in detector_bias 50p
ileak in detector_bias 1u

* five 0.3 pC pulses, phase stepping 5 ns against the 25 ns grid
ipulse in detector_bias pwl(0 0
+ 300n 0 300.1n 0.3m 301n 0.3m 301.1n 0
+ 705n 0 705.1n 0.3m 706n 0.3m 706.1n 0
+ 1110n 0 1110.1n 0.3m 1111n 0.3m 1111.1n 0
+ 1515n 0 1515.1n 0.3m 1516n 0.3m 1516.1n 0
+ 1920n 0 1920.1n 0.3m 1921n 0.3m 1921.1n 0)

xfront vdd vss in pre v_bl ib_pre ib_srv front_end
xcore vdd vss pre a9 a3 out9 out3 out1 v_x9 v_x3 v_x1 ib9 ib3 ib1 gain_core

* range comparators on the amplifier outputs, strobe idle
xcmp9 vdd vss v_th a9 vss q9 qb9 ib_cmp9 comparator
xcmp3 vdd vss v_th a3 vss q3 qb3 ib_cmp3 comparator

* hold capacitor replicas
xh9 out9 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xh3 out3 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xh1 out1 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1

.control
save v(out9) v(out3) v(out1)
tran 0.25n 2325n 0 0.5n
linearize
set wr_singlescale
set wr_vecnames
wrdata pkratio.dat v(out9) v(out3) v(out1)
.endc
.end
