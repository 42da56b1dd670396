* pk-1/pk ratio spread across the three ranges, the chain loaded as the pumrix top level loads it
.include $ROOT/spice/front_end.spice
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vss vss 0 0

xbias vdd vss ib_pre ib_srv ib9 ib3 ib1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias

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

* the top level's wire estimates and its 66 pF on v_x3, as in the pumrix subcircuit
cw_pre pre vss 150f
cw_vref vref vss 100f
cw_v_th v_th vss 50f
cw_a9 a9 vss 30f
cw_a3 a3 vss 30f
xdecouple_x3 v_x3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33

* the back end's own cells as the loads of the filters and amplifiers, at static levels:
* bank A tracks (bottom and top switches on), bank B holds, no range flipped, strobe low,
* buffer in reset with 2 pF on OUT
vhigh high 0 {vdd}
xcomparator9 vdd vss v_th a9 vss cmp9 cmp9_n ib_cmp9 comparator
xcomparator3 vdd vss v_th a3 vss cmp3 cmp3_n ib_cmp3 comparator
xtrack vdd vss out9 out3 out1 sum out vref
+ high vss high vss vss high vss high
+ vss high vss high vss high vss high vss high vss high track_hold
xbuffer vdd vss sum out vref ib_buf high vss out_buffer
cout out vss 2p

.control
save v(out9) v(out3) v(out1)
tran 0.25n 2325n 0 0.5n
linearize
set wr_singlescale
set wr_vecnames
wrdata pkratio.dat v(out9) v(out3) v(out1)
.endc
.end
